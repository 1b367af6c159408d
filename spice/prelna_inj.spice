* prelna_inj: test-tone switch and MIM injection into IN
.subckt prelna_inj TEST_IN TEST_EN IN VDD VSS

* TEST_EN inverter
* minimum-size, it only drives the shunt gate
XMINV ENB TEST_EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIPV ENB TEST_EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* series switch and shunt
* about 200 ohm on, far below the MIM's 3.5 kohm at 2.44 GHz
XMSER TEST_IN TEST_EN SW VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* about 400 ohm on, which holds SW at ground against the off switch's coupling
XMSH SW ENB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* injection capacitor, top plate on IN
* 18.6 fF, so IN sees at most 25 fF with its wire
XCINJ IN SW sky130_fd_pr__cap_mim_m3_1 W=2.9 L=2.9

* wire loads
* SW includes the MIM's bottom-plate parasitic
CWTEST_IN TEST_IN VSS 20f
CWTEST_EN TEST_EN VSS 10f
CWENB ENB VSS 5f
CWSW SW VSS 10f
CWIN IN VSS 5f
.ends prelna_inj
