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

## 3. Status

No fix is applied. Larger stage1 and taper devices load the divider and cost chain power, which is at the 1.5 mW target already. The 30-sample run and a split of the chain sigma between stage1, taper and driver come next.
