* prelna_core: common-gate input stage and the Q-enhanced cascode active inductor
.subckt prelna_core IN LOAD VG VCAS VPAIR VB3 VSW NB PF VGF B4 B3 B2 B1 B0 BB4 BB3 BB2 BB1 BB0 VDD VSS

* common-gate input
* 80 times the W/L of the reference's XMR1, about 1.6 mA at tt
XMCG DCG VG IN VSS sky130_fd_pr__nfet_01v8 W=120 L=0.15 nf=12 ad=17.4 as=20.3 pd=63.48 ps=74.06
* Poly sink, about 250 ohm: IN sits on the CG replica's level, so the current
* is a fixed multiple of the replica's. No drain junction on IN, and its
* conductance lifts the input's real part at slow_hot, where gm_t is lowest.
XRSINK IN VSS sky130_fd_pr__res_generic_po w=4 l=20
* cascode keeps LOAD's resistance out of the input match
XMCAS LOAD VCAS DCG VSS sky130_fd_pr__nfet_01v8 W=64 L=0.15 nf=8 ad=9.28 as=11.6 pd=34.32 ps=42.9

* bleed
* About 2 kohm from VDD returns about 0.5 mA of the CG current below the
* cascode with a full 1 V across it, so its noise is that of the resistor
* alone and no device capacitance lands on DCG.
XRBL VDD DCG sky130_fd_pr__res_generic_po w=1 l=40

* gyrator transconductor LOAD to X
* 43 slices of one unit share the gate, so each carries the same current in
* either switch state. Offset 12 units, then 1 to 16.
* about 1.8 pF, so G3 sees about 0.9 of LOAD over the slices' gates
XCC3 LOAD G3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRG3 VB3 G3 VSS sky130_fd_pr__res_high_po_0p35 l=40
* Sources on VSS, since a degeneration's noise reaches X. 2 um a unit at
* about 0.1 mA keeps gm/I near 6 for the X node's linear range and puts
* less gate capacitance on LOAD.
XM3O DO G3 VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=0.15 nf=12 ad=3.48 as=4.06 pd=15.48 ps=18.06
XM30 D0 G3 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
* Two single fingers: the kit's model bin for W=6 nf=2 carries a tenth of
* the current and fails its parameter check at ff, -40 C.
XM31A D1 G3 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XM31B D1 G3 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XM32 D2 G3 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=4 ad=1.16 as=1.74 pd=5.16 ps=7.74
XM33 D3 G3 VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=8 ad=2.32 as=2.9 pd=10.32 ps=12.9
XM34 D4 G3 VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=16 ad=4.64 as=5.22 pd=20.64 ps=23.22

* steering switches
* Every switch's on gate sits at VSW, so each slice's drain stays at one
* level whether its current goes to X or to VDD. The dumped current goes
* straight to VDD, so no mirror's noise reaches X.
XMSO X VSW DO VSS sky130_fd_pr__nfet_01v8 W=24 L=0.15 nf=12 ad=3.48 as=4.06 pd=15.48 ps=18.06
XMX0 X B0 D0 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XMD0 VDD BB0 D0 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XMX1 X B1 D1 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
XMD1 VDD BB1 D1 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
XMX2 X B2 D2 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=4 ad=1.16 as=1.74 pd=5.16 ps=7.74
XMD2 VDD BB2 D2 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=4 ad=1.16 as=1.74 pd=5.16 ps=7.74
XMX3 X B3 D3 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=8 ad=2.32 as=2.9 pd=10.32 ps=12.9
XMD3 VDD BB3 D3 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=8 ad=2.32 as=2.9 pd=10.32 ps=12.9
XMX4 X B4 D4 VSS sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=16 ad=4.64 as=5.22 pd=20.64 ps=23.22
XMD4 VDD BB4 D4 VSS sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=16 ad=4.64 as=5.22 pd=20.64 ps=23.22

