* one prelna_core device of each load line as Magic extracts them, for the line tests
.subckt prelna_core IN LOAD VG VCAS VPAIR VB3 VDD VSS
X0 dcg VG IN VSS sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
X1 IN VSS sky130_fd_pr__res_generic_po w=4 l=20
X2 LOAD VCAS dcg VSS sky130_fd_pr__nfet_01v8 ad=1.2 pd=8.6 as=1.2 ps=8.6 w=8 l=0.15
X3 LOAD VPAIR sb VSS sky130_fd_pr__nfet_01v8 ad=1.2 pd=8.6 as=1.2 ps=8.6 w=10 l=0.15
X4 sf net_7_1 VSS sky130_fd_pr__res_high_po_1p41 l=0.2
X5 net_7_1 LOAD VSS sky130_fd_pr__res_high_po_1p41 l=0.25
X6 x g3 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3.3 as=0.5 ps=3.3 w=3 l=0.15
X7 VDD dcg sky130_fd_pr__res_generic_po w=1 l=35
X8 VDD LOAD sky130_fd_pr__res_generic_po w=1 l=14
X9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3.3 as=0.5 ps=3.3 w=3 l=0.15
X10 LOAD g3 sky130_fd_pr__cap_mim_m3_1 l=30 w=30
C0 VB3 VSS 3f
.ends prelna_core
