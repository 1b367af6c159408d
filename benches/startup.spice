prelna startup: supply ramped over 1 us at codes 0 and 31
.include spice/prelna.spice
.param code31=0

* The DC values give the full-supply operating point that the rf bench starts
* from; the transient starts from every node at 0 V.
VSUPPLY VDD_SRC 0 dc {vdd} pwl(0 0 1u {vdd})
RSUPPLY VDD_SRC VDD 0.1
IIREF VDD IREF dc 10u pwl(0 0 1u 10u)
RIREF VDD IREF 10meg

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

* code pins strapped to the ramping supply or to ground
VCODE CODE_SRC 0 dc {vdd*code31} pwl(0 0 1u {vdd*code31})
RCODE4 CODE_SRC CODE4 1k
RCODE3 CODE_SRC CODE3 1k
RCODE2 CODE_SRC CODE2 1k
RCODE1 CODE_SRC CODE1 1k
RCODE0 CODE_SRC CODE0 1k

XDUT VDD 0 RFIN RFOUT IREF CODE4 CODE3 CODE2 CODE1 CODE0 TEST_EN TEST_IN DET_OUT prelna

.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames
* code 0
alterparam code31=0
reset
op
let load_op = v(xdut.load)
let idd_op = i(vsupply)
echo "load_op = $&load_op" > startup_op_0.txt
echo "idd_op = $&idd_op" >> startup_op_0.txt
tran 1n 4u 0 1n uic
wrdata startup_0.txt v(xdut.load) i(vsupply)

* code 31
alterparam code31=1
reset
op
let load_op = v(xdut.load)
let idd_op = i(vsupply)
echo "load_op = $&load_op" > startup_op_31.txt
echo "idd_op = $&idd_op" >> startup_op_31.txt
tran 1n 4u 0 1n uic
wrdata startup_31.txt v(xdut.load) i(vsupply)
.endc
.end
