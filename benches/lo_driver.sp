driver bench: lo_driver into the Cg and quad gate load
* ----------------------------------------------------------------------
* lo_driver.sp   final LO inverters into their real load
* ----------------------------------------------------------------------
.include $ROOT/cells/mixer_core.sp
.include $ROOT/cells/switch_quad.sp
.include $ROOT/cells/replica_bias.sp

* The driver is fed by a copy of the lo_phase taper (xn3, xp3), whose
* input comes from 40 ps pulses behind 300 ohm, near the output
* resistance of the stage before it.
.param tedge=40p rsrc=300

* ----------------------------------------------------------------------
* sources
* ----------------------------------------------------------------------
vdd     vdd     0       {vdd}
ven     en_i    0       {vdd}
vpd     pd_i    0       0
iiref   vdd     iref    20u

vstp    stgs_p  0       pulse({vdd} 0    0 {tedge} {tedge} {200p-tedge} 400p)
vstn    stgs_n  0       pulse({vdd} 0 200p {tedge} {tedge} {200p-tedge} 400p)
rstp    stgs_p  stage_p {rsrc}
rstn    stgs_n  stage_n {rsrc}

* ----------------------------------------------------------------------
* taper, as in lo_phase
* ----------------------------------------------------------------------
xn3p    drive_p stage_p 0   0   sg13_lv_nmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u  pd=7.68u
xp3p    drive_p stage_p vdd vdd sg13_lv_pmos w=9.5u l=0.13u ng=1 as=3.23p ad=3.23p ps=19.68u pd=19.68u
xn3n    drive_n stage_n 0   0   sg13_lv_nmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u  pd=7.68u
xp3n    drive_n stage_n vdd vdd sg13_lv_pmos w=9.5u l=0.13u ng=1 as=3.23p ad=3.23p ps=19.68u pd=19.68u
cwdp    drive_p 0       4f
cwdn    drive_n 0       4f

* ----------------------------------------------------------------------
* driver and its load: Cg, Rb and the quad gates of mixer_core
* ----------------------------------------------------------------------
xdut    drive_p drive_n lod_p lod_n en_i pd_i vdd 0            lo_driver
xrep    iref vgb en_i pd_i vdd 0                               replica_bias
xcore   rf_p rf_n lod_p lod_n vgb ifq_p ifq_n g_p g_n 0        mixer_core
rrfp    rf_p    0       50
rrfn    rf_n    0       50
cifp    ifq_p   0       0.5p
cifn    ifq_n   0       0.5p

.ic v(g_p)={0.8*vdd/2} v(g_n)={0.8*vdd/2}
.option reltol=1e-4 method=gear
.save v(lod_p) v(lod_n) v(vdd)

* Edges are read over the last five LO periods, after the gates have
* settled near vgb. The record may start inside an edge, so each edge is
* taken from the second 10 percent crossing to the 90 percent crossing of
* the same or of the next count, whichever is the edge.
.control
set num_threads=1
tran 1p 6n 4n 1p

let share_p = v(lod_p)/v(vdd)
let share_n = v(lod_n)/v(vdd)
let sentinel = -1
let rise_p_same = sentinel
let rise_p_next = sentinel
let fall_p_same = sentinel
let fall_p_next = sentinel
let rise_n_same = sentinel
let rise_n_next = sentinel
let fall_n_same = sentinel
let fall_n_next = sentinel
let high_p = sentinel
let high_n = sentinel
meas tran rise_p_same trig share_p val=0.1 rise=2 targ share_p val=0.9 rise=2
meas tran rise_p_next trig share_p val=0.1 rise=2 targ share_p val=0.9 rise=3
meas tran fall_p_same trig share_p val=0.9 fall=2 targ share_p val=0.1 fall=2
meas tran fall_p_next trig share_p val=0.9 fall=2 targ share_p val=0.1 fall=3
meas tran rise_n_same trig share_n val=0.1 rise=2 targ share_n val=0.9 rise=2
meas tran rise_n_next trig share_n val=0.1 rise=2 targ share_n val=0.9 rise=3
meas tran fall_n_same trig share_n val=0.9 fall=2 targ share_n val=0.1 fall=2
meas tran fall_n_next trig share_n val=0.9 fall=2 targ share_n val=0.1 fall=3
meas tran high_p trig share_p val=0.5 rise=1 targ share_p val=0.5 fall=1
meas tran high_n trig share_n val=0.5 rise=1 targ share_n val=0.5 fall=1

* One of each pair is the edge, at 0 to 200 ps, and the other is negative
* or a whole period longer.
let rise_p = (rise_p_same gt 0)*rise_p_same + (rise_p_same le 0)*rise_p_next
let fall_p = (fall_p_same gt 0)*fall_p_same + (fall_p_same le 0)*fall_p_next
let rise_n = (rise_n_same gt 0)*rise_n_same + (rise_n_same le 0)*rise_n_next
let fall_n = (fall_n_same gt 0)*fall_n_same + (fall_n_same le 0)*fall_n_next
let edges_ok = (rise_p gt 0) and (rise_p lt 200e-12) and (fall_p gt 0) and (fall_p lt 200e-12) and (rise_n gt 0) and (rise_n lt 200e-12) and (fall_n gt 0) and (fall_n lt 200e-12)

* A high time read from a rise to an earlier fall is minus the low time.
let valid = edges_ok and (high_p gt -400e-12) and (high_n gt -400e-12) and (high_p ne 0) and (high_n ne 0)
if valid
  if high_p lt 0
    let high_p = high_p + 400e-12
  end
  if high_n lt 0
    let high_n = high_n + 400e-12
  end
  let slowest = rise_p
  if fall_p gt slowest
    let slowest = fall_p
  end
  if rise_n gt slowest
    let slowest = rise_n
  end
  if fall_n gt slowest
    let slowest = fall_n
  end
  let lod_edge_ps = 1e12*slowest
  let lod_rise_p_ps = 1e12*rise_p
  let lod_fall_p_ps = 1e12*fall_p
  let lod_rise_n_ps = 1e12*rise_n
  let lod_fall_n_ps = 1e12*fall_n
  let lod_duty_p_pct = 100*high_p/400e-12
  let lod_duty_n_pct = 100*high_n/400e-12
  print lod_edge_ps
  print lod_rise_p_ps lod_fall_p_ps lod_rise_n_ps lod_fall_n_ps
  print lod_duty_p_pct lod_duty_n_pct
else
  echo "lo_driver: an edge was not found, no figure printed"
end
.endc
.end
