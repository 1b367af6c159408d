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
  print v(xdut.in) v(xdut.xcore.dcg) v(xdut.load) v(xdut.xcore.sf) v(xdut.xcore.x) v(xdut.xcore.d3) v(xdut.xcore.tail) v(xdut.itune) v(xdut.vg) v(xdut.vcas) v(xdut.vpair) v(xdut.nb) v(rfout)
  print @m.xdut.xcore.xmcg.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xmcas.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xmbl.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xmf.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xmsf.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xm3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xmpx.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xm1a.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xm1b.msky130_fd_pr__nfet_01v8[id] i(vsupply)
  print @m.xdut.xcore.xmcg.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xmcg.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xmcas.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xmcas.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xmsink.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xmsink.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xm3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xm3.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xmt.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xmt.msky130_fd_pr__nfet_01v8[vdsat]
  print @m.xdut.xcore.xmf.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xcore.xm1b.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xcore.xm3.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xcore.xmcg.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xcore.xmcg.msky130_fd_pr__nfet_01v8[gmbs]
end
.endc
.end
