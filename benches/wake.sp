wake bench: enable to settled gain, from the power-down state
* ----------------------------------------------------------------------
* wake.sp   wake-up time and gate peak from power-down
* ----------------------------------------------------------------------
.include $ROOT/cells/lo_buffer.sp
.include $ROOT/cells/mixer_core.sp
.include $ROOT/cells/rx_mixer.sp

* asleep=0 starts enabled (the settled run), asleep=1 starts in power-down
* with iref off, and both step to the enabled state at 10 ns.
.param asleep = 0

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

vlop    los_p   0       sin(0  0.3  2.5g 0 0   0)
vlon    los_n   0       sin(0  0.3  2.5g 0 0 180)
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

* ----------------------------------------------------------------------
* settled run from the enabled operating point, then the wake run
* ----------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 2p 70n 49n 4p
let rfd = v(rf_p) - v(rf_n)
let ifd = v(if_p) - v(if_n)
wrdata wake_settled.txt rfd ifd

alterparam asleep = 1
reset
tran 2p 250n 0 4p
let rfd = v(rf_p) - v(rf_n)
let ifd = v(if_p) - v(if_n)
wrdata wake.txt rfd ifd
meas tran gate_p max v(xdut.g_p)
meas tran gate_n max v(xdut.g_n)
let gate_peak_v = gate_p
if gate_n > gate_p
  let gate_peak_v = gate_n
end
print gate_peak_v
.endc
.end
