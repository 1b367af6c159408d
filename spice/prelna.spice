* prelna: inductorless 2.4 GHz LNA, top level
.subckt prelna VDD VSS RFIN RFOUT IREF CODE4 CODE3 CODE2 CODE1 CODE0 TEST_EN TEST_IN DET_OUT
XBIAS IREF NB NG VGB VCAS VPAIR VB3 VSW PF VGF VDD VSS prelna_bias
XCIN RFIN IN VG VGB VSS prelna_cin
XCORE IN LOAD VG VCAS VPAIR VB3 VSW NB PF VGF B4 B3 B2 B1 B0 BB4 BB3 BB2 BB1 BB0 VDD VSS prelna_core
XDAC CODE4 CODE3 CODE2 CODE1 CODE0 VSW B4 B3 B2 B1 B0 BB4 BB3 BB2 BB1 BB0 VDD VSS prelna_dac
XBUF LOAD RFOUT NB VDD VSS prelna_buf
XINJ TEST_IN TEST_EN IN VDD VSS prelna_inj
XDET RFOUT DET_OUT TEST_EN NB VDD VSS prelna_det
.ends prelna
