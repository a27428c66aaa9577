# Divider common mode from an unbalanced LO

Every figure here comes from `signoff sim signoff/mixer_iq.toml iq` (or the lo_buffer_iq bench where
named) with switch_quad and lo_driver extracted and the other blocks from their schematics, no
mismatch, 300 mV of LO at 5.0 GHz unless named, outside CI, on copies of the tree with each cut.
lo_weak = 1 gives the lo_p source 1 dB less amplitude and 5 degrees of lag, lo_weak = -1 the lo_n
source.

## 1. Failure

The tail-less divider gave 2.6 to 5.3 degrees of I/Q phase error with lo_weak = 1 or -1 at tt and ff,
and up to 4.6 degrees at ss with 150 mV of LO. The image rejection fell to 26.7 to 32.7 dB at tt.

## 2. Cause

An unbalanced LO carries a common mode at 5 GHz on both clock gates. The clock devices of the
tail-less latches had their sources on vss, so that common mode set the current of each latch at its
edges. It rose at the master's edges and fell at the slave's, or the reverse, so the two latches
switched with different delays. The chains behind the divider then turned the I/Q amplitude
difference into delay as well, about half a degree per percent at tt.

## 3. Fix

The table below gives the cuts that were run. The last is the divider in cells/.

| Cut | Worst image rejection, lo_weak = 1 or -1, tt / ss / ff | Lower channel gain at ss, 300 / 150 mV of LO | Power at tt, 300 mV | Verdict |
| --- | --- | --- | --- | --- |
| Tail-less | 26.7 dB at tt | 6.36 / 6.04 dB | 8.16 mW | fails the unbalanced LO |
| A 24 um by 0.25 um tail for each latch, 400 uA each | 1.05 to 1.64 degrees of gate phase error (lo_buffer_iq bench) | gate LO at ss fell from 352 to 262 mV at 150 mV of LO and 5.167 GHz | | each tail's mismatch lies between I and Q, and with no LO the divider stopped at ff |
| One tail for all four clock devices, two 48 um by 1 um units (800 uA), 1.6 kohm loads | 40.9 / 36.5 / 37.3 dB, each with 600 mV of LO | 5.52 / 4.87 dB | 7.46 mW | gain margin at ss under 1 dB |
| Three tail units (1.2 mA), 1.6 kohm loads | 31.3 dB at ss with 600 mV of LO | 6.25 / 6.14 dB | 7.93 mW | little margin with the unbalanced LO at ss |
| Three tail units (1.2 mA), 1.2 kohm loads | 42.2 / 36.9 / 49.7 dB at 300 mV, 34.5 dB at ss with 600 mV | 6.17 / 5.94 dB | 7.97 mW | stopped dividing on fast devices at 1.08 V and 85 C with 150 mV of LO |
| As above, data and cross-coupled pairs 0.2 um long | 43.8 / 40.3 / 50.9 dB at 300 mV, 37.7 dB at ss with 600 mV | 5.95 / 5.60 dB | 7.95 mW | kept |

The shared tail takes the common mode on the tail node, and a tail current error is common to I and
Q. The tail's drain voltage (0.17 V at tt, 0.10 V at ss, 0.22 V at ff in the lo_buffer_iq bench with
50 uA of clock bias) is taken from the latch swing, so at ss the gate LO fell. Three tail units with
1.2 kohm loads restored most of the gain at ss. That cut then stopped dividing on fast devices at
1.08 V and 85 C with 150 mV of LO at 5.167 GHz: its latches settled to a balanced state with no
swing at their outputs, with 145 mV on the tail (a scratch deck of the whole pair from the shared-tail
review, 50 ns, no initial condition). The pairs at 0.2 um, lengthened for their mismatch (design note
"I/Q phase under mismatch", section 7), have a lower threshold in this kit, and the same deck then
gives 691 mV peak to peak at the divider outputs. The row iq_gain_fast_low_supply holds that case
(6.64 dB).

## 4. Slow corner

At ss the clock bias from if_reference is 33.7 uA rather than 50 uA (iq_bias_start bench), because the
constant-gm reference follows the devices at -40 C. The divider's tail and the chain bias scale with
it. The lo_buffer_iq bench at ss with the two-unit tail and an ideal clock bias of 35, 40, 50 and
70 uA gave 257, 319, 400 and 443 mV of gate LO. With three units the pair at ss gives 279 mV of gate
LO at 300 mV of LO, against 376 mV for the tail-less divider, and 5.94 dB of gain at 150 mV of LO.

## 5. Mismatch

The shared tail also cut the phase spread. Over the 30 fixed seeds of `make iq-mismatch` at tt the
phase sigma fell from 2.20 degrees (tail-less) to 1.36 degrees (two tail units, 1.6 kohm) and 1.18
degrees (three units at 1.2 kohm) and 1.04 degrees (the kept cut, doc/iq_mismatch.md). The two-unit
cut missed the RF-to-IF isolation at the worst sample (34.3 dB against 36 dB), the kept cut gives
38.3 dB.
