# Isolation on the extracted quad and driver

The figures here come from runs of the whole mixer configuration on this version, outside CI unless
the sign-off run is named: the sign-off run `signoff run signoff/mixer.toml` (switch_quad and
lo_driver extracted by Magic, capacitance only) and `signoff sim signoff/mixer.toml mixer wake sleep
startup selfbias restart rest --schematic` (every block from its schematic), with the same rows,
corners and 30 fixed-seed samples. Hand runs of the mixer bench at tt without mismatch, each with
only one of the two cells extracted (a copy of the configuration with the other cell's layout key
removed, deleted after the run), split the cause.

## 1. Failure

The first whole-mixer run on the drawn cells met every row, but the LO-to-IF isolation moved by
more than 0.5 dB against the schematic, and without mismatch both isolations fell far below the
schematic's. The table below gives the figures of that run (first drawn layout), at tt without
mismatch.

| Extracted cells | LO-to-IF | RF-to-IF | Gain |
| --- | --- | --- | --- |
| none (schematic) | 137.9 dB | 88.4 dB | 8.15 dB |
| lo_driver only | 138.2 dB | 64.3 dB | 8.15 dB |
| switch_quad only | 109.2 dB | 67.0 dB | 8.22 dB |
| both | 85.3 dB | 64.1 dB | 8.22 dB |

## 2. Cause

On the schematic the two LO phases and the four switches are exact copies, so both leaks cancel to
the simulator's floor. Each drawn cell had one unbalanced coupling. In the driver each input coupled
to the opposite output unequally (1.05 fF from in_p to lod_n, 0.57 fF from in_n to lod_p), which
leaves a duty and phase difference between the phases; the design note "LO phase balance" shows that
such a difference passes the RF straight through the quad. In the quad the strip pairs of a switch
beside itself did not cancel, which coupled 0.27 fF of differential RF onto each IF node, and ifq_n
lay at the channel edge of both rows. The design notes "LO driver wiring load" and "Switch quad strap
coupling" give the extracted couplings.

## 3. Fix

Both layouts were changed (the two notes named above). With both cells extracted the mixer bench
at tt without mismatch now gives 105.4 dB of LO-to-IF and 71.7 dB of RF-to-IF isolation, against
85.3 dB and 64.1 dB with the first drawn layout.

Under mismatch the random thresholds of the units and buffer devices set both leaks. The table below
gives the isolation rows at the worst of 30 samples after the fix.

| Figure | Schematic | Extracted |
| --- | --- | --- |
| LO-to-IF, worst of 30, tt / ss / ff | 70.6 / 74.7 / 67.2 dB | 65.7 / 69.2 / 63.3 dB |
| RF-to-IF, worst of 30, tt / ss / ff | 43.7 / 45.0 / 44.1 dB | 44.8 / 44.3 / 45.7 dB |
| LO-to-IF, tt, no mismatch | 137.9 dB | 105.4 dB |
| RF-to-IF, tt, no mismatch | 88.4 dB | 71.7 dB |

The worst RF-to-IF sample moves by 1.6 dB at most and the worst LO-to-IF sample by 3.9 to 5.5 dB,
which is still 27 dB over the 36 dB of the project's rows. The worst samples are not the same in
the two runs (sample 4 in both for RF-to-IF, but sample 10 on the schematic and sample 4 extracted for
LO-to-IF, and sample 3 against sample 6 for the gain), so the runs are compared by their worst
figure and spread, not sample by sample. No row needs a further fix.
