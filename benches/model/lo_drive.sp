model lo drive: quad gate waveform and ring bias, LO alone
* ----------------------------------------------------------------------
* lo_drive.sp   gate waveform of the quad in the mixer
* ----------------------------------------------------------------------
.include $ROOT/cells/lo_buffer.sp
.include $ROOT/cells/mixer_core.sp
.include $ROOT/cells/rx_mixer.sp

.param lo_amp = 0.3
.param lo_hz  = 2.5g

* ----------------------------------------------------------------------
* supplies and LO
* ----------------------------------------------------------------------
vdd     vdd     0       {vdd}
ven     en_src  0       {vdd}
ren     en_src  en      100
iiref   vdd     iref    20u

vlop    los_p   0       sin(0  {lo_amp}  {lo_hz} 0 0   0)
vlon    los_n   0       sin(0  {lo_amp}  {lo_hz} 0 0 180)
rlop    los_p   lo_p    50
rlon    los_n   lo_n    50

* The RF ports see their 50 ohm sources, silent
rrfp    rf_p    0       50
rrfn    rf_n    0       50

xdut    rf_p rf_n lo_p lo_n if_p if_n en iref vdd 0    rx_mixer
cifp    if_p    0       300f
cifn    if_n    0       300f

.option reltol=1e-4 method=gear
.save v(xdut.g_p) v(xdut.g_n) v(xdut.xcore.src_p) v(xdut.xcore.src_n) v(xdut.ifq_p) v(xdut.ifq_n)

* ----------------------------------------------------------------------
* run: 40 ns to settle, then two LO periods
* ----------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 2p 40.8n 39.6n 4p
let gate_p = v(xdut.g_p)
let gate_n = v(xdut.g_n)
let src_p  = v(xdut.xcore.src_p)
let src_n  = v(xdut.xcore.src_n)
let ifq_p  = v(xdut.ifq_p)
let ifq_n  = v(xdut.ifq_n)
wrdata lo_drive.txt gate_p gate_n src_p src_n ifq_p ifq_n
.endc
.end
