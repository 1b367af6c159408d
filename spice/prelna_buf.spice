* prelna_buf: AC-coupled follower with a shunt-feedback sink, LOAD to RFOUT
.subckt prelna_buf LOAD RFOUT NB VDD VSS

* sink bias
* NB mirror turned by a PMOS pair into a local diode with the sink's own 2 um
* fingers at L=0.15, about 76 uA, so the sink is a 64x copy
XMBM PBS NB VSS VSS sky130_fd_pr__nfet_01v8 W=3.8 L=0.5 nf=1 ad=1.1 as=1.1 pd=8.38 ps=8.38
XMBP PBS PBS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBQ NBS PBS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMBD NBS NBS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCNBS NBS VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20

* follower
* about 530 fF against about 40 fF at GF: LOAD sees about 41 fF
* No resistor in series with the gate. The follower's lagging output gives
* LOAD about -55 uS, which 150 ohm there trimmed to -20 uS for 0.16 dB of NF.
XCCF LOAD GF sky130_fd_pr__cap_mim_m3_1 W=16 L=16
* GF sits at 0.9 VDD, which splits the room between the follower and the sink
XRDT VDD BF VSS sky130_fd_pr__res_high_po_0p35 L=7
XRDB BF VSS VSS sky130_fd_pr__res_high_po_0p35 L=65
XRBF BF GF VSS sky130_fd_pr__res_high_po_0p35 L=54
* isolated p-well with the body on RFOUT, deep n-well and n-well ring on VDD
XMF X GF RFOUT RFOUT sky130_fd_pr__nfet_01v8 W=48 L=0.15 nf=6 ad=6.96 as=9.28 pd=54.9 ps=73.2
* p-well to deep n-well junction, 100 um2 and 42 um, stood in by its 40 fF at
* the 1.2 V of reverse bias it keeps in operation. With the kit's pw2dn model
* the whole chip's operating point at slow_cold needs true gmin stepping, and
* the kicked transient at fast_cold stops on a too-small timestep.
CDPWF RFOUT VDD 40f
* about 130 ohm: the follower's drain current sets X, and X drives the sink
XRX VDD X sky130_fd_pr__res_generic_po w=5 l=13

* sink
* Its gate follows X through about 2.5 pF, so the sink pulls harder as RFOUT
* rises. At 2.44 GHz it carries about three times the follower's signal
* current, so the output impedance is about a quarter of the follower's own.
XCCS X GS sky130_fd_pr__cap_mim_m3_1 W=35 L=35
XRBS NBS GS VSS sky130_fd_pr__res_high_po_0p35 L=3
* 2 um fingers at L=0.15 keep its drain near 80 fF at 4.6 mA
XMS RFOUT GS VSS VSS sky130_fd_pr__nfet_01v8 W=128 L=0.15 nf=64 ad=18.56 as=19.14 pd=146.6 ps=151.2

* wire loads
* GF and GS also carry the MIM bottom plates, which the kit's model leaves out
CWLOAD LOAD VSS 5f
CWGF GF VSS 7f
CWX X VSS 20f
CWGS GS VSS 40f
CWRFOUT RFOUT VSS 20f
CWNB NB VSS 10f
CWPBS PBS VSS 5f
CWBF BF VSS 5f
.ends prelna_buf
