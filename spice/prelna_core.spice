* prelna_core: common-gate input stage and the Q-enhanced cascode active inductor
.subckt prelna_core IN LOAD VG VCAS VPAIR VB3 VSW NS NG PF VGF B4 B3 B2 B1 B0 BB4 BB3 BB2 BB1 BB0 VDD VSS

* common-gate input
* 80 times the W/L of the reference's XMR1 at 87 to 93 times its current,
* so gm + gmb holds near 22 mS
XMCG DCG VG IN VSS sky130_fd_pr__nfet_01v8 W=120 L=0.15 nf=12 ad=17.4 as=20.3 pd=63.48 ps=74.06
* short sink over about 120 ohm of poly, which carries most of its headroom
* and most of its noise
XMSINK IN NS SSINK VSS sky130_fd_pr__nfet_01v8 W=75 L=0.15 nf=8 ad=10.88 as=13.59 pd=39.82 ps=49.77
XRSINK SSINK VSS sky130_fd_pr__res_generic_po w=4 l=9.7
* cascode keeps LOAD's resistance out of the input match
* wide for a low Vgs, since VCAS must stay under 1.62 V less the feed's drop
XMCAS LOAD VCAS DCG VSS sky130_fd_pr__nfet_01v8 W=64 L=0.15 nf=8 ad=9.28 as=11.6 pd=34.32 ps=42.9

* bleed into DCG
* Returns about 0.8 mA of the CG current below the cascode, so the
* follower's degeneration carries little DC and LOAD keeps its room at 1.62 V.
* The cascode keeps at least 0.46 mA (0.49 mA at fast_cold), which is 1.45
* times the CG's signal peak at -27 dBm.
* About 0.4 V on its resistors holds its noise near that of 300 ohm.
XMBN PBD NG VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.5 nf=1 ad=1.305 as=1.305 pd=5.08 ps=5.08
XRBD VDD PBS sky130_fd_pr__res_generic_po w=0.36 l=50
XMBD PBD PBD PBS VDD sky130_fd_pr__pfet_01v8 W=4.25 L=0.15 nf=1 ad=1.232 as=1.232 pd=4.83 ps=4.83
* bypass so the mirror's own noise stays off the bleed
XCPBD PBD VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* 25 times the diode, with its degeneration scaled
XRBL VDD PBL sky130_fd_pr__res_generic_po w=4 l=22.2
XMBL DCG PBD PBL VDD sky130_fd_pr__pfet_01v8 W=106 L=0.15 nf=8 ad=15.37 as=19.21 pd=55.32 ps=69.15

* gyrator transconductor LOAD to X
* 43 slices of one unit share the gate, the source and XR3, so each carries the
* same current and gm in either switch state. Offset 12 units, then 1 to 16.
* about 1.8 pF, so G3 sees about 0.9 of LOAD over the slices' gates
XCC3 LOAD G3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRG3 VB3 G3 VSS sky130_fd_pr__res_high_po_0p35 l=40
XM3O DO G3 S3 VSS sky130_fd_pr__nfet_01v8 W=36 L=0.15 nf=12 ad=5.22 as=6.09 pd=21.48 ps=25.06
XM30 D0 G3 S3 VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=3.58 ps=3.58
XM31 D1 G3 S3 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=2 ad=0.87 as=1.74 pd=3.58 ps=7.16
XM32 D2 G3 S3 VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=4 ad=1.74 as=2.61 pd=7.16 ps=10.74
XM33 D3 G3 S3 VSS sky130_fd_pr__nfet_01v8 W=24 L=0.15 nf=8 ad=3.48 as=4.35 pd=14.32 ps=17.9
XM34 D4 G3 S3 VSS sky130_fd_pr__nfet_01v8 W=48 L=0.15 nf=16 ad=6.96 as=7.83 pd=28.64 ps=32.22
* common degeneration, about 16 ohm, for the load node's swing
XR3 S3 VSS sky130_fd_pr__res_generic_po w=16.5 l=7.4

* steering switches
* Every switch's on gate sits at VSW, so each slice's drain stays at one level
* whether its current goes to X or to the dump DM.
XMSO X VSW DO VSS sky130_fd_pr__nfet_01v8 W=24 L=0.15 nf=12 ad=3.48 as=4.06 pd=15.48 ps=18.06
XMX0 X B0 D0 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XMD0 DM BB0 D0 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XMX1 X B1 D1 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
XMD1 DM BB1 D1 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
XMX2 X B2 D2 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=4 ad=1.16 as=1.74 pd=5.16 ps=7.74
XMD2 DM BB2 D2 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=4 ad=1.16 as=1.74 pd=5.16 ps=7.74
XMX3 X B3 D3 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=8 ad=2.32 as=2.9 pd=10.32 ps=12.9
XMD3 DM BB3 D3 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=8 ad=2.32 as=2.9 pd=10.32 ps=12.9
XMX4 X B4 D4 VSS sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=16 ad=4.64 as=5.22 pd=20.64 ps=23.22
XMD4 DM BB4 D4 VSS sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=16 ad=4.64 as=5.22 pd=20.64 ps=23.22

