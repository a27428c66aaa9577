# IF amplifier gain tracking in the I/Q pair

The figures come from `signoff sim signoff/mixer_iq.toml if_pair --corner tt,ss,ff --samples 30` on
the schematic (two if_amp on one if_reference, .ac at 100 MHz into 300 fF per side), and from the same
bench with the mismatch of one device group at a time, outside CI.

## 1. Failure

With the beta multiplier, its start-up and the tail diode split out into if_reference and the
amplifier's sizes moved over unchanged, two amplifiers on one reference differed by 0.15, 0.32 and
0.09 dB at the worst of 30 samples at tt, ss and ff, with a sigma of 0.059, 0.127 and 0.035 dB. The
pair's plan needs a sigma under 0.1 dB at every corner, so that the image rejection keeps its margin at
the worst sample.

## 2. Cause

The reference's own mismatch moves both gains together and cancels in the difference. The table below
gives the sigma of the difference with the mismatch of one group alone.

| Group | tt | ss | ff |
| --- | --- | --- | --- |
| Tail, one 70-finger instance | 0.069 dB | 0.147 dB | 0.016 dB |
| Loads | 0.033 dB | 0.040 dB | 0.018 dB |
| Input pair | 0.004 dB | 0.014 dB | 0.017 dB |
| Degeneration, bleed sources, the rest | under 0.007 dB | | |

The tail dominates at ss, where its overdrive is smallest. Splitting it into 7 or 35 instances of the
same total area left about 0.09 dB at ss, so the threshold draw over its area matters as much as the
length draw that a single instance does not average.

## 3. Fix

The tail is fourteen instances of 10 fingers at twice the former width, and the tail diode in
if_reference has 16 fingers at the same 140 to 16 ratio. The loads keep their 1.46 kohm at twice the
area (2 um by 11 um), because the kit scales their mismatch with area. The difference is now 0.090,
0.221 and 0.046 dB at the worst of 30 samples, with a sigma of 0.038, 0.083 and 0.022 dB. A variant
with the same sizes on other instance draws gave 0.099 dB of sigma at ss, so the margin at ss is thin.

The single mixer moves by +0.07, -0.10 and +0.02 dB at tt, ss and ff (8.31, 7.42 and 8.33 dB on a 40 ns
record), inside its gain sigma of 0.18, 0.35 and 0.04 dB. Its reference restarts to 817, 475 and
1271 uA of tail current within 100, 141 and 60 ns, slower than before because the tail gate
capacitance doubled.
