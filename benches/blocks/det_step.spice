det_step: prelna_det gain, levels, 2% sensitivity, settling, supply current and power-up
* leaves: prelna_bias prelna_det

* RFOUT is driven behind 50 ohm into the pad and the tester's 50 ohm, so the
* source carries about twice the wanted amplitude. The actual amplitude at
* RFOUT is fitted from the trace in every window.
.param kin=2.03
.param fin=2.44e9

VDD VDD 0 {vdd}
VDDDET VDDDET 0 {vdd}
IREF VDD IREF 10u
RIREF VDD IREF 10meg
XB IREF NB NG VGB VCAS VPAIR VB3 VSW PF VGF VDD 0 prelna_bias

* envelope at RFOUT, volts peak, in 20 ns windows
* for each of 4, 10 and 20 mV: off, A, 1.02 A, 0.3 A, A; then off and 5 mV
VENV ENV 0 pwl(0 0
+ 20n 0 20.1n 4m 40n 4m 40.1n 4.08m 60n 4.08m 60.1n 1.2m 80n 1.2m 80.1n 4m 100n 4m 100.1n 0
+ 120n 0 120.1n 10m 140n 10m 140.1n 10.2m 160n 10.2m 160.1n 3m 180n 3m 180.1n 10m 200n 10m 200.1n 0
+ 220n 0 220.1n 20m 240n 20m 240.1n 20.4m 260n 20.4m 260.1n 6m 280n 6m 280.1n 20m 300n 20m 300.1n 0
+ 320n 0 320.1n 5m 430n 5m)
BTONE TONE FOLLOW V={kin*v(ENV)*sin(2*pi*fin*time)}
VFOLLOW FOLLOW 0 dc 0.7 ac 1
RFOLLOW TONE RFOUT 50

* pad and the tester's 50 ohm behind its DC block
CPAD RFOUT 0 200f
CBLOCK RFOUT LOAD 10p
RLOAD LOAD 0 50

* TEST_EN through the pin's 1 kohm: normal mode from 340 to 380 ns, under
* the 5 mV tone, then test mode again for two 20 ns code steps
VTESTEN TEST_EN_SRC 0 pwl(0 {vdd} 340n {vdd} 340.1n 0 380n 0 380.1n {vdd})
RTESTEN TEST_EN_SRC TEST_EN 1k

VSENSE RFOUT RFOUTDET 0
XDET RFOUTDET DET_OUT TEST_EN NB VDDDET 0 prelna_det

* pad, probe and voltmeter
CDET DET_OUT 0 1p
RDET DET_OUT 0 1meg

.control
set num_threads=1
option reltol=1e-5

* input capacitance and small-signal gain to the peak detector's input
ac lin 1 2.44g 2.44g
let cin_ff = 1e15*imag(i(vsense)/v(rfoutdet))/(2*pi*2.44e9)
let chain_gain_db = db(v(xdet.pk)/v(rfoutdet))
echo "cin_ff = $&cin_ff"
echo "chain_gain_db = $&chain_gain_db"
destroy all

* amplitude steps, then TEST_EN low and high again
save v(det_out) v(rfout) v(xdet.pk) i(vdddet)
tran 5p 421n 0 5p
meas tran idd_off avg i(vdddet) from=10n to=20n
meas tran idd_20mv avg i(vdddet) from=230n to=240n
meas tran idd_normal avg i(vdddet) from=360n to=380n
let idd_off_ua = -1e6*idd_off
let idd_20mv_ua = -1e6*idd_20mv
let idd_normal_ua = -1e6*idd_normal
echo "idd_off_ua = $&idd_off_ua"
echo "idd_20mv_ua = $&idd_20mv_ua"
echo "idd_normal_ua = $&idd_normal_ua"

* power-up: the level over the last 5 ns of the first code step after TEST_EN
* rises, against the settled level of the second step and the level at 340 ns
meas tran level_first avg v(det_out) from=395n to=400n
meas tran level_second avg v(det_out) from=415n to=420n
meas tran level_before avg v(det_out) from=335n to=340n
let powerup_error_mv = 1e3*(level_first - level_second)
let powerup_repeat_mv = 1e3*(level_second - level_before)
echo "powerup_error_mv = $&powerup_error_mv"
echo "powerup_repeat_mv = $&powerup_repeat_mv"

set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata det_step.txt v(det_out) v(rfout) v(xdet.pk)
shell python3 ../../../benches/blocks/det_settle.py det_step.txt
.endc
.end
