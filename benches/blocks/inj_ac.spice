* inj_ac: prelna_inj capacitance on IN, tone current and switching kick
* leaves: prelna_inj

VDD VDD 0 {vdd}
VENON ENON 0 {vdd}
VENOFF ENOFF 0 0

* tone current into IN, TEST_IN driven by the tester through 50 ohm
* IN stands in for the common-gate input: 25 ohm at RF, 0.3 V at DC
VTONE TONE 0 dc 0 ac 1
RTONEON TONE TINON 50
RTONEOFF TONE TINOFF 50
XON TINON ENON INON VDD 0 prelna_inj
XOFF TINOFF ENOFF INOFF VDD 0 prelna_inj
VSENSEON INON LOADON 0
VSENSEOFF INOFF LOADOFF 0
CBLOCKON LOADON ACON 100p
CBLOCKOFF LOADOFF ACOFF 100p
RINON ACON 0 25
RINOFF ACOFF 0 25
VBIAS BIAS 0 0.3
RBIASON BIAS LOADON 1meg
RBIASOFF BIAS LOADOFF 1meg

* the MIM alone, the same size as XCINJ, from 1 V into 25 ohm
VREF REF 0 dc 0 ac 1
XREF REF REFIN sky130_fd_pr__cap_mim_m3_1 W=2.9 L=2.9
VSENSEREF REFIN REFAC 0
RREF REFAC 0 25

* capacitance on IN, TEST_IN parked on the tester's 50 ohm
VCIN CIN 0 dc 0.3 ac 1
VCINON CIN CINON 0
VCINOFF CIN CINOFF 0
XCON TCON ENON CINON VDD 0 prelna_inj
XCOFF TCOFF ENOFF CINOFF VDD 0 prelna_inj
RTCON TCON 0 50
RTCOFF TCOFF 0 50

* DC drawn from TEST_IN in test mode at the tone's peaks
VPEAKPOS PEAKPOS 0 0.3
VPEAKNEG PEAKNEG 0 -0.3
XPOS PEAKPOS ENON INPOS VDD 0 prelna_inj
XNEG PEAKNEG ENON INNEG VDD 0 prelna_inj
RINPOS INPOS BIAS 1meg
RINNEG INNEG BIAS 1meg

* TEST_EN toggled with 100 ps edges through 100 ohm, no tone
VENSTEP ENSTEP 0 pwl(0 0 2n 0 2.1n {vdd} 10n {vdd} 10.1n 0)
RENSTEP ENSTEP ENKICK 100
XKICK TKICK ENKICK INKICK VDD 0 prelna_inj
RTKICK TKICK 0 50
VSENSEKICK INKICK LOADKICK 0
CBLOCKKICK LOADKICK ACKICK 100p
RINKICK ACKICK 0 25
RBIASKICK BIAS LOADKICK 1meg

.control
set num_threads=1

* DC current into IN in both states
op
let idc_on_na = 1e9*i(vsenseon)
let idc_off_na = 1e9*i(vsenseoff)
let itest_pos_na = -1e9*i(vpeakpos)
let itest_neg_na = -1e9*i(vpeakneg)
print idc_on_na idc_off_na itest_pos_na itest_neg_na

ac lin 1 2.44g 2.44g
let cin_on_ff = 1e15*imag(i(vcinon)/v(cin))/(2*pi*2.44e9)
let cin_off_ff = 1e15*imag(i(vcinoff)/v(cin))/(2*pi*2.44e9)
let iin_on_db = db(i(vsenseon)/v(tinon))
let iin_off_db = db(i(vsenseoff)/v(tinoff))
let iin_mim_db = db(i(vsenseref)/v(ref))
let iin_loss_db = iin_mim_db - iin_on_db
let iin_isolation_db = iin_on_db - iin_off_db
print cin_on_ff cin_off_ff iin_on_db iin_off_db iin_mim_db iin_loss_db iin_isolation_db

save v(inkick) i(vsensekick)
tran 2p 18n 0 5p
meas tran kick_on_mv max v(inkick) from=1.9n to=6n
meas tran kick_off_mv min v(inkick) from=9.9n to=14n
meas tran charge_on integ i(vsensekick) from=1.9n to=9.9n
meas tran charge_off integ i(vsensekick) from=9.9n to=18n
let kick_on_mv = 1000*(kick_on_mv - 0.3)
let kick_off_mv = 1000*(kick_off_mv - 0.3)
let charge_on_fc = 1e15*charge_on
let charge_off_fc = 1e15*charge_off
print kick_on_mv kick_off_mv charge_on_fc charge_off_fc
.endc
.end
