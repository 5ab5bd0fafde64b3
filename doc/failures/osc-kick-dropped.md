# Start-up kick ignored with ideal supplies

The osc decks start the tank with `.ic v(tank_p)=0.05 v(tank_n)=-0.05`, which sets a current in the coil at the operating point. In bring-up decks with ideal supplies at vdd_osc and vgate, ngspice dropped this initial condition when `tran` came straight after `alter`, and the oscillation had to grow from numerical noise, which takes longer than the short measurement run. Decks with the bias block and regulators applied it.

Decks with ideal supplies ran `op` before each `tran`, and `osc::measure` fails a point whose tank moved less than 20 mV in the first 0.3 ns, so a lost kick is reported rather than read as a dead band. The bring-up decks with ideal supplies have since been removed, and every osc deck now carries the bias block and the regulators.
