prelna load-node tank at codes 1, 13 and 30, and the pair's ratio m at code 13
* leaves: prelna_bias prelna_cin prelna_core prelna_dac prelna_buf prelna_inj prelna_det prelna
VSUPPLY VDD 0 {vdd}
IIREF VDD IREF 10u
RIREF VDD IREF 10meg
RRF RFIN 0 50
CPADIN RFIN 0 200f
CPADOUT RFOUT 0 200f
CBLOCK RFOUT OUT 100p
RLOAD OUT 0 50
RTESTEN TEST_EN 0 1k
RTESTIN TEST_IN 0 50
CDET DET_OUT 0 1p
RDET DET_OUT 0 1meg
* 1 A of AC current into LOAD, so v(load) is the node's impedance
IPROBE 0 XDUT.LOAD dc 0 ac 1
* Shorts the pair's sensing gate G1 to ground for AC in one extra run at code
* 13, with the DC point unchanged: the pair then stops cancelling loss, and
* M1B's output resistance stays on LOAD as part of the loss.
CKILL XDUT.XCORE.G1 0 1e-18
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
* code 1, 13 and 30: the resonance where B = Im(1/Z) crosses zero, C = (dB/dw)/2 there
foreach code 1 13 30
  if $code = 1
    alter vc0 dc=$vhigh
  end
  if $code = 13
    alter vc3 dc=$vhigh
    alter vc2 dc=$vhigh
    alter vc0 dc=$vhigh
  end
  if $code = 30
    alter vc4 dc=$vhigh
    alter vc3 dc=$vhigh
    alter vc2 dc=$vhigh
    alter vc1 dc=$vhigh
    alter vc0 dc=0
  end
  ac lin 1001 1.0e9 6.0e9
  let y = 1/v(xdut.load)
  let b = imag(y)
  let g = real(y)
  let slope = deriv(b)/(2*pi)
  meas ac f0 when b=0 cross=1
  meas ac slope0 find slope at=f0
  meas ac g0 find g at=f0
  let cl = slope0/2
  let rp = 1/g0
  let q = 2*pi*f0*cl*rp
  echo "code $code: f0 = $&f0 Hz, C_L = $&cl F, Rp = $&rp ohm, Q_L = $&q"
  * m, the tank's loss over its net conductance, both at the tank's own f0
  if $code = 13
    set f0v = "$&f0"
    set gnetv = "$&g0"
    alter ckill 1e-9
    ac lin 1001 1.0e9 6.0e9
    let g = real(1/v(xdut.load))
    meas ac g_loss find g at=$f0v
    let m = g_loss/$gnetv
    echo "code 13: G_net = $gnetv S, G_loss = $&g_loss S, m = $&m"
    alter ckill 1e-18
  end
end
.endc
.end
