mixer bench: conversion gain, isolation, power at one corner
* ----------------------------------------------------------------------
* mixer.sp   whole mixer, enabled, LO and RF applied
* ----------------------------------------------------------------------
.include $ROOT/cells/lo_buffer.sp
.include $ROOT/cells/mixer_core.sp
.include $ROOT/cells/rx_mixer.sp

* ----------------------------------------------------------------------
* sources
* ----------------------------------------------------------------------
vdd     vdd     0       {vdd}
ven     en_src  0       {vdd}
ren     en_src  en      100
iiref   vdd     iref    20u

* RF, 2.5 mV on each antiphase 50 ohm source
vrfp    rfs_p   0       sin(0  2.5m 2.4g 0 0   0)
vrfn    rfs_n   0       sin(0  2.5m 2.4g 0 0 180)
rrfp    rfs_p   rf_p    50
rrfn    rfs_n   rf_n    50

* LO on each antiphase 50 ohm source, 300 mV unless a row sets lo_amp
.param lo_amp = 0.3
vlop    los_p   0       sin(0  {lo_amp}  2.5g 0 0   0)
vlon    los_n   0       sin(0  {lo_amp}  2.5g 0 0 180)
rlop    los_p   lo_p    50
rlon    los_n   lo_n    50

* ----------------------------------------------------------------------
* device under test and its load
* ----------------------------------------------------------------------
xdut    rf_p rf_n lo_p lo_n if_p if_n en iref vdd 0    rx_mixer
cifp    if_p    0       300f
cifn    if_n    0       300f

.option reltol=1e-4 method=gear
.save v(rf_p) v(rf_n) v(if_p) v(if_n) v(xdut.g_p) v(xdut.g_n) v(vdd) i(vdd) i(vrfp) i(vrfn)

* ----------------------------------------------------------------------
* run: 50 ns to settle, 20 ns of record (two IF periods)
* ----------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 2p 70n 49n 4p
let rfd  = v(rf_p) - v(rf_n)
let ifd  = v(if_p) - v(if_n)
let god  = v(xdut.g_p) - v(xdut.g_n)
let psup = -v(vdd) * i(vdd)
let ird  = (i(vrfn) - i(vrfp)) / 2
wrdata mixer.txt rfd ifd god psup ird
meas tran gate_p max v(xdut.g_p)
meas tran gate_n max v(xdut.g_n)
let gate_peak_v = gate_p
if gate_n > gate_p
  let gate_peak_v = gate_n
end
print gate_peak_v
.endc
.end
