* prelna_det: RFOUT gain chain, peak detector and DET_OUT follower
.subckt prelna_det RFOUT DET_OUT TEST_EN NB VDD VSS

* power switch
* The chain runs from its own rail VDDD, which the header joins to VDD only
* while TEST_EN is high, so in normal mode the detector draws almost nothing.
* Every node of the chain is pulled to VSS when off, so at power-up the
* diodes of PL and NL charge their gates from below at large overdrive.
* TEST_EN inverter, small since the header's gate of about 0.3 pF may take a
* nanosecond of a 20 ns code step
XMENN ENB TEST_EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMENP ENB TEST_EN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about 20 ohm on, 25 mV at the chain's 1.2 mA
XMHEAD VDDD ENB VDD VDD sky130_fd_pr__pfet_01v8 W=160 L=0.15 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9
* holds VDDD at VSS while off, so every power-up starts from the same state
XMOFF VDDD ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* about 5 pF, so the stages' RF currents leave VDDD quiet behind the header
XCDDD VDDD VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50

* local reference
* XMNR is the chain's only gate on NB and stays on in normal mode (about
* 10 uA), so power-up leaves NB alone. NB sits behind a filter of about 40 ns
* and is shared with the buffer and the core.
XMNR PR NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPRD PR PR VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 6x, about 50 uA into NL through the switch XMQS, its drain 0.5 V under PR's
XMQ QX PR VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* a few mV at 50 uA, off in normal mode
XMQS NL ENB QX VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* NB's density, 10 uA/um at L=0.5
XMNL NL NL VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* holds NL at VSS while off
XMNLOFF NL ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* load bias for stages 1 and 2
* about 240 uA, so each W=8 load at 1x carries about 220 uA at its lower Vsd.
* At a quarter of that the diode's gm left PL a 3 ns time constant, and the
* first code step after power-up read 4 mV low.
XMLR PL NL VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=0.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
* L=0.15, since at L=0.5 the 1.3 V Vsg leaves XMLR in triode at ss, -40 C
XMLD PL PL VDDD VDDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
* 0.8 pF keeps stage 2's swing off stage 1's load gate. It returns to VDD,
* not VDDD, because on VDDD the rail's rise at power-up would lift PL with it.
XCPL PL VDD sky130_fd_pr__cap_mim_m3_1 W=20 L=20

* stage 1, pfet load, shunt-fed gate bias
* 100 fF against about 22 fF at G1 keeps 83% of RFOUT
XC1 RFOUT G1 sky130_fd_pr__cap_mim_m3_1 W=7 L=7
* 31 kohm sets the gate to the drain's DC without loading G1 at 2.44 GHz
XRF1 D1 G1 VSS sky130_fd_pr__res_high_po_0p35 L=30
* 22 uA/um, gm about 2.5 mS
XM1 D1 G1 VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
* as the PL diode, about 220 uA. Less current costs more than its share of
* gain, since the chain works above its poles and gains as gm/(w C).
XMP1 D1 PL VDDD VDDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* stage 2, as stage 1
* 100 fF keeps 93% of D1 at G2. A larger one slows XRF2's loop, so D2
* rings after amplitude steps.
XC2 D1 G2 sky130_fd_pr__cap_mim_m3_1 W=7 L=7
* 9 kohm rather than more, because this loop must restore D2's DC within
* 2 ns of an amplitude step and stage 3 amplifies any error at D2
XRF2 D2 G2 VSS sky130_fd_pr__res_high_po_0p35 L=8
* as XM1
XM2 D2 G2 VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
* as XMP1
XMP2 D2 PL VDDD VDDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* stage 3, resistor load
* DC-coupled from D2, so it mirrors XM2 at 1.6x plus DIBL, about 390 uA
XM3 PK D2 VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.8
* about 2 kohm at twice the first cut's current: PK's pole moves up, and PK
* stays near VDD - 0.8 V
XRL3 VDDD PK VSS sky130_fd_pr__res_high_po_0p35 L=1.1

* peak detector
* 2.5 uA/um. A wider device rectifies more per volt but its gate loads PK,
* which costs more gain than it returns.
XMX VDDD PK HOLD VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
* about 140 fF plus the output follower's gate, discharged by 20 uA: 115 mV/ns
* of slew and a final time constant near 0.35 ns
XCH HOLD VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
* about 20 uA discharge, low enough to keep XMX near weak inversion
XMD HOLD NL VSS VSS sky130_fd_pr__nfet_01v8 W=2.4 L=0.5 nf=1 ad=0.7 as=0.7 pd=5.38 ps=5.38

* output follower
* 5/8 of the PL diode, about 100 uA into DET_OUT at its lower drain voltage. A mirror of its own from NB
* lagged PL by 10 ns at power-up, because VDDD's rise lifted its gate through
* the source's Cgs and only 10 uA pulled it back.
XMPS DET_OUT PL VDDD VDDD sky130_fd_pr__pfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* wide for gm/I near weak inversion, 1.4 mS and 0.7 ns into the 1 pF pad load
* its own n-well sits on DET_OUT to remove the body effect
XMF VSS HOLD DET_OUT DET_OUT sky130_fd_pr__pfet_01v8 W=80 L=0.15 nf=8 ad=11.6 as=14.5 pd=82.3 ps=103

* wire loads
CWRFOUT RFOUT VSS 5f
CWG1 G1 VSS 5f
CWD1 D1 VSS 5f
CWG2 G2 VSS 5f
CWD2 D2 VSS 5f
CWPK PK VSS 5f
CWHOLD HOLD VSS 10f
CWPL PL VSS 10f
CWNB NB VSS 10f
CWPR PR VSS 5f
CWNL NL VSS 5f
CWDET DET_OUT VSS 20f
CWTEST_EN TEST_EN VSS 5f
CWENB ENB VSS 10f
CWVDDD VDDD VSS 20f
.ends prelna_det
