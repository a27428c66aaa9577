lo_buffer_iq bench: quadrature, gate LO and power of the I/Q LO buffer
* ----------------------------------------------------------------------
* lo_buffer_iq.sp   I/Q LO buffer into two mixer cores
* ----------------------------------------------------------------------
.include $ROOT/cells/lo_buffer_iq.sp
.include $ROOT/cells/mixer_core.sp

.param lo_amp = 0.3
.param lo_hz  = 5e9
.param sleep  = 0

* lo_weak = 1 gives the lo_p source 1 dB less amplitude and 5 degrees of
* lag, lo_weak = -1 the lo_n source, as from a poor balun.
.param lo_weak  = 0
.param lo_amp_p = {lo_amp * (lo_weak > 0 ? 0.891251 : 1)}
.param lo_amp_n = {lo_amp * (lo_weak < 0 ? 0.891251 : 1)}
.param lo_deg_p = {lo_weak > 0 ? -5 : 0}
.param lo_deg_n = {lo_weak < 0 ? 175 : 180}

* ----------------------------------------------------------------------
* supplies, controls and the clock bias current
* ----------------------------------------------------------------------
* The LO buffer has its own supply source, so its power is read alone.
* sleep = 1 puts the buffer in power-down with the LO still running.
vdd     vdd     0       {vdd}
vddlo   vddlo   0       {vdd}
ven     en_i    0       {vdd*(1-sleep)}
vpd     pd_i    0       {vdd*sleep}
iibias  vdd     ibias   {50u*(1-sleep)}
iiref   vdd     iref    {20u*(1-sleep)}

* ----------------------------------------------------------------------
* LO, antiphase 50 ohm sources at twice the quad LO
* ----------------------------------------------------------------------
vlop    los_p   0       sin(0  {lo_amp_p}  {lo_hz} 0 0 {lo_deg_p})
vlon    los_n   0       sin(0  {lo_amp_n}  {lo_hz} 0 0 {lo_deg_n})
rlop    los_p   lo_p    50
rlon    los_n   lo_n    50

* ----------------------------------------------------------------------
* device under test
* ----------------------------------------------------------------------
xdut    lo_p lo_n lod_i_p lod_i_n lod_q_p lod_q_n clk_p clk_n ibias en_i pd_i vddlo 0    lo_buffer_iq

* clock clamps of the power-down block
xclp    clk_p   pd_i    0   0   sg13_lv_nmos w=80u l=0.13u ng=16 as=14.6p ad=13.6p ps=96.8u pd=90u
xcln    clk_n   pd_i    0   0   sg13_lv_nmos w=80u l=0.13u ng=16 as=14.6p ad=13.6p ps=96.8u pd=90u

* ----------------------------------------------------------------------
* load: both mixer cores on one replica bias
* ----------------------------------------------------------------------
xrep    iref vgb en_i pd_i vdd 0                                    replica_bias
xcore_i rf_i_p rf_i_n lod_i_p lod_i_n vgb ifq_i_p ifq_i_n gi_p gi_n 0    mixer_core
xcore_q rf_q_p rf_q_n lod_q_p lod_q_n vgb ifq_q_p ifq_q_n gq_p gq_n 0    mixer_core
rrfip   rf_i_p  0   50
rrfin   rf_i_n  0   50
rrfqp   rf_q_p  0   50
rrfqn   rf_q_n  0   50
rifip   ifq_i_p 0   20k
rifin   ifq_i_n 0   20k
rifqp   ifq_q_p 0   20k
rifqn   ifq_q_n 0   20k

* The divider is symmetric, so its operating point is balanced. One output
* is set apart to start it the same way at every run.
.ic v(xdut.div_i_p)={vdd} v(xdut.div_i_n)={vdd-0.4}

.option reltol=1e-4 method=gear
.save v(los_p) v(gi_p) v(gi_n) v(gq_p) v(gq_n) v(lod_i_p) v(lod_i_n) v(lod_q_p) v(lod_q_n)
+ v(xdut.div_i_p) v(xdut.div_i_n) v(xdut.div_q_p) v(xdut.div_q_n) v(clk_p) v(clk_n) v(vddlo) i(vddlo)
+ v(xdut.xdiv.m_track) v(xdut.xdiv.m_hold) v(xdut.xdiv.s_track) v(xdut.xdiv.s_hold) v(ibias) v(pd_i)
+ v(xdut.xdiv.tail) v(xdut.tail_bias) v(xdut.xdiv.rep_t)

* ----------------------------------------------------------------------
* run: 20 ns to settle, 10 ns of record
* ----------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 1p 30n 20n 2p

let gid  = v(gi_p) - v(gi_n)
let gqd  = v(gq_p) - v(gq_n)
let lo   = v(los_p)
let dip  = v(xdut.div_i_p)
let din  = v(xdut.div_i_n)
let dqp  = v(xdut.div_q_p)
let dqn  = v(xdut.div_q_n)
let lip  = v(lod_i_p)
let lin  = v(lod_i_n)
let lqp  = v(lod_q_p)
let lqn  = v(lod_q_n)
let ckp  = v(clk_p)
let ckn  = v(clk_n)
let mt   = v(xdut.xdiv.m_track)
let mh   = v(xdut.xdiv.m_hold)
let st   = v(xdut.xdiv.s_track)
let sh   = v(xdut.xdiv.s_hold)
let bias = v(ibias)
let tl   = v(xdut.xdiv.tail)
let tb   = v(xdut.tail_bias)
let rt   = v(xdut.xdiv.rep_t)
let psup = -v(vddlo) * i(vddlo)
let pdi  = v(pd_i)
wrdata lo_buffer_iq.txt lo gid gqd dip din dqp dqn lip lin lqp lqn ckp ckn mt mh st sh bias tl tb rt pdi psup

* mean supply power over 10 ns, whole LO periods at 5 GHz
let psup_avg = -1
meas tran psup_avg avg psup from=20n to=30n
if psup_avg ge 0
  let power_mw = 1e3 * psup_avg
  let idd_ua = 1e3 * power_mw / v(vddlo)[0]
  print power_mw idd_ua
end
.endc
.end
