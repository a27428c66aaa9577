# I/Q phase under mismatch

The figures come from `signoff sim` of the lo_buffer_iq bench at tt with `--samples 10` on the schematic, 300 mV of LO at 5.0 GHz, outside CI. phase_deg is the lag of the Q gate LO behind the I gate LO, and div_phase_deg the same at the divider outputs.

## 1. Failure

The budget is about 1 degree at the worst of 30 samples for the divider and 0.5 ps of sigma for the chains and drivers together. The table below gives the ten samples.

| Figure | Sigma | Range |
| --- | --- | --- |
| phase_deg | 1.71 degrees | 87.81 to 93.38 degrees |
| div_phase_deg | 0.78 degrees | 88.68 to 91.06 degrees |
| phase_deg less div_phase_deg | 1.35 degrees (1.5 ps) | -1.14 to 2.84 degrees |

Both parts miss their share. The chains and drivers give about three times their 0.5 ps, and the divider about 1.3 degrees at the worst of ten samples with 6 um2 clock devices.

## 2. Cause

Each lod edge follows stage1, whose devices are 3 um and 5 um at 0.13 um, the taper at 4 um and 10 um, and the drawn lo_driver. The coupling and self-bias remove the offsets of stage1 and the taper from the duty, but not the mismatch of their drive strength, which moves the rising and the falling edges by different delays. The drivers take part of the same sigma, as the LO phase mismatch of the single mixer showed for lod_p against lod_n.

## 3. Attempts

The first cut of the pair gave the figures above. A copy with every chain
and divider device split into 2 to 4 separate instances of the same total size, to average the kit's
length draw, gave a phase sigma of 2.16 degrees over the same 10 samples (divider alone 0.59 degree),
so the threshold term over the device area dominates. Runs with the mismatch of one group at a time
(`mm_ok=0` on every other instance, 10 samples at tt) gave the sigmas below.

| Group | Phase sigma at the gates |
| --- | --- |
| Divider | 0.94 degree |
| Stage1 of the four phases | 0.97 degree |
| Tapers with their footers | 1.09 degrees |
| lo_driver, drawn | 0.37 degree |
| Chain bias | under 0.01 degree |

In the whole pair, `signoff sim signoff/mixer_iq.toml iq --corner tt --samples 30` gave 7 of 30
samples under 30 dB of image rejection, the lowest 23.5 dB at a phase error of 7.6 degrees.

## 4. Fix

The cause was found with matched runs of the lo_buffer_iq bench holding many copies of the buffer, each on its own LO sources, with one device offset by three sigma of the kit's draw (threshold as a series gate source, length as 6 nm). The table below gives the largest one-sigma shares of phase_deg at tt for one device of one phase or of the master latch, on the first cut.

| Device | Threshold | Length |
| --- | --- | --- |
| Stage1 PMOS (xp1) | 0.25 degree | 0.53 degree |
| Stage1 NMOS (xn1) | 0.23 degree | 0.03 degree |
| Taper PMOS (xp3) | 0.05 degree | 0.39 degree |
| Taper NMOS (xn3) | 0.14 degree | 0.04 degree |
| Master track clock device (xm_ckt) | 0.44 degree | 0.07 degree |
| Master data device, each | 0.31 degree | 0.10 degree |
| Master hold clock device and cross pair, each | under 0.06 degree | under 0.02 degree |
| Master load, 1 percent of width | 0.18 degree | |

The shares add to 1.83 degrees over the whole buffer against the 1.71 degrees measured. In the phases the PMOS length term leads, because the threshold of this kit changes steeply with length near 0.13 um, so 2 nm of stage1 PMOS length acts like about 6 mV of threshold. The split copy of section 3 lost this gain because its single-finger instances added drain diffusion and slowed each phase by 18 ps.

The fix averages the length draw at the same gate and diffusion area, so the divider load, the chain power and the matched waveforms stay as they were. The table below lists the changes.

| Device | First cut | Fix |
| --- | --- | --- |
| xp1, stage1 PMOS | one 5 um device, ng=2 | four 1.25 um instances, ng=2 |
| xpbias, vbp diode | one 2.5 um device | two 1.25 um instances, ng=2, one unit per two of xp1 |
| xp3, taper PMOS | one 10 um device, ng=2 | four 2.5 um instances, ng=2 |
| Divider data devices | one 6 um device, ng=2 | two 3 um instances, ng=2 |
| Divider loads (rppd) | 1 um by 6 um | 1.5 um by 9.1 um |

A stage1 PMOS at 0.2 um (two 2.5 um instances, with the vbp diode at 0.2 um) cuts its share by about three, but its lower gain at ss dropped the gate LO there to 311 mV and 270 mV at 150 mV of LO (5.0 GHz and 5.167 GHz), 17 and 20 percent below the first cut. Larger clock devices and data devices halve their threshold shares, but they load the clock nodes and the divider outputs, and a larger input capacitor to restore the clock swing passes more LO to the clock gates in power-down. Neither is applied.

## 5. Results

Every run below is `signoff sim signoff/mixer_iq.toml lo_buffer_iq` with lo_driver extracted. The table below gives the mismatch runs, 10 samples at 300 mV of LO and 5.0 GHz.

