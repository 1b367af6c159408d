* prelna_bias: IREF mirror, constant-gm reference and the fixed gate biases of the core
.subckt prelna_bias IREF NB NG VGB VCAS VPAIR VB3 VSW PF VGF VDD VSS

* IREF diode, 10 uA per um of width at L=0.5, for the buffer and detector
XMREF IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
* the 1 Mohm-class filter keeps pin noise off NB
XRF IREF NB VSS sky130_fd_pr__res_high_po_0p35 l=50
XCF NB VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* constant-gm reference
* XMR1 has the CG device's W/L over 80 at 1/100 of its current, so the CG's gm
* is a fixed multiple of 1/XRR and does not follow the mobility over
* temperature. L=0.5 keeps DIBL from moving the ratio of 4 with XMR2's drain
* voltage and VDD.
XMR1 NA NA VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=5.58 ps=5.58
XMR2 PG NA SR VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=2 ad=2.9 as=5.8 pd=10.58 ps=21.16
XRR SR VSS VSS sky130_fd_pr__res_high_po_0p35 l=3
XMPA NA PG VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16
XMPB PG PG VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16

* start-up
* XMS1 trickles a fraction of a uA into SU; XMS3 then pulls PG down into NA
* until the reference runs and XMS2 grounds SU. XMS3 is long, so it cannot
* hold PG and NA together in a second, stalled state at ss and -40 C.
XMS1 SU VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
XMS2 SU NA VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=5.58 ps=11.16
XMS3 PG SU NA VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1

* mirror bias NG at 10 uA per um of width at L=0.5
XMPG NGD PG VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=2 ad=2.32 as=4.64 pd=8.58 ps=17.16
XMNG NGD NGD VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=5.58 ps=5.58
XRNG NGD NG VSS sky130_fd_pr__res_high_po_0p35 l=20
XCNG NG VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* CG gate and cascode stack
* A replica of the CG device at 1/100 of its current sits on XRINR, so IN lands near 0.4 V and
* the CG's Vds follows its own threshold.
XMPC VCAS PG VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16
* XRCAS puts DCG near 0.6 V, about 0.2 V over IN, which leaves the cascode
* about 0.24 V over saturation at slow_hot; XMPC is a little inside triode
XRCAS VCAS VGB VSS sky130_fd_pr__res_high_po_0p35 l=13
XMCGR VGB VGB INR VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=2.08 ps=2.08
XRINR INR VSS sky130_fd_pr__res_generic_po w=0.5 l=246

* transconductor gate, one slice replica
* about 0.1 mA a unit: the X node's signal current reaches the steered
* slices' own DC current near -30 dBm at slow_cold, so this current sets P1dB
XMP3 B3D PG VDD VDD sky130_fd_pr__pfet_01v8 W=62.5 L=0.5 nf=4 ad=7.25 as=10.88 pd=26.16 ps=39.24
XM3R B3D B3D VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XRB3 B3D VB3 VSS sky130_fd_pr__res_high_po_0p35 l=10
XCB3 VB3 VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* steering rail
* A switch replica at the switches' own current density stands on about
* 0.45 V, a slice's Vdsat, 100 mV and G3's swing at slow_hot, so the slices
* stay saturated on the switch rail.
XMPW VSW PG VDD VDD sky130_fd_pr__pfet_01v8 W=38.4 L=0.5 nf=2 ad=5.568 as=11.136 pd=19.78 ps=39.56
XMSWR VSW VSW SWR VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XRSWR SWR VSS VSS sky130_fd_pr__res_high_po_0p35 l=6
* about 3 pF, so the switch gates' charge on a code change moves VSW by
* a few millivolts only
XCVSW VSW VSS sky130_fd_pr__cap_mim_m3_1 w=38 l=38

* follower source bias, 1/160 of the core's XMFS and its resistor
* A mirror of IREF rather than of the constant-gm reference, whose current
* falls about 20% with the poly at slow_cold. The follower's floor must hold
* there, and its gm is only a third of the path that sets Gm2.
* about 20 uA, so XMFS carries about 3 mA
XMFN PFD NB VSS VSS sky130_fd_pr__nfet_01v8 W=2.05 L=0.5 nf=1 ad=1.189 as=1.189 pd=4.68 ps=4.68
XMFD PFD PFD FDS VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XRFD VDD FDS sky130_fd_pr__res_generic_po w=0.5 l=22
XRPF PFD PF VSS sky130_fd_pr__res_high_po_0p35 l=20
XCPF PF VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* follower gate level
* A 1/40 replica of the follower hangs from a fixed drop under VDD, so the
* follower's source sits there at every corner and supply. That holds the
* source current's Vsd, which sets how well it mirrors. XRVR puts SF 0.34 V
* (slow_cold) to 0.56 V (fast_cold) under VDD, which keeps the wide XMFS
* saturated under SF's swing at slow_cold's P1dB and LOAD's DC through
* XRDEG small.
XRVR VDD VRS VSS sky130_fd_pr__res_high_po_0p35 l=38
XMFR VGF VGF VRS VRS sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XMVN VGF NG VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=3.58 ps=3.58
XCVGF VGF VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* pair gate bias
* A 1/10 replica of one pair device over 20 times the core's tail resistor.
* XMPP must stay saturated, VPAIR under about 1.43 V at 1.62 V: a feed in
* triode puts VPAIR on VDD, and the pair's current then follows the supply
* instead of the loss that it cancels.
XMPP VPAIR PG VDD VDD sky130_fd_pr__pfet_01v8 W=9 L=0.5 nf=2 ad=1.305 as=2.61 pd=5.08 ps=10.16
XMPR VPAIR VPAIR TR VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XRTR TR VSS sky130_fd_pr__res_generic_po w=0.5 l=220

* bypass
XCVCAS VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCVPAIR VPAIR VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* wire loads
CWIREF IREF VSS 20f
CWNB NB VSS 30f
CWNG NG VSS 30f
CWVGB VGB VSS 10f
CWVCAS VCAS VSS 20f
CWVPAIR VPAIR VSS 20f
CWVB3 VB3 VSS 20f
CWVSW VSW VSS 30f
CWPG PG VSS 20f
CWPF PF VSS 20f
CWVGF VGF VSS 10f
CWNA NA VSS 5f
.ends prelna_bias
