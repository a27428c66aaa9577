# Isolation on the extracted quad and driver

The figures here come from two runs of the whole mixer configuration on this version: the sign-off
run `signoff run signoff/mixer.toml` (switch_quad and lo_driver extracted by Magic, capacitance
only) and `signoff sim signoff/mixer.toml mixer wake sleep startup selfbias restart rest --schematic`
(every block from its schematic), with the same rows, corners and 30 fixed-seed samples. Two more
hand runs of the mixer bench at tt without mismatch, each with only one of the two cells extracted
(a copy of the configuration with the other cell's layout key removed, deleted after the run),
split the cause.

## 1. What moved

The conversion gain, wake time, power and the rows of the IF amplifier's reference move by less than
0.1 dB, 0.1 mW or not at all. The LO-to-IF isolation moves by more than 0.5 dB. The table below gives
the isolation rows at the worst of 30 samples, and the matched figures at tt.

| Figure | Schematic | Extracted |
| --- | --- | --- |
| LO-to-IF, worst of 30, tt / ss / ff | 70.6 / 74.7 / 67.2 dB | 63.4 / 66.6 / 61.1 dB |
| RF-to-IF, worst of 30, tt / ss / ff | 43.7 / 45.0 / 44.1 dB | 44.6 / 44.0 / 45.5 dB |
| LO-to-IF, tt, no mismatch | 137.9 dB | 85.3 dB |
| RF-to-IF, tt, no mismatch | 88.4 dB | 64.1 dB |
| LO amplitude at the gates, tt, no mismatch | 568 mV | 550 mV |

## 2. Cause

The two hand runs at tt without mismatch put the two moves in different cells.

| Extracted cells | LO-to-IF | RF-to-IF | Gain |
| --- | --- | --- | --- |
| none (schematic) | 137.9 dB | 88.4 dB | 8.15 dB |
| lo_driver only | 138.2 dB | 64.3 dB | 8.15 dB |
| switch_quad only | 109.2 dB | 67.0 dB | 8.22 dB |
| both | 85.3 dB | 64.1 dB | 8.22 dB |

On the schematic the two LO phases and the four switches are exact copies, so both leaks cancel to
the simulator's floor. The drawn driver's wiring is matched in total (11.7 fF on lod_p against
11.3 fF on lod_n), but its coupling from each input to the opposite output is not (0.57 fF from in_n
to lod_p, 1.05 fF from in_p to lod_n), which leaves a duty and phase difference of a fraction of a
picosecond between the phases. The design note "LO phase balance" shows that such a difference
passes the RF straight through the quad, so the RF-to-IF isolation falls to the 64 dB that the
driver alone gives. The quad's extracted wiring adds a small fixed imbalance between the switches,
through which the LO leaks once the driver's phases differ as well. Under mismatch the random
thresholds of the units and buffer devices dominate both leaks: the worst RF-to-IF sample moves by
1.4 dB at most, and the worst LO-to-IF sample by 6 to 8 dB, still 25 dB over the 36 dB of the
project's rows.

## 3. Fix

None is needed for the rows: every isolation row holds with 8 dB or more over 36 dB on the extracted
cells at every corner. A layout that mirrors the input wiring of the two phases as well as their
outputs would bring the matched figures back towards the schematic's, but it would not move the
worst sample, which mismatch sets.
