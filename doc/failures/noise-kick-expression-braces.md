# Kick trains that fired once

The first B-source kick trains of the oscillator deck fired one kick each, and the pair's and the tail's came at 3.6 and 3.2 ns instead of 4.4 and 4.8 ns (the three trains into 1 Ohm on their own, 8 ns at 1 ps steps). ngspice pastes the text of a brace expression into a B source's expression as it stands, so `time - {t_first+slot}` became `time - 4n+0.4n`, and `/ {4*slot}` divided by 4 and then multiplied by slot. Every brace in the deck's B sources now stands in parentheses, and the same check gave each kick at its time with the charge of its parameter and the sign alternating.
