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

Two attempts are recorded. The first cut of the pair gave the figures above. A copy with every chain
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

## 4. Status

No fix is applied. The threshold term halves with four times the gate area of stage1, the taper and
the clock devices, which loads the divider and raises the chain power above its 1.5 mW share, so it
needs a power trade against the pair's 10 mW row. The image rejection at the worst of 30 samples stays
an unmet row of `make iq-mismatch` (doc/iq_mismatch.md) and is listed in signoff/pending.
