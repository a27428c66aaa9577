iq bench: gain of each channel, quadrature, isolation, power of the pair
* ----------------------------------------------------------------------
* iq.sp   I/Q pair, enabled, LO and RF applied
* ----------------------------------------------------------------------
.include $ROOT/cells/lo_buffer_iq.sp
.include $ROOT/cells/mixer_core.sp
.include $ROOT/cells/power_down_iq.sp
.include $ROOT/cells/rx_mixer_iq.sp

* LO at the pins is twice the quad LO, and the RF sits 100 MHz below the
* quad LO, so every tone is coherent in 10 ns at the band centre.
.param lo_amp = 0.3
.param lo_hz  = 5e9
.param rf_hz  = {lo_hz/2 - 100e6}
.csparam lo_pin_hz = {lo_hz}

* lo_weak = 1 gives the lo_p source 1 dB less amplitude and 5 degrees of
* lag, lo_weak = -1 the lo_n source, as from a poor balun.
.param lo_weak  = 0
.param lo_amp_p = {lo_amp * (lo_weak > 0 ? 0.891251 : 1)}
.param lo_amp_n = {lo_amp * (lo_weak < 0 ? 0.891251 : 1)}
.param lo_deg_p = {lo_weak > 0 ? -5 : 0}
.param lo_deg_n = {lo_weak < 0 ? 175 : 180}

* ----------------------------------------------------------------------
* sources
* ----------------------------------------------------------------------
vdd     vdd     0       {vdd}
ven     en_src  0       {vdd}
ren     en_src  en      100
iiref   vdd     iref    20u

vrfp    rfs_p   0       sin(0  2.5m {rf_hz} 0 0   0)
vrfn    rfs_n   0       sin(0  2.5m {rf_hz} 0 0 180)
rrfp    rfs_p   rf_p    50
rrfn    rfs_n   rf_n    50

vlop    los_p   0       sin(0  {lo_amp_p}  {lo_hz} 0 0 {lo_deg_p})
vlon    los_n   0       sin(0  {lo_amp_n}  {lo_hz} 0 0 {lo_deg_n})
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
.save v(rf_p) v(rf_n) v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) v(xdut.g_i_p) v(xdut.g_i_n)
+ v(xdut.g_q_p) v(xdut.g_q_n) v(vdd) i(vdd)

* ----------------------------------------------------------------------
* run: 30 ns to settle, 20 ns of record (two IF periods)
* ----------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 2p 50n 29n 4p
let rfd   = v(rf_p) - v(rf_n)
let ifid  = v(if_i_p) - v(if_i_n)
let ifqd  = v(if_q_p) - v(if_q_n)
let goid  = v(xdut.g_i_p) - v(xdut.g_i_n)
let goqd  = v(xdut.g_q_p) - v(xdut.g_q_n)
let psup  = -v(vdd) * i(vdd)
let lo_hz = 0 * time + lo_pin_hz
wrdata iq.txt rfd ifid ifqd goid goqd psup lo_hz
.endc
.end
