* prelna_core: common-gate input stage and the Q-enhanced cascode active inductor
.subckt prelna_core IN LOAD VG VCAS VPAIR ITUNE NB VDD VSS

* common-gate input
* Junction areas of the CG and the sink are those of shared diffusion between
* fingers, since their capacitance on IN is what sets S11.
* 1.1 mA in W=96 gives gm + gmb near 16 mS with the drain on the cascode
XMCG DCG VG IN VSS sky130_fd_pr__nfet_01v8 W=96 L=0.15 nf=16 ad=13.92 as=15.66 pd=99.48 ps=112.44
* sink: 20 fingers at the IREF density, L=0.5 for output resistance at IN
XMSINK IN NB VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=0.5 nf=20 ad=14.5 as=15.95 pd=102.9 ps=113.19
* W=32 at about 0.4 mA: gm large against DCG, drain capacitance small on LOAD
XMCAS LOAD VCAS DCG VSS sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32

* bleed into DCG
* The bleed returns most of the CG current below the cascode, so the follower's
* degeneration carries only about 0.5 mA and LOAD stays near 0.79 V.
XMBN PBD NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* about 0.22 V of degeneration, kept low so the diode still fits at 1.62 V and -40 C
XRBD VDD PBS sky130_fd_pr__res_generic_po w=0.36 l=30
XMBD PBD PBD PBS VDD sky130_fd_pr__pfet_01v8 W=4.25 L=0.15 nf=1 ad=1.2325 as=1.2325 pd=9.08 ps=9.08
* 13 times the diode, with the same degeneration scaled, for about 0.7 mA
XRBL VDD PBL sky130_fd_pr__res_generic_po w=4.74 l=30
* bypass so the mirror's own noise stays off the bleed
XCPBD PBD VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XMBL DCG PBD PBL VDD sky130_fd_pr__pfet_01v8 W=56 L=0.15 nf=4 ad=16.24 as=16.24 pd=114.32 ps=114.32

* tuning current from the DAC
* ITUNE diode at about VDD - 1 V sits inside the DAC's compliance
XMPD ITUNE ITUNE VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* bypass, so the diode's and the DAC's noise do not reach X through the mirrors
XCITUNE ITUNE VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XMPM NR ITUNE VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* replica at 1/4 of the width of M3, so M3 runs at 4 times the DAC current
XMNR NR NR VSS VSS sky130_fd_pr__nfet_01v8 W=15 L=0.15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* pull-up supplies 3.5 times the DAC current, so RX carries only 0.5 and X holds near 1.2 V
XMPX X ITUNE VDD VDD sky130_fd_pr__pfet_01v8 W=35 L=0.15 nf=2 ad=10.15 as=10.15 pd=71.16 ps=71.16

* gyrator transconductor LOAD to X
XRG3 NR G3 VSS sky130_fd_pr__res_high_po_0p35 l=20
* top plate on LOAD
* Kept at about 100 fF: the series gate capacitance it passes to LOAD costs
* gain and Q more than the lost share of gm3 costs in noise.
XCC3 LOAD G3 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* 4 times the DAC current, since the noise of M3 at LOAD falls as 1/gm3
XM3 D3 G3 VSS VSS sky130_fd_pr__nfet_01v8 W=60 L=0.15 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48
XM3C X VCAS D3 VSS sky130_fd_pr__nfet_01v8 W=60 L=0.15 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48
* RX defines the DC level of X
XRX VDD X VSS sky130_fd_pr__res_high_po w=2 l=16
* trim capacitor of X, places 2.44 GHz near code 15 with the buffer on LOAD
* X is mostly the follower's gate and the M3C drain, so this cap stays small.
XCX X VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* gyrator follower X to LOAD
XCCF X GF sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* about 9 kohm: with CCF it settles the gate in 7 ns after a code change
XRGF VDD GF VSS sky130_fd_pr__res_high_po_0p35 l=8
* Isolated p-well with the body on the source: without body effect the follower
* fits under VDD with LOAD at 0.79 V.
* W=160 keeps it near weak inversion, so SF sits high and gmF is far above Gm2.
XMF VDD GF SF SF sky130_fd_pr__nfet_01v8 W=160 L=0.15 nf=16 ad=46.4 as=46.4 pd=329.28 ps=329.28
* p-well to deep n-well junction of the follower, 240 um2, stood in by its
* 88 fF. The kit's pw2dn model stalls ngspice once forward-biased during the
* supply ramp at fast_cold, and its pw2nd diode slows every transient 14
* times; the junction stays reverse-biased in operation.
CDPW SF VDD 88f
* own sink, a mirror of NB: 0.63 mA of the follower's 1.13 mA at every code,
* so its floor does not hang on the load node's balance
XMSF SF NB VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 m=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
* degeneration sets the loss Gm2 near 1.6 mS, so little cancellation is needed
XRDEG SF LOAD sky130_fd_pr__res_generic_po w=2 l=23

* loss-cancelling pair
* M1A senses LOAD, M1B returns its current to LOAD: negative conductance -gm/2.
* The tail is a mirror of NB like the follower's sink, so the cancelled share m
* tracks the loss across codes. It lifts Q_L from about 1.4 to 2.6 at tt
* (m = 1.85 in the tank bench); XM1A, XM1B and the tail cost 0.82 of F - 1
* (design notes, Noise).
XCC1 LOAD G1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRG1 VPAIR G1 VSS sky130_fd_pr__res_high_po_0p35 l=20
XM1A VDD G1 SA VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XM1B LOAD VPAIR SB VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XRSA SA TAIL sky130_fd_pr__res_generic_po w=2 l=1
XRSB SB TAIL sky130_fd_pr__res_generic_po w=2 l=1
* 0.3 mA, sized for the Q target rather than for full cancellation
XMT TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 m=6 ad=1.45 as=1.45 pd=10.58 ps=10.58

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
