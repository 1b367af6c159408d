* prelna_buf: AC-coupled source follower from LOAD to RFOUT
.subckt prelna_buf LOAD RFOUT NB VDD VSS

* coupling, about 150 fF, top plate on LOAD
* Kept small on purpose: in series with the follower's gate it sets most of the
* capacitance that LOAD sees, and the 40 fF budget matters more than the gain.
XCC LOAD GATE sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5

* gate bias from VDD, about 50 kohm, far above the gate's reactance
XRB VDD GATE VSS sky130_fd_pr__res_high_po_0p35 L=54

* follower, width set by the input capacitance budget rather than by gain
XMF VDD GATE RFOUT VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=10 ad=6.96 as=5.8 pd=51.48 ps=42.9

* sink, NB mirror at about 5.8 mA at tt, drains shared between finger pairs
XMS RFOUT NB VSS VSS sky130_fd_pr__nfet_01v8 W=460 L=0.5 nf=46 ad=66.7 as=69.6 pd=473.3 ps=493.9

* wire loads
* GATE also carries the MIM bottom plate, which the kit's model leaves out
CWLOAD LOAD VSS 5f
CWGATE GATE VSS 5f
CWRFOUT RFOUT VSS 20f
CWNB NB VSS 10f
.ends prelna_buf