* dump current returned at X
* The dumped current is mirrored twice and sunk from X again, so X always
* carries the slices' whole current and its DC level does not move with the
* code. Each mirror gate has an RC of about 1 ns, which passes a code change
* and keeps the dumped slices' signal and the mirrors' own noise off X.
XRDD VDD DMS sky130_fd_pr__res_generic_po w=8 l=7.4
XMDD DM DM DMS VDD sky130_fd_pr__pfet_01v8 W=128 L=0.15 nf=16 ad=18.56 as=20.88 pd=68.64 ps=77.22
XRDF DM DMG VSS sky130_fd_pr__res_high_po_0p35 l=2
XCDF DMG VDD sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XRDM VDD DMMS sky130_fd_pr__res_generic_po w=1 l=7.4
XMDM NDD DMG DMMS VDD sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=2 ad=2.32 as=4.64 pd=8.58 ps=17.16
XMDN NDD NDD NDS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
XRDN NDS VSS sky130_fd_pr__res_generic_po w=1 l=14.8
XRNF NDD NDG VSS sky130_fd_pr__res_high_po_0p35 l=2
XCNF NDG VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* about 0.2 V of degeneration at code 0 holds its channel noise on X down
XMDX DXD NDG DXS VSS sky130_fd_pr__nfet_01v8 W=91 L=0.15 nf=8 ad=13.19 as=16.49 pd=47.82 ps=59.77
* cascode on the switch rail keeps the sink's output conductance off X
XMDC X VSW DXD VSS sky130_fd_pr__nfet_01v8 W=60 L=0.15 nf=8 ad=8.7 as=10.88 pd=32.32 ps=40.4
XRDX DXS VSS sky130_fd_pr__res_generic_po w=10.1 l=14.8

* X pull-up
* A diode for DC through XRXF and a current source at RF. XMXS pulls about
* 15 uA through XRXF, which shifts the gate down and lifts X by about 0.6 V
* over one Vsg under VDD. Its current, all 43 slices', does not move with
* the code.
XRPX VDD PXS sky130_fd_pr__res_generic_po w=15 l=14.8
* L=0.3 cuts its output conductance, the largest loss at X, about threefold
XMPX X PXG PXS VDD sky130_fd_pr__pfet_01v8 W=300 L=0.3 nf=20 ad=43.5 as=47.85 pd=155.8 ps=171.4
XRXF X PXG VSS sky130_fd_pr__res_high_po_0p35 l=57
XCXF PXG VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XMXS PXG NG VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58

* gyrator follower X to LOAD
XCCF X GF sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* about 40 kohm, light on X, since X's level does not move with the code
XRGF VGF GF VSS sky130_fd_pr__res_high_po_0p35 l=37
* PMOS follower in its own n-well with the body on the source. Its gate bias
* puts its source about 0.5 V under VDD, so LOAD is high enough for the
* cascode's swing at 1.62 V, where an NMOS follower from VDD left LOAD near
* 0.6 V.
XMF VSS GF SF SF sky130_fd_pr__pfet_01v8 W=160 L=0.15 nf=16 ad=23.2 as=26.1 pd=84.64 ps=95.22
* source current, 80 times the bias's XMFD, a mirror of IREF, so the
* follower's floor holds at every code and corner
XRFS VDD FSS sky130_fd_pr__res_generic_po w=16 l=9
XMFS SF PF FSS VDD sky130_fd_pr__pfet_01v8 W=160 L=0.15 nf=16 ad=23.2 as=26.1 pd=84.64 ps=95.22
* degeneration sets the loss Gm2, and with it the tank's centre on the
* drawn core
XRDEG SF LOAD sky130_fd_pr__res_generic_po w=2 l=5.1

* loss-cancelling pair
* M1A senses LOAD, M1B returns its current to LOAD: negative conductance.
* A poly tail makes a quarter of the noise of a MOS tail at the same drop.
* VPAIR comes from a replica on 20 times the tail, so the pair's current
* follows the constant-gm reference and m tracks the loss.
XCC1 LOAD G1 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XRG1 VPAIR G1 VSS sky130_fd_pr__res_high_po_0p35 l=20
XM1A VDD G1 SA VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=2 ad=2.9 as=5.8 pd=10.58 ps=21.16
XM1B LOAD VPAIR SB VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=2 ad=2.9 as=5.8 pd=10.58 ps=21.16
XRSA SA TAIL sky130_fd_pr__res_generic_po w=2 l=1
XRSB SB TAIL sky130_fd_pr__res_generic_po w=2 l=1
XRT TAIL VSS sky130_fd_pr__res_generic_po w=2 l=11
.ends prelna_core
