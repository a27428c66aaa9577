iq_late bench: LO arriving 100 ns after enable, divider running free before it
* ----------------------------------------------------------------------
* iq_late.sp   late LO on a settled supply
* ----------------------------------------------------------------------
.include $ROOT/cells/lo_buffer_iq.sp
.include $ROOT/cells/mixer_core.sp
.include $ROOT/cells/power_down_iq.sp
.include $ROOT/cells/rx_mixer_iq.sp

.param lo_hz = 5e9
.csparam lo_pin_hz = {lo_hz}

* ----------------------------------------------------------------------
* sources: asleep on a settled supply, enable at 10 ns, LO and RF at 110 ns
* ----------------------------------------------------------------------
vdd     vdd     0       {vdd}
ven     en_src  0       pwl(0 0 10n 0 10.1n {vdd})
ren     en_src  en      100
iiref   vdd     iref    pwl(0 0 10n 0 10.1n 20u)

vrfp    rfs_p   0       sin(0  2.5m {lo_hz/2 - 100e6} 110n 0   0)
vrfn    rfs_n   0       sin(0  2.5m {lo_hz/2 - 100e6} 110n 0 180)
rrfp    rfs_p   rf_p    50
rrfn    rfs_n   rf_n    50

vlop    los_p   0       sin(0  0.3  {lo_hz} 110n 0   0)
vlon    los_n   0       sin(0  0.3  {lo_hz} 110n 0 180)
rlop    los_p   lo_p    50
rlon    los_n   lo_n    50

* ----------------------------------------------------------------------
* device under test and its loads
* ----------------------------------------------------------------------
xdut    rf_p rf_n lo_p lo_n if_i_p if_i_n if_q_p if_q_n en iref vdd 0    rx_mixer_iq
cifip   if_i_p  0       300f
cifin   if_i_n  0       300f
cifqp   if_q_p  0       300f
cifqn   if_q_n  0       300f

.option reltol=1e-4 method=gear
.save v(rf_p) v(rf_n) v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n)
+ v(xdut.g_i_p) v(xdut.g_i_n) v(xdut.g_q_p) v(xdut.g_q_n)

* The record is 140 ns to 160 ns, after 30 ns of LO.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 2p 160n 0 4p
let rfd   = v(rf_p) - v(rf_n)
let ifid  = v(if_i_p) - v(if_i_n)
let ifqd  = v(if_q_p) - v(if_q_n)
let goid  = v(xdut.g_i_p) - v(xdut.g_i_n)
let goqd  = v(xdut.g_q_p) - v(xdut.g_q_n)
let lo_hz = 0 * time + lo_pin_hz
wrdata iq_late.txt rfd ifid ifqd goid goqd lo_hz

* highest of the four quad gates, through pairwise maxima
let peak_i = (v(xdut.g_i_p) + v(xdut.g_i_n) + abs(v(xdut.g_i_p) - v(xdut.g_i_n))) / 2
let peak_q = (v(xdut.g_q_p) + v(xdut.g_q_n) + abs(v(xdut.g_q_p) - v(xdut.g_q_n))) / 2
let gate_peak_v = vecmax((peak_i + peak_q + abs(peak_i - peak_q)) / 2)
print gate_peak_v
.endc
.end
