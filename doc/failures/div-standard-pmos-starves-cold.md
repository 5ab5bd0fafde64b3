# First div2 stops dividing at ss, -40 C with standard clocked PMOS

With nfet_01v8 and pfet_01v8 throughout, the first div2 divided correctly only up to 4.2 GHz at ss, 125 C and failed at every frequency from 3 GHz up at ss, -40 C. The drains never take the clock below about 0.53 V, so the clocked PMOS devices see at most 1.18 V of gate drive on a 1.71 V supply. At ss, -40 C that left n2 precharged to only about 0.55 V each cycle, and the output latch then discharged on the wrong phase. The clocked PMOS devices were changed to pfet_01v8_lvt (w = 4, l = 0.35), which carries about twice the current at that gate drive, and the stage behind them was kept light. The divider_speed run now divides correctly to 4.70 GHz at ss, -40 C and to 5.30 GHz at ss, 125 C (schematic, drain stand-in source). Low-threshold NMOS did not help here, because the NMOS clock devices already see 1.87 V of gate drive.
