two_tone bench: IF tones and third-order products of the whole mixer
* ----------------------------------------------------------------------
* two_tone.sp   two RF tones 10 MHz apart into the whole mixer
* ----------------------------------------------------------------------
.include $ROOT/cells/lo_buffer.sp
.include $ROOT/cells/mixer_core.sp
.include $ROOT/cells/rx_mixer.sp

* Each tone carries rf_dbm of available power into the 100 ohm
* differential source, sqrt(0.2) * 10^(dBm / 20) V on each 50 ohm source.
* With the LO at 2.5 GHz the IF tones fall at 100 and 90 MHz and the
* third-order products at 110 and 80 MHz, all whole in 100 ns.
* rf_dbm stands alone in braces, because signoff sets only a parameter
* that the deck uses that way.
.param rf_dbm   = -25
.param rf1_hz   = 2.40e9
.param rf2_hz   = 2.41e9
.param lo_hz    = 2.5e9
.param tone_dbm = {rf_dbm}
.param rf_amp   = {sqrt(0.2) * pow(10, tone_dbm / 20)}
.csparam rf1_freq     = {rf1_hz}
.csparam rf2_freq     = {rf2_hz}
.csparam quad_lo_freq = {lo_hz}

* ----------------------------------------------------------------------
* sources
* ----------------------------------------------------------------------
vdd     vdd     0       {vdd}
ven     en_src  0       {vdd}
ren     en_src  en      100
iiref   vdd     iref    20u

vrf1p   rfs_p   mid_p   sin(0  {rf_amp}  {rf1_hz} 0 0   0)
vrf2p   mid_p   0       sin(0  {rf_amp}  {rf2_hz} 0 0   0)
vrf1n   rfs_n   mid_n   sin(0  {rf_amp}  {rf1_hz} 0 0 180)
vrf2n   mid_n   0       sin(0  {rf_amp}  {rf2_hz} 0 0 180)
rrfp    rfs_p   rf_p    50
rrfn    rfs_n   rf_n    50

vlop    los_p   0       sin(0  0.3  {lo_hz} 0 0   0)
vlon    los_n   0       sin(0  0.3  {lo_hz} 0 0 180)
rlop    los_p   lo_p    50
rlon    los_n   lo_n    50

* ----------------------------------------------------------------------
* device under test and its load
* ----------------------------------------------------------------------
xdut    rf_p rf_n lo_p lo_n if_p if_n en iref vdd 0    rx_mixer
cifp    if_p    0       300f
cifn    if_n    0       300f

.option reltol=1e-4 method=gear
.save v(rfs_p) v(rfs_n) v(rf_p) v(rf_n) v(if_p) v(if_n)

* ----------------------------------------------------------------------
* run: 140 ns to settle, 100 ns of record (one period of the 10 MHz grid)
* ----------------------------------------------------------------------
* At ss the tones still settle by a few hundredths of a dB after 40 ns,
* which puts skirts near -50 dBc on the product lines, so the record
* waits 140 ns. It starts 2 ns early, because the drift of the window is
* read against the nanosecond before it.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 2p 240n 138n 4p
let rfsd       = v(rfs_p) - v(rfs_n)
let rfd        = v(rf_p) - v(rf_n)
let ifd        = v(if_p) - v(if_n)
let rf1_hz     = 0 * time + rf1_freq
let rf2_hz     = 0 * time + rf2_freq
let quad_lo_hz = 0 * time + quad_lo_freq
wrdata two_tone.txt rfsd rfd ifd rf1_hz rf2_hz quad_lo_hz
.endc
.end
