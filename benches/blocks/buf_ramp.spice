buf_ramp: prelna_buf through a 1 us supply ramp, and whether the follower's p-well junction stays reverse-biased
* leaves: prelna_bias prelna_buf prelna_det

VDD VDD 0 pwl(0 0 1u {vdd})
IREF VDD IREF 10u
RIREF VDD IREF 10meg
XB IREF NB NG VGB VCASB VPAIR VB3 VSW PF VGF VDD 0 prelna_bias

* LOAD from the tank's 900 ohm, a tone once the supply is up
VSRC SOURCE 0 dc 0 sin(0 0.05 2.44g 1.4u)
RSRC SOURCE LOAD 900
CLOAD LOAD 0 100f
XBUF LOAD RFOUT NB VDD 0 prelna_buf

* pad, the detector in normal mode, and the tester's 50 ohm behind its DC block
CPAD RFOUT 0 200f
XDET RFOUT DET_OUT 0 NB VDD 0 prelna_det
CDET DET_OUT 0 1p
RDET DET_OUT 0 1meg
CBENCH RFOUT BENCH 100p
RBENCH BENCH 0 50

.control
set num_threads=1
save v(rfout) v(vdd) i(vdd)
tran 20p 1.6u 0 20p uic

* the p-well junction stays reverse-biased while RFOUT stays below VDD
let forward = v(rfout) - v(vdd)
meas tran forward_max max forward from=0 to=1.6u
meas tran idd avg i(vdd) from=1.3u to=1.4u
meas tran rfout_dc avg v(rfout) from=1.3u to=1.4u
meas tran rfout_pp pp v(rfout) from=1.55u to=1.6u
let forward_max_mv = 1e3*forward_max
let idd_ma = -1e3*idd
let rfout_pk_mv = 500*rfout_pp
echo "forward_max_mv = $&forward_max_mv"
echo "idd_ma = $&idd_ma"
echo "rfout_dc_v = $&rfout_dc"
echo "rfout_pk_mv = $&rfout_pk_mv"
.endc
.end
