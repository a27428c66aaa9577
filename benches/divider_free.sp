divider_free bench: free-running frequency of the I/Q LO buffer with no LO
* ----------------------------------------------------------------------
* divider_free.sp   I/Q LO buffer enabled, LO sources at rest
* ----------------------------------------------------------------------
.include $ROOT/cells/lo_buffer_iq.sp
.include $ROOT/cells/mixer_core.sp

* ----------------------------------------------------------------------
* supplies, controls and the clock bias current
* ----------------------------------------------------------------------
vdd     vdd     0       {vdd}
vddlo   vddlo   0       {vdd}
ven     en_i    0       {vdd}
vpd     pd_i    0       0
iibias  vdd     ibias   50u
iiref   vdd     iref    20u

* LO sources at rest behind their 50 ohm
vlop    los_p   0       0
vlon    los_n   0       0
rlop    los_p   lo_p    50
rlon    los_n   lo_n    50

* ----------------------------------------------------------------------
* device under test, clock clamps and both mixer cores
* ----------------------------------------------------------------------
xdut    lo_p lo_n lod_i_p lod_i_n lod_q_p lod_q_n clk_p clk_n ibias en_i pd_i vddlo 0    lo_buffer_iq
xclp    clk_p   pd_i    0   0   sg13_lv_nmos w=80u l=0.13u ng=16 as=14.6p ad=13.6p ps=96.8u pd=90u
xcln    clk_n   pd_i    0   0   sg13_lv_nmos w=80u l=0.13u ng=16 as=14.6p ad=13.6p ps=96.8u pd=90u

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

* Started off balance, as in the lo_buffer_iq bench.
.ic v(xdut.div_i_p)={vdd} v(xdut.div_i_n)={vdd-0.4}

.option reltol=1e-4 method=gear
.save v(lod_i_p) v(lod_i_n) v(xdut.div_i_p) v(xdut.div_i_n) v(vddlo) i(vddlo)

* ----------------------------------------------------------------------
* run: 20 ns to settle, 10 ns of record
* ----------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 1p 30n 20n 2p

let lid  = v(lod_i_p) - v(lod_i_n)
let did  = v(xdut.div_i_p) - v(xdut.div_i_n)
let psup = -v(vddlo) * i(vddlo)
wrdata divider_free.txt lid did psup

let psup_avg = -1
meas tran psup_avg avg psup from=20n to=30n
if psup_avg ge 0
  let power_mw = 1e3 * psup_avg
  print power_mw
end
.endc
.end
