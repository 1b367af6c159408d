dac_codes: prelna_dac drive levels and edges on the slice switches
* leaves: prelna_bias prelna_dac

.csparam vdd={vdd}
VDD VDD 0 {vdd}
IREF VDD IREF 10u
RIREF VDD IREF 10meg
XB IREF NB NG VGB VCAS VPAIR VB3 VSW PF VGF VDD 0 prelna_bias

* code drivers, 100 ps edges through 1 kohm, 0 to 31 at 20 ns and back at 40 ns
VCODE DRIVE 0 dc 0 pwl(0 0 20n 0 20.1n {vdd} 40n {vdd} 40.1n 0)
RCODE0 DRIVE CODE0 1k
RCODE1 DRIVE CODE1 1k
RCODE2 DRIVE CODE2 1k
RCODE3 DRIVE CODE3 1k
RCODE4 DRIVE CODE4 1k

XDAC CODE4 CODE3 CODE2 CODE1 CODE0 VSW B4 B3 B2 B1 B0 BB4 BB3 BB2 BB1 BB0 VDD 0 prelna_dac

* the core's switch gates, W=2 to 32 at L=0.15, as loads
CB0 B0 0 4f
CBB0 BB0 0 4f
CB1 B1 0 8f
CBB1 BB1 0 8f
CB2 B2 0 16f
CBB2 BB2 0 16f
CB3 B3 0 32f
CBB3 BB3 0 32f
CB4 B4 0 64f
CBB4 BB4 0 64f

.control
set num_threads=1
tran 5p 60n 0 5p
meas tran vsw_level find v(vsw) at=19n
meas tran vsw_dip min v(vsw) from=20n to=40n
meas tran b4_high find v(b4) at=39n
meas tran bb4_high find v(bb4) at=19n
meas tran b4_low find v(b4) at=19n
meas tran b4_rise_ns when v(b4)=0.5 cross=1
meas tran bb4_fall_ns when v(bb4)=0.5 cross=1
let dip_mv = (vsw_level - vsw_dip)*1e3
let rise = (b4_rise_ns - 20n)*1e9
let fall = (bb4_fall_ns - 20n)*1e9
echo "vsw_v = $&vsw_level"
echo "vsw_dip_mv = $&dip_mv"
echo "b4_high_v = $&b4_high"
echo "bb4_high_v = $&bb4_high"
echo "b4_low_v = $&b4_low"
echo "b4_rise_ns = $&rise"
echo "bb4_fall_ns = $&fall"
.endc
.end
