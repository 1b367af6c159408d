prelna power: normal mode at code 31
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

* code 31
VCODE CODE_SRC 0 {vdd}
RCODE4 CODE_SRC CODE4 1k
RCODE3 CODE_SRC CODE3 1k
RCODE2 CODE_SRC CODE2 1k
RCODE1 CODE_SRC CODE1 1k
RCODE0 CODE_SRC CODE0 1k

XDUT VDD 0 RFIN RFOUT IREF CODE4 CODE3 CODE2 CODE1 CODE0 TEST_EN TEST_IN DET_OUT prelna

* The operating point is not trusted alone, because a failed one silently
* becomes a transient one; the current is averaged over a settled transient.
.control
set num_threads=1
tran 50p 40n
let supply_mw = -v(vdd)*i(vsupply)*1000
meas tran power_mw avg supply_mw from=20n to=40n
.endc
.end
