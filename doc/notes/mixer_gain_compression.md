# Gain compression of the single mixer

## Failure

At -10 dBm into the 100 ohm differential source the conversion gain falls by more than the 1 dB that the row gain_compression of signoff/mixer_linearity.toml allows. The compression bench with the quad, the driver, the IF amplifier and its reference extracted gave the figures below.

| Corner | Gain at -45 dBm | Gain at -10 dBm | Drop | Drop in the IF amplifier |
| --- | --- | --- | --- | --- |
| tt | 8.47 dB | 7.22 dB | 1.25 dB | 1.19 dB |
| ss | 7.56 dB | 5.34 dB | 2.22 dB | 2.11 dB |
| ff | 8.56 dB | 6.56 dB | 2.01 dB | 1.94 dB |

## Cause

The quad and its coupling capacitors lose less than 0.1 dB. The loss is in the IF amplifier. At -10 dBm about 242 mV of differential RF reaches the pins, and the amplifier's inputs swing by 125 mV on each side. The pair's gate-to-source voltage then moves between 0.44 V and 0.67 V at tt and between 0.46 V and 0.70 V at ss, so one side nearly cuts off at each peak. The 12 ohm of degeneration is small against the pair's 1/gm of about 300 ohm and does not widen that range. At tt the output also swings by 285 mV on each side about 0.76 V, which brings the pair to a drain-to-source voltage of 0.15 V at the lower peak. At ss the pair keeps 0.29 V there, so ss is set by the input alone. These levels come from a probe copy of the compression deck at tt and ss.

## Attempts

Each attempt changed cells/if_amp.sp in a copy of the tree and ran the compression bench at tt, ss and ff with every block from its schematic. The unchanged schematic gives 8.24, 7.38 and 8.26 dB at -45 dBm and drops of 1.36, 2.46 and 2.03 dB.

| Attempt | Change | Gain at -45 dBm, tt / ss / ff | Drop, tt / ss / ff |
| --- | --- | --- | --- |
| 1 | degeneration about 150 ohm, loads 2.1 kohm, bleed 55 percent of the pair current | 5.48 / 3.92 / 5.91 dB | 0.66 / 1.02 / 0.71 dB |
| 2 | bleed 45 percent, for output headroom | 8.04 / 6.54 / 8.54 dB | 1.59 / 2.48 / 1.38 dB |
| 3 | degeneration about 270 ohm, loads 2.9 kohm, bleed 65 percent | 3.76 / 1.21 / 4.71 dB | 0.51 / 0.11 / 0.40 dB |

Degeneration holds the drop near 1 dB only where the gain at ss falls under the 4 dB limit of the specification, because the larger loads that would restore the gain lower the output pole with the filter capacitors and eat the headroom at 1.08 V. More bleed current helps only at ff, where the output headroom sets the drop.

## Where it stands

The row stays on the pending list with the extracted figures above. Holding the gain and a -10 dBm compression point together needs a wider linear input range at the same transconductance, that is more pair current at a lower current density at ss, or an IF stage that takes current from the quad instead of voltage. Both change the amplifier's power and bias, so they are left for a version of their own.
