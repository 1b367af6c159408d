prelna core band: the load node's resonance at codes 3 and 28 around 2.44 GHz
.include spice/prelna.spice
* every leaf but the core stays schematic here
.include spice/prelna_bias.spice
.include spice/prelna_cin.spice
.include spice/prelna_dac.spice
.include spice/prelna_buf.spice
.include spice/prelna_inj.spice
.include spice/prelna_det.spice

VSUPPLY VDD 0 {vdd}
IIREF VDD IREF 10u
RIREF VDD IREF 10meg

* ports terminated as on the tester
RRF RFIN 0 50
CPADIN RFIN 0 200f
CPADOUT RFOUT 0 200f
CBLOCK RFOUT OUT 100p
RLOAD OUT 0 50
RTESTEN TEST_EN 0 1k
RTESTIN TEST_IN 0 50
CDET DET_OUT 0 1p
RDET DET_OUT 0 1meg

* 1 A of AC current into LOAD, so v(xdut.load) is the node's impedance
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

* The trim must find 2.44 GHz inside codes 3 to 28 at every corner, so the
* resonance, where Im(1/Z) crosses zero, must sit below it at code 3 and
* above it at code 28. The margin is the smaller of the two ratios.
.control
set num_threads=1
op
let high = v(vdd)
set vhigh = "$&high"

* code 3
alter vc1 dc=$vhigh
alter vc0 dc=$vhigh
ac lin 1001 0.5e9 6.0e9
let b = imag(1/v(xdut.load))
meas ac f_low when b=0 cross=1
set low = "$&f_low"

* code 28
alter vc4 dc=$vhigh
alter vc3 dc=$vhigh
alter vc2 dc=$vhigh
alter vc1 dc=0
alter vc0 dc=0
ac lin 1001 0.5e9 6.0e9
let b = imag(1/v(xdut.load))
meas ac f_high when b=0 cross=1

let margin = 2.44e9 / $low
if f_high / 2.44e9 < margin
  let margin = f_high / 2.44e9
end
echo "code 3: $low Hz, code 28: $&f_high Hz"
print margin
.endc
.end
