* det_step: prelna_det levels, amplitude steps and supply current
* leaves: prelna_bias prelna_det

* The output follower is a 0.7 V source behind 50 ohm. Its tone is scaled by
* 2.012 because the 50 ohm load halves it and the pad takes a little more.
.param kin=2.012
.param fin=2.44e9

VDD VDD 0 {vdd}
VDDDET VDDDET 0 {vdd}
IREF VDD IREF 10u
RIREF VDD IREF 10meg
XB IREF NB VGB VCAS VPAIR VDD 0 prelna_bias

* amplitude envelope at RFOUT, volts peak
VENV ENV 0 pwl(0 0 20n 0 20.1n 10m 40n 10m 40.1n 5m 60n 5m 60.1n 10m 80n 10m 80.1n 0
+ 100n 0 100.1n 10.1m 120n 10.1m 120.1n 20m 140n 20m 140.1n 30m 160n 30m 160.1n 40m 180n 40m)
BTONE TONE FOLLOW V={kin*v(ENV)*sin(2*pi*fin*time)}
VFOLLOW FOLLOW 0 dc 0.7 ac 1
RFOLLOW TONE RFOUT 50

* pad and the tester's 50 ohm behind its DC block
CPAD RFOUT 0 200f
CBLOCK RFOUT LOAD 10p
RLOAD LOAD 0 50

VSENSE RFOUT RFOUTDET 0
XDET RFOUTDET DET_OUT NB VDDDET 0 prelna_det

* pad, probe and voltmeter
CDET DET_OUT 0 1p
RDET DET_OUT 0 1meg

.control
set num_threads=1
option reltol=1e-4

* input capacitance of the detector alone
ac lin 1 2.44g 2.44g
let cin_ff = 1e15*imag(i(vsense)/v(rfoutdet))/(2*pi*2.44e9)
print cin_ff

* amplitude steps
save v(det_out) v(rfout) i(vdddet)
tran 5p 180n 0 5p

* each level is the mean over the last four RF periods of its plateau
meas tran det_off avg v(det_out) from=18.361n to=20n
meas tran det_10mv avg v(det_out) from=38.361n to=40n
meas tran det_5mv avg v(det_out) from=58.361n to=60n
meas tran det_10mv_again avg v(det_out) from=78.361n to=80n
meas tran det_off_again avg v(det_out) from=98.361n to=100n
meas tran det_10mv1 avg v(det_out) from=118.361n to=120n
meas tran det_20mv avg v(det_out) from=138.361n to=140n
meas tran det_30mv avg v(det_out) from=158.361n to=160n
meas tran det_40mv avg v(det_out) from=178.361n to=180n
meas tran rfout_pp pp v(rfout) from=38.361n to=40n
meas tran idd_off avg i(vdddet) from=10n to=20n
meas tran idd_40mv avg i(vdddet) from=170n to=180n

let rfout_mv = 500*rfout_pp
let det_5mv_rise_mv = 1000*(det_5mv - det_off)
let det_1pct_mv = 1000*(det_10mv1 - det_10mv)
let idd_off_ua = -1e6*idd_off
let idd_40mv_ua = -1e6*idd_40mv
print rfout_mv det_5mv_rise_mv det_1pct_mv idd_off_ua idd_40mv_ua

* settling and ripple after a 1.64 ns boxcar
wrdata det_out.txt v(det_out)
shell python3 ../../../benches/blocks/det_settle.py det_out.txt
.endc
.end