| Version | Corner | phase_deg sigma | phase_deg range | div_phase_deg sigma | Run folder |
| --- | --- | --- | --- | --- | --- |
| First cut | tt | 1.71 degrees | 87.81 to 93.38 degrees | 0.78 degree | build/work_lo/sim_final_mc |
| Stage1 PMOS at 0.2 um | tt | 1.41 degrees | 87.46 to 91.46 degrees | 0.63 degree | build/work_ph/sim_final_tt_mc |
| Stage1 PMOS at 0.2 um | ss | 0.94 degree | 88.43 to 90.93 degrees | 0.65 degree | build/work_ph/sim_final_ss_mc |

The fix as applied was not run with mismatch. The offset shares above give it about 1.3 to 1.5 degrees at tt, against 1.2 degrees for 30 dB of image rejection at the worst of 30 samples, so the image rejection row stays unmet. The 0.2 um runs were made on the tree without the divider header and with 80 um clamps (design note "Divider current in power-down"), the first cut on the tree before that change.

The matched runs of the fix (`--corner tt,ss,ff --at lo_amp=0.15,0.6 --at lo_hz=5e9,5.167e9`, build/work_ph/sim_final2_sweep) divided by two at every point. The table below gives phase_deg and the I gate LO.

| Corner | 150 mV, 5.0 GHz | 150 mV, 5.167 GHz | 600 mV, 5.0 GHz | 600 mV, 5.167 GHz |
| --- | --- | --- | --- | --- |
| tt | 89.91 degrees, 551 mV | 89.91 degrees, 548 mV | 89.96 degrees, 554 mV | 89.97 degrees, 551 mV |
| ss | 89.76 degrees, 387 mV | 89.91 degrees, 352 mV | 89.96 degrees, 446 mV | 90.00 degrees, 427 mV |
| ff | 89.96 degrees, 602 mV | 89.95 degrees, 600 mV | 89.98 degrees, 606 mV | 89.98 degrees, 604 mV |

The gate LO is within 5 percent of the first cut at every point. The ss point at 150 mV and 5.0 GHz is 0.24 degree from 90, where the first cut gave 89.81 degrees. The supply power at tt is 4.93 mW at 150 mV and 5.63 mW at 600 mV of LO, as in the first cut. The power-down current was not run after the fix, which leaves the power-down path unchanged.

## 6. Status before the shared tail

Four versions are recorded: the first cut, every device split into single-finger instances, the
stage1 PMOS at 0.2 um, and the fix above. In the whole pair the fix gave, over 30 samples at tt
(`make iq-mismatch`, doc/iq_mismatch.md), a phase sigma of 2.2 degrees and an image rejection of
29.9 dB at the worst sample (sample 15), 0.05 dB under the 30 dB row, against 28.0 dB for the tree
before the fix on the same command. The runs at ss and ff were not made on this version. The
remaining lever is area in the divider's clock and data devices and in stage1, priced in clock swing,
divider load and chain power, and the row stays in signoff/pending.

## 7. After the shared tail

The divider with one tail for its four clock devices (design note "Divider common mode from an
unbalanced LO") also cut the spread. The group runs of the note "Where the I/Q phase spread lies"
(section 3) then placed most of the divider's share, and at ss most of the whole, in its
minimum-length data and cross-coupled pairs. Those pairs were lengthened to 0.2 um at 2.3 times the
area, which loads the divider outputs and costs gate LO at ss (226 mV against 279 mV with 300 mV of
LO, iq bench at ss) but keeps 5.60 dB of gain there at 150 mV of LO. The table below gives the
versions run over the 30 fixed seeds of `signoff sim mismatch/iq_mismatch.toml iq --samples 30` on
the pair, with switch_quad and lo_driver extracted.

| Version | Corner | Phase sigma | Image rejection, worst of 30 | RF-to-IF isolation, worst of 30 |
| --- | --- | --- | --- | --- |
| Tail-less, the fix of section 4 | tt / ss / ff | 2.20 / 2.02 / 1.72 degrees | 29.9 / 28.3 / 32.1 dB | 37.7 / 39.0 / - dB |
| Shared tail, two units, 1.6 kohm loads | tt | 1.36 degrees | 31.4 dB | 34.3 dB |
| Shared tail, three units, 1.2 kohm loads | tt / ss / ff | 1.18 / 1.31 / 1.00 degrees | 31.8 / 29.7 / 34.5 dB | 38.1 / 39.0 / 42.3 dB |
| As above, data and cross-coupled pairs at 0.2 um | tt / ss / ff | 1.04 / 1.06 / 1.11 degrees | 32.9 / 33.6 / 32.8 dB | 38.3 / 41.1 / 39.9 dB |

The last version is the one in cells/. Its figures are those of doc/iq_mismatch.md. The longer
pairs cut the sigma at tt and ss, where the divider's share is largest, but not at ff (1.00 to 1.11
degrees, within the 13 percent standard error of a 30-sample sigma), and the worst sample at ff fell
from 34.5 to 32.8 dB. The phase sigma
of 0.8 degree that the quadrature plan targets is not reached at any corner, and the remaining
spread lies in the chains behind the divider at tt and in both at ss.
