* prelna: inductorless 2.4 GHz LNA, top level
.subckt prelna VDD VSS RFIN RFOUT IREF CODE4 CODE3 CODE2 CODE1 CODE0 TEST_EN TEST_IN DET_OUT
XBIAS IREF NB VGB VCAS VPAIR VDD VSS prelna_bias
XCIN RFIN IN VG VGB VSS prelna_cin
XCORE IN LOAD VG VCAS VPAIR ITUNE NB VDD VSS prelna_core
XDAC CODE4 CODE3 CODE2 CODE1 CODE0 ITUNE NB VDD VSS prelna_dac
XBUF LOAD RFOUT NB VDD VSS prelna_buf
XINJ TEST_IN TEST_EN IN VDD VSS prelna_inj
XDET RFOUT DET_OUT NB VDD VSS prelna_det
.ends prelna
