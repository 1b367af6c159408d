prelna power by code: normal mode at codes 0, 15 and 31
.include spice/prelna.spice

VSUPPLY VDD_SRC 0 {vdd}
RSUPPLY VDD_SRC VDD 0.1
IIREF VDD IREF 10u
RIREF VDD IREF 10meg

* ports terminated, no signal
RRF RFIN 0 50
CPADIN RFIN 0 200f
CPADOUT RFOUT 0 200f
CBLOCK RFOUT OUT 100p
RLOAD OUT 0 50
VTESTEN TEST_EN_SRC 0 0
RTESTEN TEST_EN_SRC TEST_EN 1k
RTESTIN TEST_IN 0 50
CDET DET_OUT 0 1p
RDET DET_OUT 0 1meg

* code pins through 1 kohm, code 0 first
VCODE4 CODE4_SRC 0 0
VCODE3 CODE3_SRC 0 0
VCODE2 CODE2_SRC 0 0
VCODE1 CODE1_SRC 0 0
VCODE0 CODE0_SRC 0 0
RCODE4 CODE4_SRC CODE4 1k
RCODE3 CODE3_SRC CODE3 1k
RCODE2 CODE2_SRC CODE2 1k
RCODE1 CODE1_SRC CODE1 1k
RCODE0 CODE0_SRC CODE0 1k

XDUT VDD 0 RFIN RFOUT IREF CODE4 CODE3 CODE2 CODE1 CODE0 TEST_EN TEST_IN DET_OUT prelna

* One transient a code, each from its own operating point, and the supply
* power averaged over its settled half, since a failed operating point
* silently becomes a transient one.
.control
set num_threads=1
op
let high = v(vdd_src)
set vhigh = "$&high"

tran 50p 40n
let supply_mw = -v(vdd)*i(vsupply)*1000
meas tran power_code0_mw avg supply_mw from=20n to=40n
set power0 = "$&power_code0_mw"

* code 15
alter vcode3 dc=$vhigh
alter vcode2 dc=$vhigh
alter vcode1 dc=$vhigh
alter vcode0 dc=$vhigh
tran 50p 40n
let supply_mw = -v(vdd)*i(vsupply)*1000
meas tran power_code15_mw avg supply_mw from=20n to=40n
set power15 = "$&power_code15_mw"

* code 31
alter vcode4 dc=$vhigh
tran 50p 40n
let supply_mw = -v(vdd)*i(vsupply)*1000
meas tran power_code31_mw avg supply_mw from=20n to=40n
set power31 = "$&power_code31_mw"

* the highest of the three, from variables, since each transient has its own plot
let power_max_mw = $power0
if $power15 > power_max_mw
  let power_max_mw = $power15
end
if $power31 > power_max_mw
  let power_max_mw = $power31
end
echo "power_max_mw = $&power_max_mw"
.endc
.end
