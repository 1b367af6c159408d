dac_codes: prelna_dac code sweep, settling and ITUNE range
* leaves: prelna_bias prelna_dac

.csparam vdd={vdd}
VDD VDD 0 {vdd}

* bias for the DAC into the diode load
IREF VDD IREF 10u
RIREF VDD IREF 10meg
XB IREF NB VGB VCASB VPAIR VDD 0 prelna_bias

* own bias for the DAC with ITUNE held
IREF2 VDD IREF2 10u
RIREF2 VDD IREF2 10meg
XB2 IREF2 NB2 VGB2 VCASB2 VPAIR2 VDD 0 prelna_bias

* code drivers, 100 ps edges through 1 kohm, 0 to 31 at 20 ns and back at 40 ns
VCODE0 DRIVE0 0 dc 0 pwl(0 0 20n 0 20.1n {vdd} 40n {vdd} 40.1n 0)
VCODE1 DRIVE1 0 dc 0 pwl(0 0 20n 0 20.1n {vdd} 40n {vdd} 40.1n 0)
VCODE2 DRIVE2 0 dc 0 pwl(0 0 20n 0 20.1n {vdd} 40n {vdd} 40.1n 0)
VCODE3 DRIVE3 0 dc 0 pwl(0 0 20n 0 20.1n {vdd} 40n {vdd} 40.1n 0)
VCODE4 DRIVE4 0 dc 0 pwl(0 0 20n 0 20.1n {vdd} 40n {vdd} 40.1n 0)
RCODE0 DRIVE0 CODE0 1k
RCODE1 DRIVE1 CODE1 1k
RCODE2 DRIVE2 CODE2 1k
RCODE3 DRIVE3 CODE3 1k
RCODE4 DRIVE4 CODE4 1k

* PMOS diode load, W=20 L=0.5
XMLOAD LOAD LOAD VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
CLOAD LOAD 0 200f
VSENSE LOAD ITUNE 0
XDAC CODE4 CODE3 CODE2 CODE1 CODE0 ITUNE NB VDD 0 prelna_dac

* the core's ITUNE diode, W=10 L=0.15
IREF3 VDD IREF3 10u
RIREF3 VDD IREF3 10meg
XB3 IREF3 NB3 VGB3 VCASB3 VPAIR3 VDD 0 prelna_bias
XMCORE LOAD3 LOAD3 VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
CLOAD3 LOAD3 0 200f
VSENSE3 LOAD3 ITUNE3 0
XDAC3 CODE4 CODE3 CODE2 CODE1 CODE0 ITUNE3 NB3 VDD 0 prelna_dac

* ITUNE held for the range check and the output capacitance
VHOLD ITUNE2 0 dc 1.2 ac 1
XDAC2 CODE4 CODE3 CODE2 CODE1 CODE0 ITUNE2 NB2 VDD 0 prelna_dac

.control
set num_threads=1
save vsense#branch vsense3#branch vhold#branch itune itune3

* settling, 0 to 31 and back
tran 5p 60n 0 5p
set settleplot = $curplot

* code sweep at each ITUNE condition
setplot const
let idac = vector(32)
let ilow = vector(32)
let ihigh = vector(32)
let vitune = vector(32)
let icore = vector(32)
let vcore = vector(32)
foreach hold 0.4 1.2
  alter vhold dc = $hold
  let code = 0
  while code < 32
    let bit = code
    let level = bit - 2*floor(bit/2)
    let v0 = level*vdd
    let bit = floor(bit/2)
    let level = bit - 2*floor(bit/2)
    let v1 = level*vdd
    let bit = floor(bit/2)
    let level = bit - 2*floor(bit/2)
    let v2 = level*vdd
    let bit = floor(bit/2)
    let level = bit - 2*floor(bit/2)
    let v3 = level*vdd
    let bit = floor(bit/2)
    let v4 = bit*vdd
    alter vcode0 dc = $&v0
    alter vcode1 dc = $&v1
    alter vcode2 dc = $&v2
    alter vcode3 dc = $&v3
    alter vcode4 dc = $&v4
    op
    let iload = i(vsense)
    let iheld = -i(vhold)
    set iload = "$&iload"
    set iheld = "$&iheld"
    let vload = v(itune)
    set vload = "$&vload"
    let iload3 = i(vsense3)
    set iload3 = "$&iload3"
    let vload3 = v(itune3)
    set vload3 = "$&vload3"
    destroy
    setplot const
    let idac[code] = $iload
    let vitune[code] = $vload
    let icore[code] = $iload3
    let vcore[code] = $vload3
    if $hold = 0.4
      let ilow[code] = $iheld
    else
      let ihigh[code] = $iheld
    end
    let code = code + 1
  end
