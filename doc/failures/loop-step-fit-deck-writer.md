# Loop bench lost its step fit to the model bench's deck writer

The loop bench sources the model bench for its step fit and defines its own write_deck, which takes a path and a text. The model bench gained a write_deck of its own, which takes a deck name and its parameters, for its decks side by side. The loop bench's definition, read later, replaced it, so the model bench's run_deck wrote the parameter list into a file named model_blocks and ran ngspice on it. In the first clean-clone CI run of 874c311 the loop bench at every corner then had no model fit, skipped its ten-cycle runs and left its rows unmeasured.

The model bench's copier is now named copy_deck (8053436), and tests/loop.test copies the model's step deck through it after sourcing the loop bench, so a clash of this kind fails the test.
