iq_sleep bench: supply current and divider stress with enable low
* ----------------------------------------------------------------------
* iq_sleep.sp   power-down of the pair with 600 mV of LO running
* ----------------------------------------------------------------------
.include $ROOT/cells/lo_buffer_iq.sp
.include $ROOT/cells/mixer_core.sp
.include $ROOT/cells/power_down_iq.sp
.include $ROOT/cells/rx_mixer_iq.sp

* ----------------------------------------------------------------------
* sources: enable low, iref off, LO at its largest and RF left running
* ----------------------------------------------------------------------
vdd     vdd     0       {vdd}
ven     en_src  0       0
ren     en_src  en      100
iiref   vdd     iref    0

vrfp    rfs_p   0       sin(0  2.5m 2.4g 0 0   0)
vrfn    rfs_n   0       sin(0  2.5m 2.4g 0 0 180)
rrfp    rfs_p   rf_p    50
rrfn    rfs_n   rf_n    50

vlop    los_p   0       sin(0  0.6  5g 0 0   0)
vlon    los_n   0       sin(0  0.6  5g 0 0 180)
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
.save i(vdd) v(xdut.clk_p) v(xdut.clk_n) v(xdut.clk_bias)
+ v(xdut.xlo.div_i_p) v(xdut.xlo.div_i_n) v(xdut.xlo.div_q_p) v(xdut.xlo.div_q_n)
+ v(xdut.xlo.xdiv.m_track) v(xdut.xlo.xdiv.m_hold) v(xdut.xlo.xdiv.s_track) v(xdut.xlo.xdiv.s_hold)
+ v(xdut.xlo.xdiv.tail) v(xdut.xlo.tail_bias) v(xdut.xlo.xdiv.rep_t)
+ v(vdd)

* The mean is taken over whole LO periods after 20 ns, because the
* coupling capacitors pump charge through the clamps while the LO runs.
* The divider's nodes are written under their names inside lo_divider.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 5p 40n 0 10p
meas tran isup avg i(vdd) from=20n to=40n
let pd_ua = -isup * 1e6
print pd_ua
let clk_p   = v(xdut.clk_p)
let clk_n   = v(xdut.clk_n)
let ibias   = v(xdut.clk_bias)
let i_p     = v(xdut.xlo.div_i_p)
let i_n     = v(xdut.xlo.div_i_n)
let q_p     = v(xdut.xlo.div_q_p)
let q_n     = v(xdut.xlo.div_q_n)
let m_track = v(xdut.xlo.xdiv.m_track)
let m_hold  = v(xdut.xlo.xdiv.m_hold)
let s_track = v(xdut.xlo.xdiv.s_track)
let s_hold  = v(xdut.xlo.xdiv.s_hold)
let tail    = v(xdut.xlo.xdiv.tail)
let tail_bias = v(xdut.xlo.tail_bias)
let rep_t   = v(xdut.xlo.xdiv.rep_t)
let vdd     = v(vdd)
wrdata iq_sleep.txt clk_p clk_n ibias i_p i_n q_p q_n m_track m_hold s_track s_hold tail tail_bias rep_t vdd
.endc
.end
