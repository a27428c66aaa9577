# Switch quad strap coupling

Every figure here comes from `signoff extract signoff/switch_quad.toml switch_quad` on layouts drawn by the layout script, capacitance only, outside CI.

## 1. Failure

The first drawn quad joined the tracks of its two rows with six Metal3 straps at each end, in the same order at both ends (g_p, g_n, ifq_p, ifq_n, src_p, src_n from the array outwards). DRC and LVS were clean, but the extracted coupling into the IF nodes was not balanced between the two phases of either drive. The table below gives the couplings that matter for isolation.

| Coupling | First layout | Balanced straps |
| --- | --- | --- |
| g_p to ifq_p | 0.92 fF | 0.81 fF |
| g_n to ifq_p | 3.86 fF | 0.81 fF |
| src_p to ifq_n | 14.3 fF | 11.3 fF |
| src_n to ifq_n | 11.0 fF | 11.1 fF |
| src_p to ifq_p | 14.4 fF | 17.5 fF |
| src_n to ifq_p | 14.6 fF | 17.8 fF |
| g_p total | 30.2 fF | 29.0 fF |
| g_n total | 27.7 fF | 28.8 fF |

A difference between the couplings of an IF node to the two sources or to the two gates passes differential RF or LO to the IF without any mismatch, and it adds to the mismatch leak that already sets the RF-to-IF margin (design note "RF-to-IF isolation margin").

## 2. Cause

Adjacent straps run in parallel over 14 um at a 0.4 um gap, so each pair of neighbours couples by 2 to 3 fF. With one order at both ends, ifq_p had g_n but not g_p beside it, and ifq_n had src_p but not src_n.

## 3. Fix

ifq_p now lies between the two source straps and ifq_n between the two gate straps, and the right end swaps p and n of the outer nets (src_p, ifq_p, src_n, g_p, ifq_n, g_n on the left, src_n, ifq_p, src_p, g_n, ifq_n, g_p on the right). Neighbours at every distance then couple into ifq_p and ifq_n alike, and g_p and g_n carry the same load. The remaining differences (0.3 fF) come from the Metal1 strips inside the rows.

## 4. The strips inside the rows

The whole mixer on the extracted quad still passed the RF to the IF without any mismatch: 67.0 dB
at tt with only the quad extracted, against 88.4 dB on the schematic (design note "Isolation on the
extracted quad and driver"). The drain strip of each unit faces the source strip of the next unit
in its row. In a row that reads the same both ways, the pairs of two different switches cancel, and
only a switch beside itself is left: m1 or m4 beside itself couples its IF node to its own source
(+1), m2 or m3 to the opposite source (-1). Both rows had two pairs of a g_n switch beside itself and
one of a g_p switch (-1 each), so the quad coupled two strip pairs of differential RF into the IF,
the 0.27 fF on each IF node of the table above. The IF tracks had a second fault: ifq_n lay at the
channel edge of both rows, beside one source track only, and ifq_p between two.

The second row now reads m3 m4 m2 m1 m1 m2 m4 m3 (twice), which gives two m1 pairs and one m3 pair
(+1), and each row has five tracks, source, ifq_p, source, ifq_n, source, so both IF tracks lie
between a src_p and a src_n track and a source track lies at the channel edge. The table below gives
the extracted couplings (`signoff extract signoff/switch_quad.toml switch_quad`) before and after.

| Coupling | Before | After |
| --- | --- | --- |
| src_p to ifq_p | 17.50 fF | 22.868 fF |
| src_n to ifq_p | 17.77 fF | 22.869 fF |
| src_p to ifq_n | 11.34 fF | 20.014 fF |
| src_n to ifq_n | 11.08 fF | 20.015 fF |
| g_p to vss | 6.15 fF | 5.987 fF |
| g_n to vss | 5.92 fF | 5.987 fF |

The IF nodes still differ in their common-mode loads (ifq_n lies between the gate straps, ifq_p
between the source straps), which couples no differential RF or LO. With both drawn cells extracted
the mixer bench at tt without mismatch gives 71.7 dB of RF-to-IF and 105.4 dB of LO-to-IF isolation
after the change, against 64.1 dB and 85.3 dB before (`signoff sim signoff/mixer.toml mixer --corner
tt,ss,ff --samples 0`).
