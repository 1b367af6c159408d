prelna noise contributions at 2.44 GHz at one code
* leaves: prelna_bias prelna_cin prelna_core prelna_dac prelna_buf prelna_inj prelna_det prelna
VSUPPLY VDD 0 {vdd}
IIREF VDD IREF 10u
RIREF VDD IREF 10meg
VRF SRC 0 dc 0 ac 1
* held at 290 K by dtemp, because ngspice 45 reads a resistor's temp= as 317 K
RRF SRC RFIN 50 dtemp={16.85-circuit_temp}
CPADIN RFIN 0 200f
CPADOUT RFOUT 0 200f
CBLOCK RFOUT OUT 100p
RLOAD OUT 0 50 noisy=0
RTESTEN TEST_EN 0 1k
RTESTIN TEST_IN 0 50
CDET DET_OUT 0 1p
RDET DET_OUT 0 1meg
* code pins through 1 kohm, the code set here
.param code=13
.param b4={floor(code/16)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b0={code-2*floor(code/2)}
VC4 C4 0 {vdd*b4}
VC3 C3 0 {vdd*b3}
VC2 C2 0 {vdd*b2}
VC1 C1 0 {vdd*b1}
VC0 C0 0 {vdd*b0}
RC4 C4 CODE4 1k
RC3 C3 CODE3 1k
RC2 C2 CODE2 1k
RC1 C1 CODE1 1k
RC0 C0 CODE0 1k
XDUT VDD 0 RFIN RFOUT IREF CODE4 CODE3 CODE2 CODE1 CODE0 TEST_EN TEST_IN DET_OUT prelna
.control
set num_threads=1
ac lin 3 2.439e9 2.441e9
meas ac gain_db find vdb(out) at=2.44e9
noise v(out) VRF lin 3 2.439e9 2.441e9 1
setplot noise2
print all
.endc
.end
