* Benco loop model, open-loop gain

.param icp=200u r_filter=18.46k c1=40p c2=1.2p kvco=120meg n=32 fref=125meg

* Phase error in, one radian
verror error 0 dc 0 ac 1

* Pump, averaged over the reference cycle
gpump 0 vctrl error 0 {icp / (2 * 3.141592653589793)}

* Filter
rfilter vctrl mid {r_filter}
cfilter1 mid 0 {c1}
cfilter2 vctrl 0 {c2}
rleak_vctrl vctrl 0 1t

* Oscillator and divider as an integrator of phase at the feedback
gvco 0 theta vctrl 0 {2 * 3.141592653589793 * kvco / n}
ctheta theta 0 1
rleak_theta theta 0 1t

* Half-period sampling delay, a matched line
edrive drive 0 theta 0 2
rsource drive line_in 50
tsample line_in 0 line_out 0 z0=50 td={0.5 / fref}
rload line_out 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 200 10k 100meg
let gain_re = real(v(line_out))
let gain_im = imag(v(line_out))
wrdata model_gain.txt gain_re gain_im
.endc
.end
