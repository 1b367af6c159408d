* a few prelna_core devices as Magic extracts them, for the noise parts' tests
.subckt prelna_core IN LOAD VG VCAS NS VDD VSS
X0 dcg VG IN VSS sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
X1 ssink NS IN VSS sky130_fd_pr__nfet_01v8 ad=1.5 pd=9.7 as=1.5 ps=9.7 w=9.375 l=0.15
X2 ssink net_12_3 VSS sky130_fd_pr__res_generic_po w=4 l=4.85
X3 net_12_3 VSS VSS sky130_fd_pr__res_generic_po w=4 l=4.85
X4 LOAD VCAS dcg VSS sky130_fd_pr__nfet_01v8 ad=1.2 pd=8.6 as=1.2 ps=8.6 w=8 l=0.15
C0 IN VSS 12.5f
.ends prelna_core
