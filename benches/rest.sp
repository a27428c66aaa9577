rest bench: enabled with no LO, rest state of the LO chain
* ----------------------------------------------------------------------
* rest.sp   operating point with enable high and both LO inputs at 0 V
* ----------------------------------------------------------------------
* With no LO each first stage rests at its own trip point and the skewed
* second stage must rest high, so that lod rests at vdd and the first LO
* edge pulls the quad gates down. A mismatch draw between the two stages
* that flips this would boost the gates instead.
.include $ROOT/cells/lo_buffer.sp
.include $ROOT/cells/mixer_core.sp
.include $ROOT/cells/rx_mixer.sp

vdd     vdd     0       {vdd}
ven     en_src  0       {vdd}
ren     en_src  en      100
iiref   vdd     iref    20u

* RF and LO sources at rest, 50 ohm each
rrfp    rf_p    0       50
rrfn    rf_n    0       50
rlop    lo_p    0       50
rlon    lo_n    0       50

xdut    rf_p rf_n lo_p lo_n if_p if_n en iref vdd 0    rx_mixer
cifp    if_p    0       300f
cifn    if_n    0       300f

.control
set num_threads=1
option numdgt=12
op
let stage2_p = v(xdut.xlo.xphase_p.stage2)
let stage2_n = v(xdut.xlo.xphase_n.stage2)
let lod_p = v(xdut.lod_p)
let lod_n = v(xdut.lod_n)
let lod_min = lod_p
if lod_n < lod_p
  let lod_min = lod_n
end
print stage2_p stage2_n lod_p lod_n lod_min
.endc
.end
