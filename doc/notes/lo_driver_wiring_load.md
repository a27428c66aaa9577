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
