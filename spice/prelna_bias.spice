* prelna_bias: IREF reference and the fixed gate biases of the core
.subckt prelna_bias IREF NB VGB VCAS VPAIR VDD VSS

* reference diode, 10 uA per um of width at L=0.5 for every mirror of NB
XMREF IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the 1 Mohm-class filter keeps pin noise off NB
XRF IREF NB VSS sky130_fd_pr__res_high_po_0p35 l=50
XCF NB VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* 20 uA PMOS feeds
XMPN PD NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD PD PD VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1 VCAS PD VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 VPAIR PD VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CG gate and cascode stack
* A replica of the CG device at its current density sits on 15 kohm, so the
* CG source (IN) lands near 0.24 V and follows the device's threshold.
XRCAS VCAS VGB VSS sky130_fd_pr__res_high_po_0p35 l=26
XMCGR VGB VGB INR VSS sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 nf=1 ad=0.22 as=0.22 pd=2.08 ps=2.08
XRINR INR VSS VSS sky130_fd_pr__res_high_po_0p35 l=14

* pair gate bias
* replica of one pair device at its density, its tail drop stood in by 7.5 kohm
XMPR VPAIR VPAIR TR VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRTR TR VSS VSS sky130_fd_pr__res_high_po_0p35 l=14

* bypass
XCVCAS VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCVPAIR VPAIR VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* wire loads
CWIREF IREF VSS 20f
CWNB NB VSS 30f
CWVGB VGB VSS 10f
CWVCAS VCAS VSS 20f
CWVPAIR VPAIR VSS 20f
CWPD PD VSS 5f
.ends prelna_bias
