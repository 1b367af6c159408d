prelna stability: a kick on the RF source at every code
.include spice/prelna.spice

* supply and reference
VSUPPLY VDD_SRC 0 {vdd}
RSUPPLY VDD_SRC VDD 0.1
IIREF VDD IREF 10u
RIREF VDD IREF 10meg

* source of {rsource} ohm, kicked by 20 mV for 100 ps, 3 ns after each code change
VRF RF_SRC 0 pulse(0 20m 3n 50p 50p 100p 30n)
RRF RF_SRC RFIN {rsource}
CPADIN RFIN 0 200f

* output port through a bench DC block
CPADOUT RFOUT 0 200f
CBLOCK RFOUT OUT 100p
RLOAD OUT 0 50

* normal mode, tester tone off
VTESTEN TEST_EN_SRC 0 0
RTESTEN TEST_EN_SRC TEST_EN 1k
RTESTIN TEST_IN 0 50
CDET DET_OUT 0 1p
RDET DET_OUT 0 1meg

* the code counts up every 30 ns through 1 kohm pins
VCODE0 CODE0_SRC 0 pulse(0 {vdd} 30n 100p 100p 29.9n 60n)
VCODE1 CODE1_SRC 0 pulse(0 {vdd} 60n 100p 100p 59.9n 120n)
VCODE2 CODE2_SRC 0 pulse(0 {vdd} 120n 100p 100p 119.9n 240n)
VCODE3 CODE3_SRC 0 pulse(0 {vdd} 240n 100p 100p 239.9n 480n)
VCODE4 CODE4_SRC 0 pulse(0 {vdd} 480n 100p 100p 479.9n 960n)
RCODE0 CODE0_SRC CODE0 1k
RCODE1 CODE1_SRC CODE1 1k
RCODE2 CODE2_SRC CODE2 1k
RCODE3 CODE3_SRC CODE3 1k
RCODE4 CODE4_SRC CODE4 1k

XDUT VDD 0 RFIN RFOUT IREF CODE4 CODE3 CODE2 CODE1 CODE0 TEST_EN TEST_IN DET_OUT prelna

.control
set num_threads=1
* KLU: the default sparse solver stalls at some code changes of this deck
option klu
save v(xdut.load)
tran 20p 960n 0 20p
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata stability.txt v(xdut.load)
.endc
.end
