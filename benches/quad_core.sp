quad bench: mixer_core with replica_bias under an ideal LO drive
* ----------------------------------------------------------------------
* quad_core.sp   quad gain against the model's drive
* ----------------------------------------------------------------------
.include $ROOT/cells/mixer_core.sp
.include $ROOT/cells/replica_bias.sp

* The LO is a 50 ps trapezoid behind 30 ohm, the drive that the sizing
* model assumes, so the quad is judged apart from the LO buffer.
.param tedge=50p rdrv=30

* ----------------------------------------------------------------------
* sources
* ----------------------------------------------------------------------
vdd     vdd     0       {vdd}
ven     en_i    0       {vdd}
vpd     pd_i    0       0
iiref   vdd     iref    20u

vrfp    rfs_p   0       sin(0  2.5m 2.4g 0 0   0)
vrfn    rfs_n   0       sin(0  2.5m 2.4g 0 0 180)
rrfp    rfs_p   rf_p    50
rrfn    rfs_n   rf_n    50

vlop    lods_p  0       pulse(0 {vdd}    0 {tedge} {tedge} {200p-tedge} 400p)
vlon    lods_n  0       pulse(0 {vdd} 200p {tedge} {tedge} {200p-tedge} 400p)
rdp     lods_p  lod_p   {rdrv}
rdn     lods_n  lod_n   {rdrv}

* ----------------------------------------------------------------------
* quad and the IF amplifier's input as its load
* ----------------------------------------------------------------------
xrep    iref vgb en_i pd_i vdd 0                               replica_bias
xcore   rf_p rf_n lod_p lod_n vgb ifq_p ifq_n g_p g_n 0        mixer_core
cwp     ifq_p   0       8f
cwn     ifq_n   0       8f
cifp    ifq_p   amp_p   0.5p
cifn    ifq_n   amp_n   0.5p
cap_p   amp_p   0       50f
cap_n   amp_n   0       50f
rap     amp_p   0       100k
ran     amp_n   0       100k

.ic v(g_p)={0.8*vdd/2} v(g_n)={0.8*vdd/2}
.option reltol=1e-4 method=gear
.save v(rf_p) v(rf_n) v(ifq_p) v(ifq_n) v(g_p) v(g_n) v(vgb)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 1p 90n 49n 2p
let rfd = v(rf_p) - v(rf_n)
let ifd = v(ifq_p) - v(ifq_n)
let god = v(g_p) - v(g_n)
wrdata quad.txt rfd ifd god
meas tran vgb_v avg v(vgb) from=50n to=90n
print vgb_v
.endc
.end
