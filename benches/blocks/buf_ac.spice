buf_ac: prelna_buf gain, input admittance and compression at 2.44 GHz
* leaves: prelna_bias prelna_buf prelna_det

VDD VDD 0 {vdd}
IREF VDD IREF 10u
RIREF VDD IREF 10meg
XB IREF NB NG VGB VCASB VPAIR VB3 VSW PF VGF VDD 0 prelna_bias

* buffer on its own supply source, so idd is its current alone
VDDBUF VDDBUF 0 {vdd}

* LOAD driven from the tank's 900 ohm
VSRC SOURCE 0 dc 0.8 ac 1 sin(0.8 0 2.44g)
RSRC SOURCE DRIVE 900
VSENSE DRIVE LOAD 0
XBUF LOAD RFOUT NB VDDBUF 0 prelna_buf

* pad, the detector in normal mode, and the bench capacitor into 50 ohm
CPAD RFOUT 0 200f
XDET RFOUT DET_OUT 0 NB VDD 0 prelna_det
CDET DET_OUT 0 1p
RDET DET_OUT 0 1meg
CBENCH RFOUT BENCH 100p
RBENCH BENCH 0 50

.control
set num_threads=1
let f0 = 2.44e9
let period = 1/f0

* bias
op
let idd = -i(vddbuf)*1e3
let rfout_dc = v(rfout)
let vdsat = @m.xbuf.xms.msky130_fd_pr__nfet_01v8[vdsat]
let sink_cd = 1e15*(@m.xbuf.xms.msky130_fd_pr__nfet_01v8[capbd] + @m.xbuf.xms.msky130_fd_pr__nfet_01v8[cgdo])
set sink_cd = "$&sink_cd"
set idd = "$&idd"
set rfout_dc = "$&rfout_dc"
set vdsat = "$&vdsat"

* gain and input capacitance
ac lin 1 2.44g 2.44g
let gain = abs(v(rfout)/v(load))
let gain_db = 20*log10(gain)
let cin = imag(i(vsense)/v(load))/(2*pi*f0)*1e15
let gin = real(i(vsense)/v(load))*1e6
set gin = "$&gin"
let reach = abs(v(load))
set gain = "$&gain"
set gain_db = "$&gain_db"
set cin = "$&cin"
set reach = "$&reach"
destroy all

* compression at 10 and 250 mV peak on LOAD, fundamental from a DFT over the last ten periods
save load rfout
foreach peak 10 250
  let f0 = 2.44e9
  let period = 1/f0
  let amplitude = $peak*1e-3/$reach
  alter @vsrc[sin] = [ 0.8 $&amplitude 2.44e9 ]
  let tstep = period/64
  let tstart = 20e-9 - 10*period
  tran $&tstep 20n $&tstart
  linearize load rfout
  let count = length(time) - 1
  let phase = 2*pi*f0*time[0,count-1]
  let x = load[0,count-1]
  let in_phase = mean(x*cos(phase))
  let quadrature = mean(x*sin(phase))
  let load_amp = 2*sqrt(in_phase*in_phase + quadrature*quadrature)
  let x = rfout[0,count-1]
  let in_phase = mean(x*cos(phase))
  let quadrature = mean(x*sin(phase))
  let rfout_amp = 2*sqrt(in_phase*in_phase + quadrature*quadrature)
  let ratio = rfout_amp/load_amp
  let low = vecmin(rfout)
  let load_mv = load_amp*1e3
  set ratio_$peak = "$&ratio"
  set low_$peak = "$&low"
  set load_mv_$peak = "$&load_mv"
  destroy all
end

let comp_db = 20*log10($ratio_10/$ratio_250)
let margin = ($low_250 - $vdsat)*1e3
echo "gain = $gain"
echo "gain_db = $gain_db"
echo "cin_ff = $cin"
echo "gin_us = $gin"
echo "comp_db = $&comp_db"
echo "gain_tran_10mv = $ratio_10"
echo "gain_tran_250mv = $ratio_250"
echo "load_pk_mv = $load_mv_250"
echo "idd_ma = $idd"
echo "rfout_dc_v = $rfout_dc"
echo "sink_vdsat_v = $vdsat"
echo "sink_cd_ff = $sink_cd"
echo "sink_margin_mv = $&margin"
.endc
.end
