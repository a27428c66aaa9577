iq_wake bench: enable to settled gain of both channels, from power-down
* ----------------------------------------------------------------------
* iq_wake.sp   wake-up of the I/Q pair from power-down
* ----------------------------------------------------------------------
.include $ROOT/cells/lo_buffer_iq.sp
.include $ROOT/cells/mixer_core.sp
.include $ROOT/cells/power_down_iq.sp
.include $ROOT/cells/rx_mixer_iq.sp

* asleep=0 starts enabled (the settled run), asleep=1 starts in power-down
* with iref off, and both step to the enabled state at 10 ns.
.param asleep = 0
.param lo_amp = 0.3

* ----------------------------------------------------------------------
* sources
* ----------------------------------------------------------------------
vdd     vdd     0       {vdd}
ven     en_src  0       pwl(0 {vdd*(1-asleep)} 10n {vdd*(1-asleep)} 10.1n {vdd})
ren     en_src  en      100
iiref   vdd     iref    pwl(0 {20u*(1-asleep)} 10n {20u*(1-asleep)} 10.1n 20u)

vrfp    rfs_p   0       sin(0  2.5m 2.4g 0 0   0)
vrfn    rfs_n   0       sin(0  2.5m 2.4g 0 0 180)
rrfp    rfs_p   rf_p    50
rrfn    rfs_n   rf_n    50

vlop    los_p   0       sin(0  {lo_amp}  5g 0 0   0)
vlon    los_n   0       sin(0  {lo_amp}  5g 0 0 180)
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

* ----------------------------------------------------------------------
* settled run from the enabled operating point, then the wake run
* ----------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 2p 50n 29n 4p
let rfd  = v(rf_p) - v(rf_n)
let ifid = v(if_i_p) - v(if_i_n)
let ifqd = v(if_q_p) - v(if_q_n)
wrdata iq_wake_settled.txt rfd ifid ifqd

alterparam asleep = 1
reset
tran 2p 250n 0 4p
let rfd  = v(rf_p) - v(rf_n)
let ifid = v(if_i_p) - v(if_i_n)
let ifqd = v(if_q_p) - v(if_q_n)
wrdata iq_wake.txt rfd ifid ifqd
* highest of the four quad gates, through pairwise maxima
let peak_i = (v(xdut.g_i_p) + v(xdut.g_i_n) + abs(v(xdut.g_i_p) - v(xdut.g_i_n))) / 2
let peak_q = (v(xdut.g_q_p) + v(xdut.g_q_n) + abs(v(xdut.g_q_p) - v(xdut.g_q_n))) / 2
let gate_peak_v = vecmax((peak_i + peak_q + abs(peak_i - peak_q)) / 2)
print gate_peak_v
.endc
.end
