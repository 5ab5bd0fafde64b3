Benco tail replica, supply rejection and code step

* Corner and netlist, written beside this deck by the caller
.include header.spice
.include netlist.spice

.param vdd=1.8
.param code_from=24
.param code_to=63
.param step_at=200n

* chip supply with a 1 V small-signal source for the rejection sweep
vvdd vdd 0 dc {vdd} ac 1
xbias iref vref vmid vtail vdd 0 bias
xiref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6

* The pair's sources held at the tail reference stand in for the core, so
* that the replica loop is seen alone.
vsource tail_s 0 0.2
vsense tail_s tail 0

* code bits, stepped once
.func bit(code, k) {floor(code / pow(2, k)) - 2 * floor(code / pow(2, k + 1))}
vb5 b5 0 pwl(0 {vdd * bit(code_from, 5)} {step_at} {vdd * bit(code_from, 5)} {step_at + 0.1n} {vdd * bit(code_to, 5)})
vb4 b4 0 pwl(0 {vdd * bit(code_from, 4)} {step_at} {vdd * bit(code_from, 4)} {step_at + 0.1n} {vdd * bit(code_to, 4)})
vb3 b3 0 pwl(0 {vdd * bit(code_from, 3)} {step_at} {vdd * bit(code_from, 3)} {step_at + 0.1n} {vdd * bit(code_to, 3)})
vb2 b2 0 pwl(0 {vdd * bit(code_from, 2)} {step_at} {vdd * bit(code_from, 2)} {step_at + 0.1n} {vdd * bit(code_to, 2)})
vb1 b1 0 pwl(0 {vdd * bit(code_from, 1)} {step_at} {vdd * bit(code_from, 1)} {step_at + 0.1n} {vdd * bit(code_to, 1)})
vb0 b0 0 pwl(0 {vdd * bit(code_from, 0)} {step_at} {vdd * bit(code_from, 0)} {step_at + 0.1n} {vdd * bit(code_to, 0)})
xtail tail vgate vtail b5 b4 b3 b2 b1 b0 vdd 0 osc_tail
cgate vgate 0 1.3p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1e3 1e9
let vgate_db = db(v(vgate))
let vtail_db = db(v(vtail))
wrdata tail_replica_ac.txt vgate_db vtail_db
tran 1n 1.2u 0 1n
wrdata tail_replica_tran.txt v(vgate) v(xtail.rtail) v(xtail.amp) v(vtail)
.endc
.end
