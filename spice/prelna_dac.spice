* prelna_dac: tuning current sink of (14 + code) NB mirror units from ITUNE

* one unit, steered between ITUNE and a dump to VDD
.subckt prelna_dac_unit ITUNE BIT BITB NB VCAS VDD VSS
* NB mirror at the bias convention, about 9 uA with its drain near 0.25 V
XMM A NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cascode holds A still while S moves, so switching barely kicks NB
* L=0.3 for gain, W=3 to keep its overdrive and the stack's compliance low
XMC S VCAS A VSS sky130_fd_pr__nfet_01v8 W=3 L=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* switch small to keep ITUNE capacitance low
XMS ITUNE BIT S VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Long dump, so that S parks near 0.9 V rather than at VDD - Vt. The smaller
* step on S when a bit flips keeps the charge into VCAS and NB down.
XMD VDD BITB S VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire loads
CWA A VSS 5f
CWS S VSS 5f
.ends prelna_dac_unit

.subckt prelna_dac CODE4 CODE3 CODE2 CODE1 CODE0 ITUNE NB VDD VSS

* cascode bias
XMBN PB NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBP PB PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 40 uA PMOS feed, four times the unit, to make VCAS a lower impedance
XMCP VCAS PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* long diode puts A 50 to 140 mV above the mirror's Vdsat over corners
XMCD VCAS VCAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1.75 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about 2.9 pF, holds VCAS within 3 mV when 31 units switch at once
XCV VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=38 L=38

* code buffers, two small inverters a bit, the second drives up to 16 switches
XI0N BIT0B CODE0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI0P BIT0B CODE0 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XO0N BIT0 BIT0B VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XO0P BIT0 BIT0B VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

XI1N BIT1B CODE1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI1P BIT1B CODE1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XO1N BIT1 BIT1B VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XO1P BIT1 BIT1B VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

XI2N BIT2B CODE2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI2P BIT2B CODE2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XO2N BIT2 BIT2B VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XO2P BIT2 BIT2B VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

XI3N BIT3B CODE3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI3P BIT3B CODE3 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XO3N BIT3 BIT3B VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XO3P BIT3 BIT3B VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

XI4N BIT4B CODE4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI4P BIT4B CODE4 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XO4N BIT4 BIT4B VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XO4P BIT4 BIT4B VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* offset, always on
XOFS1 ITUNE VDD VSS NB VCAS VDD VSS prelna_dac_unit
XOFS2 ITUNE VDD VSS NB VCAS VDD VSS prelna_dac_unit
XOFS3 ITUNE VDD VSS NB VCAS VDD VSS prelna_dac_unit
XOFS4 ITUNE VDD VSS NB VCAS VDD VSS prelna_dac_unit
XOFS5 ITUNE VDD VSS NB VCAS VDD VSS prelna_dac_unit
XOFS6 ITUNE VDD VSS NB VCAS VDD VSS prelna_dac_unit
XOFS7 ITUNE VDD VSS NB VCAS VDD VSS prelna_dac_unit
XOFS8 ITUNE VDD VSS NB VCAS VDD VSS prelna_dac_unit
XOFS9 ITUNE VDD VSS NB VCAS VDD VSS prelna_dac_unit
XOFS10 ITUNE VDD VSS NB VCAS VDD VSS prelna_dac_unit
XOFS11 ITUNE VDD VSS NB VCAS VDD VSS prelna_dac_unit
XOFS12 ITUNE VDD VSS NB VCAS VDD VSS prelna_dac_unit
XOFS13 ITUNE VDD VSS NB VCAS VDD VSS prelna_dac_unit
XOFS14 ITUNE VDD VSS NB VCAS VDD VSS prelna_dac_unit

* bit 0
XU0 ITUNE BIT0 BIT0B NB VCAS VDD VSS prelna_dac_unit

* bit 1
XU1A ITUNE BIT1 BIT1B NB VCAS VDD VSS prelna_dac_unit
XU1B ITUNE BIT1 BIT1B NB VCAS VDD VSS prelna_dac_unit

