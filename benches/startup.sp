startup bench: supply ramp with enable high, then LO and RF
* ----------------------------------------------------------------------
* startup.sp   start-up of every self-biased block after a ramp
* ----------------------------------------------------------------------
.include $ROOT/cells/lo_buffer.sp
.include $ROOT/cells/mixer_core.sp
.include $ROOT/cells/rx_mixer.sp

* ----------------------------------------------------------------------
* sources: 1 us supply ramp, enable tied to the supply, LO and RF from 1 us
* ----------------------------------------------------------------------
vdd     vdd     0       pwl(0 0 1u {vdd})
ren     vdd     en      100
iiref   vdd     iref    pwl(0 0 1u 20u)

vrfp    rfs_p   0       sin(0  2.5m 2.4g 1u 0   0)
vrfn    rfs_n   0       sin(0  2.5m 2.4g 1u 0 180)
rrfp    rfs_p   rf_p    50
rrfn    rfs_n   rf_n    50

vlop    los_p   0       sin(0  0.3  2.5g 1u 0   0)
vlon    los_n   0       sin(0  0.3  2.5g 1u 0 180)
rlop    los_p   lo_p    50
rlon    los_n   lo_n    50

* ----------------------------------------------------------------------
* device under test and its load
* ----------------------------------------------------------------------
xdut    rf_p rf_n lo_p lo_n if_p if_n en iref vdd 0    rx_mixer
cifp    if_p    0       300f
cifn    if_n    0       300f

.option reltol=1e-4 method=gear
.save v(rf_p) v(rf_n) v(if_p) v(if_n) v(xdut.g_p) v(xdut.g_n)

* The ramp runs on a 1 ns step, because nothing switches before the LO
* arrives; the LO's own breakpoints then bring the step down. The record
* is the last 20 ns, after 60 ns of LO.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 1n 1.08u 0 1n
let rfd = v(rf_p) - v(rf_n)
let ifd = v(if_p) - v(if_n)
let god = v(xdut.g_p) - v(xdut.g_n)
wrdata startup.txt rfd ifd god
meas tran gate_p max v(xdut.g_p)
meas tran gate_n max v(xdut.g_n)
let gate_peak_v = gate_p
if gate_n > gate_p
  let gate_peak_v = gate_n
end
print gate_peak_v
.endc
.end