* X pull-up
* A diode for DC through XRXF and a current source at RF. XMXS mirrors IREF
* 1:1 through XRXF, which shifts the gate down and lifts X over one Vsg
* under VDD. It carries only the slices steered to X, so X falls by 0.27
* to 0.6 V from code 0 to code 31.
XRPX VDD PXS sky130_fd_pr__res_generic_po w=15 l=14.8
* L=0.3 cuts its output conductance, the largest loss at X, about threefold
XMPX X PXG PXS VDD sky130_fd_pr__pfet_01v8 W=300 L=0.3 nf=20 ad=43.5 as=47.85 pd=155.8 ps=171.4
XRXF X PXG VSS sky130_fd_pr__res_high_po_0p35 l=57
XCXF PXG VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* From IREF rather than the constant-gm reference, whose current rises at ff
* and with temperature: a larger shift there takes XMPX to the edge of
* saturation, and its output conductance becomes the largest loss at X.
XMXS PXG NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58

* gyrator follower X to LOAD
XCCF X GF sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* about 40 kohm, light on X
XRGF VGF GF VSS sky130_fd_pr__res_high_po_0p35 l=37
* PMOS follower in its own n-well with the body on the source. Its gate bias
* puts its source about 0.3 V under VDD. It is wide, so that its own noise
* and its source's reach LOAD divided by gm_F times the degeneration.
XMF VSS GF SF SF sky130_fd_pr__pfet_01v8 W=160 L=0.15 nf=16 ad=23.2 as=26.1 pd=84.64 ps=95.22
* source current, 160 times the bias's XMFD, a mirror of IREF; wide for a
* low Vdsat, since SF is only 0.3 V under VDD
XRFS VDD FSS sky130_fd_pr__res_generic_po w=32 l=9
XMFS SF PF FSS VDD sky130_fd_pr__pfet_01v8 W=320 L=0.15 nf=32 ad=46.4 as=49.3 pd=169.3 ps=179.9
* Degeneration, two high-value poly pieces in parallel, about 290 ohm with
* their heads, sets Gm2 near 1.8 mS and with it the tank's centre. This poly
* spreads 1.39 over the corners where generic poly spreads 1.51, which keeps
* the trimmed codes inside 1 to 30. Its heads are about 255 ohm each, so no
* single piece of the kit's 0.5 um minimum length is low enough.
XRDEGA SF LOAD VSS sky130_fd_pr__res_high_po_1p41 l=1.4
XRDEGB SF LOAD VSS sky130_fd_pr__res_high_po_1p41 l=1.4

* load feed
* About 850 ohm from VDD carries most of the cascode's current into LOAD, so
* XRDEG carries little DC. Its conductance is the largest loss on LOAD, and
* it rises by a seventh at low resistors.
XRLF VDD LOAD sky130_fd_pr__res_generic_po w=1 l=17

* loss-cancelling pair
* M1A senses LOAD, M1B returns its current to LOAD: negative conductance.
* A poly tail makes a quarter of the noise of a MOS tail at the same drop.
* VPAIR comes from a replica on 20 times the tail, so the pair's current
* follows the constant-gm reference, and with it the loss on LOAD, which
* rises with temperature and at low resistors. About 0.4 mA: the gyrator's
* own loss is low, and the pair's noise grows with the loss it cancels.
* The tail's drop of about 0.45 V leaves the replica's feed saturated at 1.62 V.
XCC1 LOAD G1 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XRG1 VPAIR G1 VSS sky130_fd_pr__res_high_po_0p35 l=20
XM1A VDD G1 SA VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=2 ad=2.9 as=5.8 pd=10.58 ps=21.16
XM1B LOAD VPAIR SB VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=2 ad=2.9 as=5.8 pd=10.58 ps=21.16
XRSA SA TAIL sky130_fd_pr__res_generic_po w=2 l=1
XRSB SB TAIL sky130_fd_pr__res_generic_po w=2 l=1
XRT TAIL VSS sky130_fd_pr__res_generic_po w=2 l=44
.ends prelna_core