* bit 2
XU2A ITUNE BIT2 BIT2B NB VCAS VDD VSS prelna_dac_unit
XU2B ITUNE BIT2 BIT2B NB VCAS VDD VSS prelna_dac_unit
XU2C ITUNE BIT2 BIT2B NB VCAS VDD VSS prelna_dac_unit
XU2D ITUNE BIT2 BIT2B NB VCAS VDD VSS prelna_dac_unit

* bit 3
XU3A ITUNE BIT3 BIT3B NB VCAS VDD VSS prelna_dac_unit
XU3B ITUNE BIT3 BIT3B NB VCAS VDD VSS prelna_dac_unit
XU3C ITUNE BIT3 BIT3B NB VCAS VDD VSS prelna_dac_unit
XU3D ITUNE BIT3 BIT3B NB VCAS VDD VSS prelna_dac_unit
XU3E ITUNE BIT3 BIT3B NB VCAS VDD VSS prelna_dac_unit
XU3F ITUNE BIT3 BIT3B NB VCAS VDD VSS prelna_dac_unit
XU3G ITUNE BIT3 BIT3B NB VCAS VDD VSS prelna_dac_unit
XU3H ITUNE BIT3 BIT3B NB VCAS VDD VSS prelna_dac_unit

* bit 4
XU4A ITUNE BIT4 BIT4B NB VCAS VDD VSS prelna_dac_unit
XU4B ITUNE BIT4 BIT4B NB VCAS VDD VSS prelna_dac_unit
XU4C ITUNE BIT4 BIT4B NB VCAS VDD VSS prelna_dac_unit
XU4D ITUNE BIT4 BIT4B NB VCAS VDD VSS prelna_dac_unit
XU4E ITUNE BIT4 BIT4B NB VCAS VDD VSS prelna_dac_unit
XU4F ITUNE BIT4 BIT4B NB VCAS VDD VSS prelna_dac_unit
XU4G ITUNE BIT4 BIT4B NB VCAS VDD VSS prelna_dac_unit
XU4H ITUNE BIT4 BIT4B NB VCAS VDD VSS prelna_dac_unit
XU4I ITUNE BIT4 BIT4B NB VCAS VDD VSS prelna_dac_unit
XU4J ITUNE BIT4 BIT4B NB VCAS VDD VSS prelna_dac_unit
XU4K ITUNE BIT4 BIT4B NB VCAS VDD VSS prelna_dac_unit
XU4L ITUNE BIT4 BIT4B NB VCAS VDD VSS prelna_dac_unit
XU4M ITUNE BIT4 BIT4B NB VCAS VDD VSS prelna_dac_unit
XU4N ITUNE BIT4 BIT4B NB VCAS VDD VSS prelna_dac_unit
XU4O ITUNE BIT4 BIT4B NB VCAS VDD VSS prelna_dac_unit
XU4P ITUNE BIT4 BIT4B NB VCAS VDD VSS prelna_dac_unit

* wire loads
CWITUNE ITUNE VSS 30f
CWNB NB VSS 20f
CWVCAS VCAS VSS 20f
CWPB PB VSS 5f
CWCODE0 CODE0 VSS 5f
CWCODE1 CODE1 VSS 5f
CWCODE2 CODE2 VSS 5f
CWCODE3 CODE3 VSS 5f
CWCODE4 CODE4 VSS 5f
CWBIT0 BIT0 VSS 5f
CWBIT0B BIT0B VSS 5f
CWBIT1 BIT1 VSS 5f
CWBIT1B BIT1B VSS 5f
CWBIT2 BIT2 VSS 5f
CWBIT2B BIT2B VSS 5f
CWBIT3 BIT3 VSS 10f
CWBIT3B BIT3B VSS 10f
CWBIT4 BIT4 VSS 20f
CWBIT4B BIT4B VSS 20f
.ends prelna_dac
