enable_tank: load-node resonance with TEST_EN low and high, at codes 12 to 14
* leaves: prelna_bias prelna_cin prelna_core prelna_dac prelna_buf prelna_inj prelna_det prelna
VSUPPLY VDD 0 {vdd}
IIREF VDD IREF 10u
RIREF VDD IREF 10meg

* both RF ports and TEST_IN on the tester's 50 ohm in either mode
RRF RFIN 0 50
CPADIN RFIN 0 200f
CPADOUT RFOUT 0 200f
CBLOCK RFOUT OUT 100p
RLOAD OUT 0 50
RTESTIN TEST_IN 0 50
CDET DET_OUT 0 1p
RDET DET_OUT 0 1meg
VTESTEN TEST_EN_SRC 0 0
RTESTEN TEST_EN_SRC TEST_EN 1k

* 1 A of AC current into LOAD, so v(load) is the node's impedance
IPROBE 0 XDUT.LOAD dc 0 ac 1

VC4 C4 0 0
VC3 C3 0 0
VC2 C2 0 0
VC1 C1 0 0
VC0 C0 0 0
RC4 C4 CODE4 1k
RC3 C3 CODE3 1k
RC2 C2 CODE2 1k
RC1 C1 CODE1 1k
RC0 C0 CODE0 1k
XDUT VDD 0 RFIN RFOUT IREF CODE4 CODE3 CODE2 CODE1 CODE0 TEST_EN TEST_IN DET_OUT prelna

.control
set num_threads=1
op
let high = v(vdd)
set vhigh = "$&high"
alter vc3 dc=$vhigh
alter vc2 dc=$vhigh

* resonance where B = Im(1/Z) crosses zero, normal mode first
foreach enable 0 1
  if $enable = 1
    alter vtesten dc=$vhigh
  end
  foreach code 12 13 14
    if $code = 12
      alter vc1 dc=0
      alter vc0 dc=0
    end
    if $code = 13
      alter vc1 dc=0
      alter vc0 dc=$vhigh
    end
    if $code = 14
      alter vc1 dc=$vhigh
      alter vc0 dc=0
    end
    ac lin 501 1.5e9 4.0e9
    let b = imag(1/v(xdut.load))
    meas ac fres when b=0 cross=1
    set f0_$enable$code = "$&fres"
    destroy all
  end
end

* one code's step near code 13, and TEST_EN's shift against it
let f0_normal = $f0_013
let f0_test = $f0_113
let code_step_pct = 100*($f0_014 - $f0_012)/2/f0_normal
let shift_pct = 100*(f0_test - f0_normal)/f0_normal
let shift_codes = shift_pct/code_step_pct
let shift_12_pct = 100*($f0_112 - $f0_012)/$f0_012
let shift_14_pct = 100*($f0_114 - $f0_014)/$f0_014
echo "f0_normal_ghz = $&f0_normal"
echo "f0_test_ghz = $&f0_test"
echo "code_step_pct = $&code_step_pct"
echo "enable_shift_pct = $&shift_pct"
echo "enable_shift_codes = $&shift_codes"
echo "enable_shift_12_pct = $&shift_12_pct"
echo "enable_shift_14_pct = $&shift_14_pct"
.endc
.end