end

* output capacitance at ITUNE held at 1.0 V, codes 0 and 31
alter vhold dc = 1.0
ac lin 1 100meg 100meg
let cout = -imag(i(vhold))/(2*pi*100e6)*1e15
set cout31 = "$&cout"
destroy
setplot const
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = 0
alter vcode4 dc = 0
ac lin 1 100meg 100meg
let cout = -imag(i(vhold))/(2*pi*100e6)*1e15
set cout0 = "$&cout"
destroy
setplot const

* codes into the diode load
let code = 0
while code < 32
  let value = idac[code]*1e6
  echo "idac_$&code = $&value"
  let code = code + 1
end

* error against (14 + code) times a fourteenth of code 0, and monotonicity
let unit = vector(32) + 14
let ideal = idac[0]*unit/14
let err_load = 100*vecmax(abs(idac/ideal - 1))
let ideal = icore[0]*unit/14
let err_core = 100*vecmax(abs(icore/ideal - 1))
let ideal = ilow[0]*unit/14
let err_low = 100*vecmax(abs(ilow/ideal - 1))
let ideal = ihigh[0]*unit/14
let err_high = 100*vecmax(abs(ihigh/ideal - 1))
let step_load = vecmin(idac[1,31] - idac[0,30])*1e6
let step_core = vecmin(icore[1,31] - icore[0,30])*1e6
let step_low = vecmin(ilow[1,31] - ilow[0,30])*1e6
let step_high = vecmin(ihigh[1,31] - ihigh[0,30])*1e6
let ratio_0v4 = ilow[31]/ilow[0]
let ratio_1v2 = ihigh[31]/ihigh[0]
let i0_0v4 = ilow[0]*1e6
let i0_1v2 = ihigh[0]*1e6
echo "err_pct_load = $&err_load"
echo "err_pct_core = $&err_core"
echo "err_pct_0v4 = $&err_low"
echo "err_pct_1v2 = $&err_high"
echo "min_step_ua_load = $&step_load"
echo "min_step_ua_core = $&step_core"
echo "min_step_ua_0v4 = $&step_low"
echo "min_step_ua_1v2 = $&step_high"
echo "idac0_ua_0v4 = $&i0_0v4"
echo "idac0_ua_1v2 = $&i0_1v2"
echo "ratio_0v4 = $&ratio_0v4"
echo "ratio_1v2 = $&ratio_1v2"
echo "cout_ff_code0 = $cout0"
echo "cout_ff_code31 = $cout31"
let vlow = vitune[0]
let vhigh = vitune[31]
echo "vitune_code0 = $&vlow"
echo "vitune_code31 = $&vhigh"
let vlow = vcore[0]
let vhigh = vcore[31]
echo "vitune_core_code0 = $&vlow"
echo "vitune_core_code31 = $&vhigh"

* settling to 1% of the step, from the driver edge, against the DC values
let final_high = idac[31]
let final_low = idac[0]
let band = 0.01*abs(final_high - final_low)
setplot $settleplot
let current = vsense#branch
let outside = abs(current - final_high) gt band
let window = (time gt 20n) * (time lt 40n)
let settle_up = (vecmax(outside*window*time) - 20n)*1e9
let outside = abs(current - final_low) gt band
let window = (time gt 40n)
let settle_down = (vecmax(outside*window*time) - 40n)*1e9
echo "settle_up_ns = $&settle_up"
echo "settle_down_ns = $&settle_down"
let final_high = icore[31]
let final_low = icore[0]
let band = 0.01*abs(final_high - final_low)
let current = vsense3#branch
let outside = abs(current - final_high) gt band
let window = (time gt 20n) * (time lt 40n)
let settle_up = (vecmax(outside*window*time) - 20n)*1e9
let outside = abs(current - final_low) gt band
let window = (time gt 40n)
let settle_down = (vecmax(outside*window*time) - 40n)*1e9
echo "settle_core_up_ns = $&settle_up"
echo "settle_core_down_ns = $&settle_down"
.endc
.end
