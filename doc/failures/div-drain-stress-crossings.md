# First divider's internal nodes exceed 1.98 V at the crossings

The osc run of `make crossings` (steady state at coarse 8, fine 4, tail code 40, vctrl 0.9 V, schematic) reads the largest voltage between any two terminals of every device on the drains. At both crossings the worst devices are NMOS inside the first divider and its dummy (div2_drain), not devices that the drains reach directly: xmn5 at 2.062 V at the slow-cold crossing and xmn4 at 2.004 V at the fast-hot crossing, against the 1.98 V rule. Both sit on internal TSPC nodes (n1, n2) of a stage on vdd at 1.71 V. At the fast-hot crossing the drains swing only 0.36 V, so the excess comes from the divider's own nodes swinging past the rails as they are clocked, and not from the tank.

The sign-off corners show it too. `signoff sim signoff/benco.toml osc --corner ss` (schematic, commit 812bd7d, with the new output buffer) reads 2.000 V at xmn4 of both dividers at the default and the top tail code, beside 1.736 V for the worst device of the core.

Not fixed. The cause inside the TSPC stage (charge sharing or clock feedthrough past vdd or below ground) is not found yet.

Fixed by moving the first divider and its dummy to ldo C at 1.525 V (commit 6b7f5ab), so that n1's overshoot
starts from a lower rail. In `make crossings` at commit ee41dd6 (schematic) the
worst drain device is the core's varactor xcore.xvar_pa at 1.929 V at the slow-cold crossing and the detector's
xpeakdet.xmlp1 at 1.833 V at the fast-hot crossing, so both osc rows work.
