* prelna_cin: RFIN coupling capacitor and the CG gate bypass
.subckt prelna_cin RFIN IN VG VGB VSS

* 11 pF keeps the series reactance under 6 ohm at 2.4 GHz
* bottom plate on RFIN, where the pad already is
XCC IN RFIN sky130_fd_pr__cap_mim_m3_1 w=74 l=74
CBOT RFIN VSS 90f

* gate bypass, 13 ohm at 2.44 GHz
XCG VG VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* feed from the bias stack, filtered
XRG VGB VG VSS sky130_fd_pr__res_high_po_0p35 l=10

* wire loads
CWRFIN RFIN VSS 20f
CWIN IN VSS 10f
CWVG VG VSS 10f
.ends prelna_cin
