prelna operating point at codes 0 and 31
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
VCODE CODE 0 0
RC4 CODE CODE4 1k
RC3 CODE CODE3 1k
RC2 CODE CODE2 1k
RC1 CODE CODE1 1k
RC0 CODE CODE0 1k
XDUT VDD 0 RFIN RFOUT IREF CODE4 CODE3 CODE2 CODE1 CODE0 TEST_EN TEST_IN DET_OUT prelna
.control
set num_threads=1
op
let high = v(vdd)
set vhigh = "$&high"
foreach level 0 $vhigh
  alter vcode dc=$level
  op
  echo "code pins at $level V"
  print v(xdut.xbias.vrs) v(xdut.xbias.na) v(xdut.xbias.pg) v(xdut.xbias.su) v(xdut.xbias.sr) v(xdut.in) v(xdut.xcore.dcg) v(xdut.load) v(xdut.xcore.sf) v(xdut.xcore.gf) v(xdut.xcore.x) v(xdut.xcore.g3) v(xdut.xcore.d4) v(xdut.xcore.do) v(xdut.xcore.tail) v(xdut.xcore.pxg) v(xdut.vg) v(xdut.vcas) v(xdut.vpair) v(xdut.vsw) v(xdut.vb3) v(xdut.ng) v(xdut.nb) v(rfout)
  let isup = -i(vsupply)*1e3
  echo "supply_ma = $&isup"
  let gmt = (@m.xdut.xcore.xmcg.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xcore.xmcg.msky130_fd_pr__nfet_01v8[gmbs])*1e3
  let gmtrs = gmt*0.05
  echo "cg_gmt_ms = $&gmt gmt_rs = $&gmtrs"
  foreach device xmcg xmcas xm3o xm30 xm31a xm32 xm33 xm34 xmso xmx0 xmd0 xmx4 xmd4 xmxs xm1a xm1b
    let id = abs(@m.xdut.xcore.{$device}.msky130_fd_pr__nfet_01v8[id])*1e3
    let vds = abs(@m.xdut.xcore.{$device}.msky130_fd_pr__nfet_01v8[vds])
    let vdsat = abs(@m.xdut.xcore.{$device}.msky130_fd_pr__nfet_01v8[vdsat])
    let margin = vds - vdsat
    echo "$device: id_ma = $&id vds = $&vds vdsat = $&vdsat margin = $&margin"
  end
  foreach device xmpx xmf xmfs
    let id = abs(@m.xdut.xcore.{$device}.msky130_fd_pr__pfet_01v8[id])*1e3
    let vds = abs(@m.xdut.xcore.{$device}.msky130_fd_pr__pfet_01v8[vds])
    let vdsat = abs(@m.xdut.xcore.{$device}.msky130_fd_pr__pfet_01v8[vdsat])
    let margin = vds - vdsat
    echo "$device: id_ma = $&id vds = $&vds vdsat = $&vdsat margin = $&margin"
  end
end
.endc
.end
