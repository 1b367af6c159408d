* prelna_dac: code buffers and the drives of the core's slice switches

.subckt prelna_dac CODE4 CODE3 CODE2 CODE1 CODE0 VSW B4 B3 B2 B1 B0 BB4 BB3 BB2 BB1 BB0 VDD VSS

* code inverters
XI0N BIT0B CODE0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI0P BIT0B CODE0 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

XI1N BIT1B CODE1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI1P BIT1B CODE1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

XI2N BIT2B CODE2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI2P BIT2B CODE2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

XI3N BIT3B CODE3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI3P BIT3B CODE3 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

XI4N BIT4B CODE4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI4P BIT4B CODE4 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58


* slice switch drives on the VSW rail
* Their high level is VSW, so a slice's drain sits at one level in both states.
* The drives of bit 4 each switch 32 um of switch gates.
XB0N B0 BIT0B VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08
XB0P B0 BIT0B VSW VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XBB0N BB0 CODE0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08
XBB0P BB0 CODE0 VSW VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58

XB1N B1 BIT1B VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08
XB1P B1 BIT1B VSW VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XBB1N BB1 CODE1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08
XBB1P BB1 CODE1 VSW VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58

XB2N B2 BIT2B VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08
XB2P B2 BIT2B VSW VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XBB2N BB2 CODE2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08
XBB2P BB2 CODE2 VSW VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58

XB3N B3 BIT3B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XB3P B3 BIT3B VSW VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XBB3N BB3 CODE3 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XBB3P BB3 CODE3 VSW VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58

XB4N B4 BIT4B VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XB4P B4 BIT4B VSW VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XBB4N BB4 CODE4 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XBB4P BB4 CODE4 VSW VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58

* wire loads
CWCODE0 CODE0 VSS 5f
CWCODE1 CODE1 VSS 5f
CWCODE2 CODE2 VSS 5f
CWCODE3 CODE3 VSS 5f
CWCODE4 CODE4 VSS 5f
CWBIT0B BIT0B VSS 5f
CWBIT1B BIT1B VSS 5f
CWBIT2B BIT2B VSS 5f
CWBIT3B BIT3B VSS 10f
CWBIT4B BIT4B VSS 20f
CWB0 B0 VSS 5f
CWBB0 BB0 VSS 5f
CWB1 B1 VSS 5f
CWBB1 BB1 VSS 5f
CWB2 B2 VSS 5f
CWBB2 BB2 VSS 5f
CWB3 B3 VSS 10f
CWBB3 BB3 VSS 10f
CWB4 B4 VSS 20f
CWBB4 BB4 VSS 20f
CWVSW VSW VSS 10f
.ends prelna_dac
