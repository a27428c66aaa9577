# LO driver wiring load

Every figure here comes from `signoff extract signoff/lo_driver.toml lo_driver` and from `signoff sim signoff/lo_driver.toml driver --samples 0` at each corner, on the extracted layout and with `--schematic`, outside CI.

## 1. Failure

The first drawn lo_driver joined its tracks with Metal3 straps beyond both ends of the NMOS row, so every track ran about 23 um, and the two lod tracks of each row lay 0.3 um apart. DRC and LVS were clean, but the lod edges were far slower than on the schematic. The table below gives the slowest lod edge (10 to 90 percent) as the layout was changed.

| Netlist | lod_p to lod_n | in_p to in_n | tt | ss | ff |
| --- | --- | --- | --- | --- | --- |
| schematic | | | 55.3 ps | 72.3 ps | 44.7 ps |
| first layout | 7.4 fF | 7.5 fF | 65.8 ps | not read | 53.5 ps |
| lod tracks apart | 2.4 fF | 5.2 fF | 61.9 ps | 82.4 ps | 49.8 ps |
| straps in the middle | 1.4 fF | 2.3 fF | 58.2 ps | 77.0 ps | 46.7 ps |

The second layout missed the 80 ps bound of the lod_edge row at ss.

## 2. Cause

Both pairs in the table switch in antiphase, so their coupling loads each side twice over, and the taper that drives in_p and in_n is small. Each PMOS half also has a drain of its own, which adds 3 fF of junction to each phase against the shared drain of the ng=2 device in the schematic.

## 3. Fix

The lod tracks were moved 1.6 um apart in the NMOS row and 4.9 um apart in the PMOS row, the input tracks on the PMOS side of the gate channel 1.0 um apart, and the four straps (lod_p, in_p, in_n, lod_n) over the middle of the rows, which halves the track length. lod_p then carries 11.7 fF of wiring and lod_n 11.2 fF. The split PMOS drains remain, because the two phases are interleaved finger by finger.

## 4. Balance of the two phases

With the driver extracted and every other block on its schematic, the mixer bench at tt without
mismatch passed the RF to the IF at 64.3 dB, against 88.4 dB on the schematic (design note
"Isolation on the extracted quad and driver"). The total wiring of lod_p and lod_n was matched, but
each input coupled to the opposite output unequally: 1.05 fF from in_p to lod_n, whose NMOS track lay
beside the in_p track of the channel, against 0.57 fF from in_n to lod_p. The channel tracks now run
in_n, pd_i, in_p from the NMOS row and in_n, in_p towards the PMOS row, so the track beside each lod
track is its own input, and the lod_p track of the PMOS row lies 0.65 um from its channel edge, as
lod_n does in the NMOS row, and lod_n 1.25 um from the vdd rail, as lod_p is from vss. The table
below gives the extracted couplings (`signoff run signoff/lo_driver.toml`) before and after.

| Coupling | Before | After |
| --- | --- | --- |
| in_p to lod_n | 1.05 fF | 0.53 fF |
| in_n to lod_p | 0.57 fF | 0.46 fF |
| in_p to lod_p | 1.51 fF | 1.88 fF |
| in_n to lod_n | 1.56 fF | 2.17 fF |
| lod_p, total | 11.7 fF | 11.9 fF |
| lod_n, total | 11.2 fF | 11.6 fF |

The slowest lod edge is 58.6 / 77.5 / 47.0 ps at tt / ss / ff, against 58.2 / 77.0 / 46.7 ps before.
