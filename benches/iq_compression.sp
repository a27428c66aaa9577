iq_compression bench: gain of both channels at -45 dBm and at rf_dbm in one run
* ----------------------------------------------------------------------
* iq_compression.sp   gain of the I/Q pair at two RF levels
* ----------------------------------------------------------------------
.include $ROOT/cells/lo_buffer_iq.sp
.include $ROOT/cells/mixer_core.sp
.include $ROOT/cells/power_down_iq.sp
.include $ROOT/cells/rx_mixer_iq.sp

* RF levels are available power into the 100 ohm differential source, so
* each 50 ohm source carries sqrt(0.2) * 10^(dBm / 20) V (2.5 mV at
* -45 dBm). The first run is at small_dbm, the second at rf_dbm.
.param rf_dbm    = -10
.param small_dbm = -45
.param large     = 0
.param large_dbm = {rf_dbm}
.param level_dbm = {large ? large_dbm : small_dbm}
.param rf_amp    = {sqrt(0.2) * pow(10, level_dbm / 20)}

* The pins take twice the quad LO, and the RF sits 100 MHz below it.
.param lo_hz = 5e9
.param rf_hz = {lo_hz/2 - 100e6}

* ----------------------------------------------------------------------
* sources
* ----------------------------------------------------------------------
vdd     vdd     0       {vdd}
ven     en_src  0       {vdd}
ren     en_src  en      100
iiref   vdd     iref    20u

vrfp    rfs_p   0       sin(0  {rf_amp}  {rf_hz} 0 0   0)
vrfn    rfs_n   0       sin(0  {rf_amp}  {rf_hz} 0 0 180)
rrfp    rfs_p   rf_p    50
rrfn    rfs_n   rf_n    50

vlop    los_p   0       sin(0  0.3  {lo_hz} 0 0   0)
vlon    los_n   0       sin(0  0.3  {lo_hz} 0 0 180)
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
.save v(rfs_p) v(rfs_n) v(rf_p) v(rf_n) v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n)
+ v(xdut.ifq_i_p) v(xdut.ifq_i_n) v(xdut.ifq_q_p) v(xdut.ifq_q_n)
+ v(xdut.xif_i.ifa_p) v(xdut.xif_i.ifa_n) v(xdut.xif_q.ifa_p) v(xdut.xif_q.ifa_n)

* ----------------------------------------------------------------------
* run: 30 ns to settle, 10 ns of record (one IF period), at each level
* ----------------------------------------------------------------------
* The record starts 2 ns early, because the drift of the window is read
* against the nanosecond before it.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 2p 40n 28n 4p
let rfsd  = v(rfs_p) - v(rfs_n)
let rfd   = v(rf_p) - v(rf_n)
let drid  = v(xdut.ifq_i_p) - v(xdut.ifq_i_n)
let drqd  = v(xdut.ifq_q_p) - v(xdut.ifq_q_n)
let ampid = v(xdut.xif_i.ifa_p) - v(xdut.xif_i.ifa_n)
let ampqd = v(xdut.xif_q.ifa_p) - v(xdut.xif_q.ifa_n)
let ifid  = v(if_i_p) - v(if_i_n)
let ifqd  = v(if_q_p) - v(if_q_n)
wrdata iq_compression_small.txt rfsd rfd drid drqd ampid ampqd ifid ifqd

alterparam large = 1
reset
tran 2p 40n 28n 4p
let rfsd  = v(rfs_p) - v(rfs_n)
let rfd   = v(rf_p) - v(rf_n)
let drid  = v(xdut.ifq_i_p) - v(xdut.ifq_i_n)
let drqd  = v(xdut.ifq_q_p) - v(xdut.ifq_q_n)
let ampid = v(xdut.xif_i.ifa_p) - v(xdut.xif_i.ifa_n)
let ampqd = v(xdut.xif_q.ifa_p) - v(xdut.xif_q.ifa_n)
let ifid  = v(if_i_p) - v(if_i_n)
let ifqd  = v(if_q_p) - v(if_q_n)
wrdata iq_compression_large.txt rfsd rfd drid drqd ampid ampqd ifid ifqd
.endc
.end
