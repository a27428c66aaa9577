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
