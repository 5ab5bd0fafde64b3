# Transmission gate wired across its own gate

In the first cut of the pump drive the always-on transmission gate had its drain and gate terminals swapped (`xtn q qt vdd vss` instead of `xtn q vdd qt vss`). upb and dnb then never followed the flops, and the flag logic, which looks for up without dn, never saw a pulse. A detector run with a 250 ps error showed dnb stuck low beside a working dn. Check the terminal order d g s b on every hand-written switch.
