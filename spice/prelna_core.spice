* prelna_core: common-gate input stage and the Q-enhanced cascode active inductor
.subckt prelna_core IN LOAD VG VCAS VPAIR ITUNE NB VDD VSS

* common-gate input
* 1.3 mA and W=48 put 1/(gm+gmb) near 46 ohm with about 45 fF on IN
XMCG DCG VG IN VSS sky130_fd_pr__nfet_01v8 W=48 L=0.15 nf=8 ad=13.92 as=13.92 pd=100.64 ps=100.64
* sink: 24 units of the IREF density, L=0.5 for output resistance at IN
XMSINK IN NB VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 m=24 ad=1.45 as=1.45 pd=10.58 ps=10.58
* cascode keeps the load term ZL/(gm ro) under 3 ohm
XMCAS LOAD VCAS DCG VSS sky130_fd_pr__nfet_01v8 W=48 L=0.15 nf=8 ad=13.92 as=13.92 pd=100.64 ps=100.64

* bleed into DCG
* The bleed returns most of the CG and pair current below the cascode, so the
* follower's degeneration carries only about 0.5 mA and LOAD stays near 0.7 V.
XMBN PBD NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRBD VDD PBS sky130_fd_pr__res_generic_po w=0.36 l=8
XMBD PBD PBD PBS VDD sky130_fd_pr__pfet_01v8 W=4.25 L=0.15 nf=1 ad=1.23 as=1.23 pd=9.08 ps=9.08
* 20 times the diode, with the same degeneration scaled, for 1.2 mA
XRBL VDD PBL sky130_fd_pr__res_generic_po w=7.2 l=8
* bypass so the mirror's own noise stays off the bleed
XCPBD PBD VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XMBL DCG PBD PBL VDD sky130_fd_pr__pfet_01v8 W=85 L=0.15 nf=4 ad=24.65 as=24.65 pd=172.32 ps=172.32

* tuning current from the DAC
* ITUNE diode at about VDD - 1 V sits inside the DAC's compliance
XMPD ITUNE ITUNE VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* bypass, so the diode's and the DAC's noise do not reach X through the mirrors
XCITUNE ITUNE VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XMPM NR ITUNE VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* replica at 0.4 of the width of M3, so M3 runs at 2.5 times the DAC current
XMNR NR NR VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=0.15 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16
* pull-up supplies 1.4 times the DAC current, so RX carries the rest
XMPX X ITUNE VDD VDD sky130_fd_pr__pfet_01v8 W=14 L=0.15 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58

* gyrator transconductor LOAD to X
XRG3 NR G3 VSS sky130_fd_pr__res_high_po_0p35 l=20
* top plate on LOAD
XCC3 LOAD G3 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* moderate inversion, so gm follows the DAC current nearly in proportion
XM3 D3 G3 VSS VSS sky130_fd_pr__nfet_01v8 W=60 L=0.15 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48
XM3C X VCAS D3 VSS sky130_fd_pr__nfet_01v8 W=60 L=0.15 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48
* RX defines the DC level of X. With no added capacitor, the parasitics of X
* (about 100 fF) set L = CX/(Gm2 gm3).
XRX VDD X VSS sky130_fd_pr__res_high_po w=2 l=16
* trim capacitor of X, places code 15 near 2.44 GHz with the buffer on LOAD
XCX X VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

* gyrator follower X to LOAD
XCCF X GF sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XRGF VDD GF VSS sky130_fd_pr__res_high_po_0p35 l=20
* Isolated p-well with the body on the source: without body effect the follower
* fits under VDD with LOAD at 0.7 V.
XMF VDD GF SF SF sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
XDPW SF VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=120 perim=50
* own sink gives the follower its 1.0 mA floor at every code
XMSF SF NB VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
* degeneration sets the loss Gm2 near 2.5 mS
XRDEG SF LOAD sky130_fd_pr__res_generic_po w=2 l=14

* loss-cancelling pair
* M1A senses LOAD, M1B returns its current to LOAD: negative conductance -gm/2.
* The tail is a mirror of NB like the follower's sink, so the cancelled share m
* tracks the loss across codes.
XCC1 LOAD G1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRG1 VPAIR G1 VSS sky130_fd_pr__res_high_po_0p35 l=20
XM1A VDD G1 SA VSS sky130_fd_pr__nfet_01v8 W=60 L=0.15 nf=4 ad=17.4 as=17.4 pd=122.32 ps=122.32
XM1B LOAD VPAIR SB VSS sky130_fd_pr__nfet_01v8 W=60 L=0.15 nf=4 ad=17.4 as=17.4 pd=122.32 ps=122.32
XRSA SA TAIL sky130_fd_pr__res_generic_po w=2 l=1
XRSB SB TAIL sky130_fd_pr__res_generic_po w=2 l=1
XMT TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 m=24 ad=1.45 as=1.45 pd=10.58 ps=10.58

* wire loads
CWIN IN VSS 15f
CWLOAD LOAD VSS 25f
CWDCG DCG VSS 10f
CWX X VSS 15f
CWG3 G3 VSS 5f
CWG1 G1 VSS 5f
CWGF GF VSS 5f
CWSF SF VSS 10f
CWTAIL TAIL VSS 5f
CWNR NR VSS 5f
CWITUNE ITUNE VSS 10f
.ends prelna_core
