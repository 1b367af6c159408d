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
  print v(xdut.xbias.vrs) v(xdut.xbias.na) v(xdut.xbias.pg) v(xdut.xbias.su) v(xdut.xbias.sr) v(xdut.in) v(xdut.xcore.dcg) v(xdut.load) v(xdut.xcore.sf) v(xdut.xcore.gf) v(xdut.xcore.x) v(xdut.xcore.g3) v(xdut.xcore.s3) v(xdut.xcore.d4) v(xdut.xcore.do) v(xdut.xcore.tail) v(xdut.xcore.dm) v(xdut.xcore.pxg) v(xdut.xcore.ndd) v(xdut.vg) v(xdut.vcas) v(xdut.vpair) v(xdut.vsw) v(xdut.vb3) v(xdut.ns) v(xdut.ng) v(xdut.nb) v(rfout)
  let isup = -i(vsupply)*1e3
  echo "supply_ma = $&isup"
  let gmt = (@m.xdut.xcore.xmcg.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xcore.xmcg.msky130_fd_pr__nfet_01v8[gmbs])*1e3
  let gmtrs = gmt*0.05
  echo "cg_gmt_ms = $&gmt gmt_rs = $&gmtrs"
  let id = abs(@m.xdut.xcore.xmcg.msky130_fd_pr__nfet_01v8[id])*1e3
  let vds = abs(@m.xdut.xcore.xmcg.msky130_fd_pr__nfet_01v8[vds])
  let vdsat = abs(@m.xdut.xcore.xmcg.msky130_fd_pr__nfet_01v8[vdsat])
  let gm = @m.xdut.xcore.xmcg.msky130_fd_pr__nfet_01v8[gm]*1e3
  let gds = @m.xdut.xcore.xmcg.msky130_fd_pr__nfet_01v8[gds]*1e3
  let margin = vds - vdsat
  echo "xmcg: id_ma = $&id vds = $&vds vdsat = $&vdsat margin = $&margin gm_ms = $&gm gds_ms = $&gds"
  let id = abs(@m.xdut.xcore.xmsink.msky130_fd_pr__nfet_01v8[id])*1e3
  let vds = abs(@m.xdut.xcore.xmsink.msky130_fd_pr__nfet_01v8[vds])
  let vdsat = abs(@m.xdut.xcore.xmsink.msky130_fd_pr__nfet_01v8[vdsat])
  let gm = @m.xdut.xcore.xmsink.msky130_fd_pr__nfet_01v8[gm]*1e3
  let gds = @m.xdut.xcore.xmsink.msky130_fd_pr__nfet_01v8[gds]*1e3
  let margin = vds - vdsat
  echo "xmsink: id_ma = $&id vds = $&vds vdsat = $&vdsat margin = $&margin gm_ms = $&gm gds_ms = $&gds"
  let id = abs(@m.xdut.xcore.xmcas.msky130_fd_pr__nfet_01v8[id])*1e3
  let vds = abs(@m.xdut.xcore.xmcas.msky130_fd_pr__nfet_01v8[vds])
  let vdsat = abs(@m.xdut.xcore.xmcas.msky130_fd_pr__nfet_01v8[vdsat])
  let gm = @m.xdut.xcore.xmcas.msky130_fd_pr__nfet_01v8[gm]*1e3
  let gds = @m.xdut.xcore.xmcas.msky130_fd_pr__nfet_01v8[gds]*1e3
  let margin = vds - vdsat
  echo "xmcas: id_ma = $&id vds = $&vds vdsat = $&vdsat margin = $&margin gm_ms = $&gm gds_ms = $&gds"
  let id = abs(@m.xdut.xcore.xmbn.msky130_fd_pr__nfet_01v8[id])*1e3
  let vds = abs(@m.xdut.xcore.xmbn.msky130_fd_pr__nfet_01v8[vds])
  let vdsat = abs(@m.xdut.xcore.xmbn.msky130_fd_pr__nfet_01v8[vdsat])
  let gm = @m.xdut.xcore.xmbn.msky130_fd_pr__nfet_01v8[gm]*1e3
  let gds = @m.xdut.xcore.xmbn.msky130_fd_pr__nfet_01v8[gds]*1e3
  let margin = vds - vdsat
  echo "xmbn: id_ma = $&id vds = $&vds vdsat = $&vdsat margin = $&margin gm_ms = $&gm gds_ms = $&gds"
  let id = abs(@m.xdut.xcore.xmbd.msky130_fd_pr__pfet_01v8[id])*1e3
  let vds = abs(@m.xdut.xcore.xmbd.msky130_fd_pr__pfet_01v8[vds])
  let vdsat = abs(@m.xdut.xcore.xmbd.msky130_fd_pr__pfet_01v8[vdsat])
  let gm = @m.xdut.xcore.xmbd.msky130_fd_pr__pfet_01v8[gm]*1e3
  let gds = @m.xdut.xcore.xmbd.msky130_fd_pr__pfet_01v8[gds]*1e3
  let margin = vds - vdsat
  echo "xmbd: id_ma = $&id vds = $&vds vdsat = $&vdsat margin = $&margin gm_ms = $&gm gds_ms = $&gds"
  let id = abs(@m.xdut.xcore.xmbl.msky130_fd_pr__pfet_01v8[id])*1e3
  let vds = abs(@m.xdut.xcore.xmbl.msky130_fd_pr__pfet_01v8[vds])
  let vdsat = abs(@m.xdut.xcore.xmbl.msky130_fd_pr__pfet_01v8[vdsat])
  let gm = @m.xdut.xcore.xmbl.msky130_fd_pr__pfet_01v8[gm]*1e3
  let gds = @m.xdut.xcore.xmbl.msky130_fd_pr__pfet_01v8[gds]*1e3
  let margin = vds - vdsat
  echo "xmbl: id_ma = $&id vds = $&vds vdsat = $&vdsat margin = $&margin gm_ms = $&gm gds_ms = $&gds"
  let id = abs(@m.xdut.xcore.xm3o.msky130_fd_pr__nfet_01v8[id])*1e3
  let vds = abs(@m.xdut.xcore.xm3o.msky130_fd_pr__nfet_01v8[vds])
  let vdsat = abs(@m.xdut.xcore.xm3o.msky130_fd_pr__nfet_01v8[vdsat])
  let gm = @m.xdut.xcore.xm3o.msky130_fd_pr__nfet_01v8[gm]*1e3
  let gds = @m.xdut.xcore.xm3o.msky130_fd_pr__nfet_01v8[gds]*1e3
  let margin = vds - vdsat
  echo "xm3o: id_ma = $&id vds = $&vds vdsat = $&vdsat margin = $&margin gm_ms = $&gm gds_ms = $&gds"
  let id = abs(@m.xdut.xcore.xm30.msky130_fd_pr__nfet_01v8[id])*1e3
  let vds = abs(@m.xdut.xcore.xm30.msky130_fd_pr__nfet_01v8[vds])
  let vdsat = abs(@m.xdut.xcore.xm30.msky130_fd_pr__nfet_01v8[vdsat])
  let gm = @m.xdut.xcore.xm30.msky130_fd_pr__nfet_01v8[gm]*1e3
  let gds = @m.xdut.xcore.xm30.msky130_fd_pr__nfet_01v8[gds]*1e3
  let margin = vds - vdsat
  echo "xm30: id_ma = $&id vds = $&vds vdsat = $&vdsat margin = $&margin gm_ms = $&gm gds_ms = $&gds"
  let id = abs(@m.xdut.xcore.xm34.msky130_fd_pr__nfet_01v8[id])*1e3
  let vds = abs(@m.xdut.xcore.xm34.msky130_fd_pr__nfet_01v8[vds])
  let vdsat = abs(@m.xdut.xcore.xm34.msky130_fd_pr__nfet_01v8[vdsat])
  let gm = @m.xdut.xcore.xm34.msky130_fd_pr__nfet_01v8[gm]*1e3
  let gds = @m.xdut.xcore.xm34.msky130_fd_pr__nfet_01v8[gds]*1e3
  let margin = vds - vdsat
  echo "xm34: id_ma = $&id vds = $&vds vdsat = $&vdsat margin = $&margin gm_ms = $&gm gds_ms = $&gds"
  let id = abs(@m.xdut.xcore.xmso.msky130_fd_pr__nfet_01v8[id])*1e3
  let vds = abs(@m.xdut.xcore.xmso.msky130_fd_pr__nfet_01v8[vds])
  let vdsat = abs(@m.xdut.xcore.xmso.msky130_fd_pr__nfet_01v8[vdsat])
  let gm = @m.xdut.xcore.xmso.msky130_fd_pr__nfet_01v8[gm]*1e3
  let gds = @m.xdut.xcore.xmso.msky130_fd_pr__nfet_01v8[gds]*1e3
  let margin = vds - vdsat
  echo "xmso: id_ma = $&id vds = $&vds vdsat = $&vdsat margin = $&margin gm_ms = $&gm gds_ms = $&gds"
  let id = abs(@m.xdut.xcore.xmx4.msky130_fd_pr__nfet_01v8[id])*1e3
  let vds = abs(@m.xdut.xcore.xmx4.msky130_fd_pr__nfet_01v8[vds])
  let vdsat = abs(@m.xdut.xcore.xmx4.msky130_fd_pr__nfet_01v8[vdsat])
  let gm = @m.xdut.xcore.xmx4.msky130_fd_pr__nfet_01v8[gm]*1e3
  let gds = @m.xdut.xcore.xmx4.msky130_fd_pr__nfet_01v8[gds]*1e3
  let margin = vds - vdsat
  echo "xmx4: id_ma = $&id vds = $&vds vdsat = $&vdsat margin = $&margin gm_ms = $&gm gds_ms = $&gds"
  let id = abs(@m.xdut.xcore.xmd4.msky130_fd_pr__nfet_01v8[id])*1e3
  let vds = abs(@m.xdut.xcore.xmd4.msky130_fd_pr__nfet_01v8[vds])
  let vdsat = abs(@m.xdut.xcore.xmd4.msky130_fd_pr__nfet_01v8[vdsat])
  let gm = @m.xdut.xcore.xmd4.msky130_fd_pr__nfet_01v8[gm]*1e3
  let gds = @m.xdut.xcore.xmd4.msky130_fd_pr__nfet_01v8[gds]*1e3
  let margin = vds - vdsat
  echo "xmd4: id_ma = $&id vds = $&vds vdsat = $&vdsat margin = $&margin gm_ms = $&gm gds_ms = $&gds"
  let id = abs(@m.xdut.xcore.xmx0.msky130_fd_pr__nfet_01v8[id])*1e3
  let vds = abs(@m.xdut.xcore.xmx0.msky130_fd_pr__nfet_01v8[vds])
  let vdsat = abs(@m.xdut.xcore.xmx0.msky130_fd_pr__nfet_01v8[vdsat])
  let gm = @m.xdut.xcore.xmx0.msky130_fd_pr__nfet_01v8[gm]*1e3
  let gds = @m.xdut.xcore.xmx0.msky130_fd_pr__nfet_01v8[gds]*1e3
  let margin = vds - vdsat
  echo "xmx0: id_ma = $&id vds = $&vds vdsat = $&vdsat margin = $&margin gm_ms = $&gm gds_ms = $&gds"
  let id = abs(@m.xdut.xcore.xmd0.msky130_fd_pr__nfet_01v8[id])*1e3
  let vds = abs(@m.xdut.xcore.xmd0.msky130_fd_pr__nfet_01v8[vds])
  let vdsat = abs(@m.xdut.xcore.xmd0.msky130_fd_pr__nfet_01v8[vdsat])
  let gm = @m.xdut.xcore.xmd0.msky130_fd_pr__nfet_01v8[gm]*1e3
  let gds = @m.xdut.xcore.xmd0.msky130_fd_pr__nfet_01v8[gds]*1e3
  let margin = vds - vdsat
  echo "xmd0: id_ma = $&id vds = $&vds vdsat = $&vdsat margin = $&margin gm_ms = $&gm gds_ms = $&gds"
  let id = abs(@m.xdut.xcore.xmpx.msky130_fd_pr__pfet_01v8[id])*1e3
  let vds = abs(@m.xdut.xcore.xmpx.msky130_fd_pr__pfet_01v8[vds])
  let vdsat = abs(@m.xdut.xcore.xmpx.msky130_fd_pr__pfet_01v8[vdsat])
  let gm = @m.xdut.xcore.xmpx.msky130_fd_pr__pfet_01v8[gm]*1e3
  let gds = @m.xdut.xcore.xmpx.msky130_fd_pr__pfet_01v8[gds]*1e3
  let margin = vds - vdsat
  echo "xmpx: id_ma = $&id vds = $&vds vdsat = $&vdsat margin = $&margin gm_ms = $&gm gds_ms = $&gds"
  let id = abs(@m.xdut.xcore.xmdd.msky130_fd_pr__pfet_01v8[id])*1e3
  let vds = abs(@m.xdut.xcore.xmdd.msky130_fd_pr__pfet_01v8[vds])
  let vdsat = abs(@m.xdut.xcore.xmdd.msky130_fd_pr__pfet_01v8[vdsat])
  let gm = @m.xdut.xcore.xmdd.msky130_fd_pr__pfet_01v8[gm]*1e3
  let gds = @m.xdut.xcore.xmdd.msky130_fd_pr__pfet_01v8[gds]*1e3
  let margin = vds - vdsat
  echo "xmdd: id_ma = $&id vds = $&vds vdsat = $&vdsat margin = $&margin gm_ms = $&gm gds_ms = $&gds"
  let id = abs(@m.xdut.xcore.xmdm.msky130_fd_pr__pfet_01v8[id])*1e3
  let vds = abs(@m.xdut.xcore.xmdm.msky130_fd_pr__pfet_01v8[vds])
  let vdsat = abs(@m.xdut.xcore.xmdm.msky130_fd_pr__pfet_01v8[vdsat])
  let gm = @m.xdut.xcore.xmdm.msky130_fd_pr__pfet_01v8[gm]*1e3
  let gds = @m.xdut.xcore.xmdm.msky130_fd_pr__pfet_01v8[gds]*1e3
  let margin = vds - vdsat
  echo "xmdm: id_ma = $&id vds = $&vds vdsat = $&vdsat margin = $&margin gm_ms = $&gm gds_ms = $&gds"
  let id = abs(@m.xdut.xcore.xmdn.msky130_fd_pr__nfet_01v8[id])*1e3
  let vds = abs(@m.xdut.xcore.xmdn.msky130_fd_pr__nfet_01v8[vds])
  let vdsat = abs(@m.xdut.xcore.xmdn.msky130_fd_pr__nfet_01v8[vdsat])
  let gm = @m.xdut.xcore.xmdn.msky130_fd_pr__nfet_01v8[gm]*1e3
  let gds = @m.xdut.xcore.xmdn.msky130_fd_pr__nfet_01v8[gds]*1e3
  let margin = vds - vdsat
  echo "xmdn: id_ma = $&id vds = $&vds vdsat = $&vdsat margin = $&margin gm_ms = $&gm gds_ms = $&gds"
  let id = abs(@m.xdut.xcore.xmdx.msky130_fd_pr__nfet_01v8[id])*1e3
  let vds = abs(@m.xdut.xcore.xmdx.msky130_fd_pr__nfet_01v8[vds])
  let vdsat = abs(@m.xdut.xcore.xmdx.msky130_fd_pr__nfet_01v8[vdsat])
  let gm = @m.xdut.xcore.xmdx.msky130_fd_pr__nfet_01v8[gm]*1e3
  let gds = @m.xdut.xcore.xmdx.msky130_fd_pr__nfet_01v8[gds]*1e3
  let margin = vds - vdsat
  echo "xmdx: id_ma = $&id vds = $&vds vdsat = $&vdsat margin = $&margin gm_ms = $&gm gds_ms = $&gds"
  let id = abs(@m.xdut.xcore.xmdc.msky130_fd_pr__nfet_01v8[id])*1e3
  let vds = abs(@m.xdut.xcore.xmdc.msky130_fd_pr__nfet_01v8[vds])
  let vdsat = abs(@m.xdut.xcore.xmdc.msky130_fd_pr__nfet_01v8[vdsat])
  let gm = @m.xdut.xcore.xmdc.msky130_fd_pr__nfet_01v8[gm]*1e3
  let gds = @m.xdut.xcore.xmdc.msky130_fd_pr__nfet_01v8[gds]*1e3
  let margin = vds - vdsat
  echo "xmdc: id_ma = $&id vds = $&vds vdsat = $&vdsat margin = $&margin gm_ms = $&gm gds_ms = $&gds"
  let id = abs(@m.xdut.xcore.xmf.msky130_fd_pr__pfet_01v8[id])*1e3
  let vds = abs(@m.xdut.xcore.xmf.msky130_fd_pr__pfet_01v8[vds])
  let vdsat = abs(@m.xdut.xcore.xmf.msky130_fd_pr__pfet_01v8[vdsat])
  let gm = @m.xdut.xcore.xmf.msky130_fd_pr__pfet_01v8[gm]*1e3
  let gds = @m.xdut.xcore.xmf.msky130_fd_pr__pfet_01v8[gds]*1e3
  let margin = vds - vdsat
  echo "xmf: id_ma = $&id vds = $&vds vdsat = $&vdsat margin = $&margin gm_ms = $&gm gds_ms = $&gds"
  let id = abs(@m.xdut.xcore.xmfs.msky130_fd_pr__pfet_01v8[id])*1e3
  let vds = abs(@m.xdut.xcore.xmfs.msky130_fd_pr__pfet_01v8[vds])
  let vdsat = abs(@m.xdut.xcore.xmfs.msky130_fd_pr__pfet_01v8[vdsat])
  let gm = @m.xdut.xcore.xmfs.msky130_fd_pr__pfet_01v8[gm]*1e3
  let gds = @m.xdut.xcore.xmfs.msky130_fd_pr__pfet_01v8[gds]*1e3
  let margin = vds - vdsat
  echo "xmfs: id_ma = $&id vds = $&vds vdsat = $&vdsat margin = $&margin gm_ms = $&gm gds_ms = $&gds"
  let id = abs(@m.xdut.xcore.xm1a.msky130_fd_pr__nfet_01v8[id])*1e3
  let vds = abs(@m.xdut.xcore.xm1a.msky130_fd_pr__nfet_01v8[vds])
  let vdsat = abs(@m.xdut.xcore.xm1a.msky130_fd_pr__nfet_01v8[vdsat])
  let gm = @m.xdut.xcore.xm1a.msky130_fd_pr__nfet_01v8[gm]*1e3
  let gds = @m.xdut.xcore.xm1a.msky130_fd_pr__nfet_01v8[gds]*1e3
  let margin = vds - vdsat
  echo "xm1a: id_ma = $&id vds = $&vds vdsat = $&vdsat margin = $&margin gm_ms = $&gm gds_ms = $&gds"
  let id = abs(@m.xdut.xcore.xm1b.msky130_fd_pr__nfet_01v8[id])*1e3
  let vds = abs(@m.xdut.xcore.xm1b.msky130_fd_pr__nfet_01v8[vds])
  let vdsat = abs(@m.xdut.xcore.xm1b.msky130_fd_pr__nfet_01v8[vdsat])
  let gm = @m.xdut.xcore.xm1b.msky130_fd_pr__nfet_01v8[gm]*1e3
  let gds = @m.xdut.xcore.xm1b.msky130_fd_pr__nfet_01v8[gds]*1e3
  let margin = vds - vdsat
  echo "xm1b: id_ma = $&id vds = $&vds vdsat = $&vdsat margin = $&margin gm_ms = $&gm gds_ms = $&gds"
end
.endc
.end
