* prelna_bias: the IREF reference diode and the fixed gate biases
.subckt prelna_bias IREF NB VDD VSS

* reference diode, 10 uA per um of width at L=0.5 for every mirror of NB
XMREF IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* source pin resistance to 1 Mohm gate filter keeps pad noise off NB
XRF IREF NB VSS sky130_fd_pr__res_high_po_0p35 L=50
XCF NB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1

* wire loads
CWIREF IREF VSS 20f
CWNB NB VSS 30f
.ends prelna_bias
