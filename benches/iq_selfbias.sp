iq_selfbias bench: phase margin of the self-bias loops behind the divider
* ------------------------------------------------------------------
* iq_selfbias.sp   loop gain of a lo_phase_iq stage1, broken at fb
* ------------------------------------------------------------------
.include $ROOT/cells/lo_buffer_iq.sp
.include $ROOT/cells/mixer_core.sp
.option reltol=1e-4

* supplies, controls and the clock bias current
vvdd   vdd    0   {vdd}
ven    en_i   0   {vdd}
vpd    pd_i   0   0
iibias vdd    ibias 50u

* LO sources, idle
vlop   src_p  0   0
vlon   src_n  0   0
rsp    src_p  lo_p 50
rsn    src_n  lo_n 50

* The whole buffer sets the divider's rest and vbp. One more phase, fed
* from the same divider output as xphase_ip and biased from the same vbp,
* has its loop broken between fb and in. The probe pair is a series
* voltage and a shunt current injection at the same point.
xlo    lo_p lo_n lod_i_p lod_i_n lod_q_p lod_q_n clk_p clk_n ibias en_i pd_i vdd 0   lo_buffer_iq
xtest  xlo.div_i_n in_t fb_t drive_t xlo.vbp en_i pd_i vdd 0   lo_phase_iq
vprobe in_t   fb_t dc 0 ac 1
iprobe 0      in_t dc 0 ac 0

* next stage: a driver into a mixer core on a replica bias, both its inputs
* on the test phase
xdrv   drive_t drive_t lod_t_p lod_t_n en_i pd_i vdd 0   lo_driver
xcore  rf_p rf_n lod_t_p lod_t_n vgb ifq_p ifq_n g_p g_n 0   mixer_core
xrep   iref vgb en_i pd_i vdd 0   replica_bias
iiref  vdd  iref 20u
rrf_p  rf_p 0 50
rrf_n  rf_n 0 50
rcm_p  ifq_p 0 20k
rcm_n  ifq_n 0 20k

.control
set num_threads=1
save v(vdd) v(in_t) v(fb_t) i(vprobe) v(xtest.stage1)

* self-bias point
op
let bias_in = v(in_t)
let bias_out = v(xtest.stage1)
let supply = v(vdd)

* voltage injection
ac dec 40 1e3 1e10
let tv = -v(fb_t)/v(in_t)

* current injection
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1e3 1e10
let ti = i(vprobe)/(1 - i(vprobe))

* Middlebrook combination of both injections
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)

* Sentinels stay in place when a measure fails, so no stale value is printed.
let ugf = -1
let phase_ugf = 1e9
meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_deg at=ugf
let gain_dc = loop_db[0]
let phase_dc = loop_deg[0]
let top = length(loop_db) - 1
let gain_top = loop_db[top]
let bias_ok = (op1.bias_in gt 0.15*op1.supply) and (op1.bias_in lt 0.85*op1.supply) and (abs(op1.bias_in - op1.bias_out) lt 0.01)

let valid = (ugf gt 0) and (abs(phase_dc) lt 20) and (gain_top lt 0) and (gain_dc gt 0) and (phase_ugf lt 1e8) and bias_ok
if valid
  let pm_deg = 180 + phase_ugf
  let ugf_mhz = ugf/1e6
  print pm_deg
  print ugf_mhz
  let loop_gain_db = gain_dc
  print loop_gain_db
else
  echo "iq_selfbias: loop measurement failed, no figure printed"
end
.endc
.end
