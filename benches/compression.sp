compression bench: conversion gain at -45 dBm and at rf_dbm in one run
* ----------------------------------------------------------------------
* compression.sp   gain of the whole mixer at two RF levels
* ----------------------------------------------------------------------
.include $ROOT/cells/lo_buffer.sp
.include $ROOT/cells/mixer_core.sp
.include $ROOT/cells/rx_mixer.sp

* RF levels are available power into the 100 ohm differential source, so
* each 50 ohm source carries sqrt(0.2) * 10^(dBm / 20) V (2.5 mV at
* -45 dBm). The first run is at small_dbm, the second at rf_dbm.
.param rf_dbm    = -10
.param small_dbm = -45
.param large     = 0
.param large_dbm = {rf_dbm}
.param level_dbm = {large ? large_dbm : small_dbm}
.param rf_amp    = {sqrt(0.2) * pow(10, level_dbm / 20)}

* ----------------------------------------------------------------------
* sources
* ----------------------------------------------------------------------
vdd     vdd     0       {vdd}
ven     en_src  0       {vdd}
ren     en_src  en      100
iiref   vdd     iref    20u

vrfp    rfs_p   0       sin(0  {rf_amp}  2.4g 0 0   0)
vrfn    rfs_n   0       sin(0  {rf_amp}  2.4g 0 0 180)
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
.save v(rfs_p) v(rfs_n) v(rf_p) v(rf_n) v(xdut.ifq_p) v(xdut.ifq_n)
+ v(xdut.xif.ifa_p) v(xdut.xif.ifa_n) v(if_p) v(if_n)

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
let rfsd = v(rfs_p) - v(rfs_n)
let rfd  = v(rf_p) - v(rf_n)
let drd  = v(xdut.ifq_p) - v(xdut.ifq_n)
let ampd = v(xdut.xif.ifa_p) - v(xdut.xif.ifa_n)
let ifd  = v(if_p) - v(if_n)
wrdata compression_small.txt rfsd rfd drd ampd ifd

alterparam large = 1
reset
tran 2p 40n 28n 4p
let rfsd = v(rfs_p) - v(rfs_n)
let rfd  = v(rf_p) - v(rf_n)
let drd  = v(xdut.ifq_p) - v(xdut.ifq_n)
let ampd = v(xdut.xif.ifa_p) - v(xdut.xif.ifa_n)
let ifd  = v(if_p) - v(if_n)
wrdata compression_large.txt rfsd rfd drd ampd ifd
.endc
.end
