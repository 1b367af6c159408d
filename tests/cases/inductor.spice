* a netlist that breaks both rules, for the netlist tests
.subckt bad A B VSS
L1 A B 2n
XL2 A B VSS sky130_fd_pr__ind_03_90
XU1 A B VSS prelna_dac_unit m=16
XU2 A B VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=4
.ends bad
