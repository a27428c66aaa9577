# IF amplifier bias mismatch

Sections 1 to 3 come from hand .op and .ac runs of if_amp alone on the schematic, outside CI, with the kit's mismatch libraries at seeds 1 to 30 and a 100 ohm source on each input. Section 4 quotes a `signoff sim` mismatch run of the whole mixer. The scratch decks are not kept in the project.

## 1. Failure

The first cut's gain moved with its supply power over the mismatch samples (correlation 0.95 at ss in the review of the first cut), and its sigma over 30 samples was 0.40 dB at tt, 0.88 dB at ss and 0.13 dB at ff. The amplifier alone shows the same spread. The table below gives its gain at 100 MHz over 30 samples.

| Figure | tt | ss | ff |
| --- | --- | --- | --- |
| Gain sigma | 0.36 dB | 0.80 dB | 0.46 dB |
| Lowest gain | 11.45 dB | 10.25 dB | 9.79 dB |
| Supply current sigma | | 13 percent | |

## 2. Cause

The tail current comes from the beta multiplier through two mirrors, so the threshold and length draws of the few small devices there set it. A 2 mV step on the gate of each device, scaled by the kit's sigma for its area, gave the contributions below at ss. The length term is the kit's 2 nm per instance, which does not shrink with area.

| Device | Size | Gain sigma |
| --- | --- | --- |
| tail diode | one 2 um by 0.3 um finger | 0.53 dB |
| multiplier NMOS | one 2.5 um by 0.13 um finger | 0.45 dB |
| K device | one 10 um by 0.13 um finger | 0.26 dB |
| multiplier PMOS and tail feed | 4 um and 2 um by 0.5 um | 0.13 dB each |
| input pair, tail, loads | | under 0.08 dB each |

The sum of squares is 0.77 dB, against 0.80 dB from the 30 samples. The lowest sample at ff has enough extra tail current to push the pair towards triode, which the bleed sources hold off only at the nominal current.

## 3. Fix

The multiplier runs four 25 uA units in parallel, each NMOS its own instance, so the threshold and length draws average over four. Its resistor is a quarter of the first cut's at the same length, so the current density and the gm of each unit do not move. The tail diode has eight fingers fed with 100 uA, and the tail keeps its 70 fingers. The header is doubled to hold its drop near 30 mV at the larger current. The amplifier's gain sigma over the same 30 seeds is now 0.15 dB at tt, 0.31 dB at ss and 0.06 dB at ff, and its supply current rises by about 0.17 mA at ss. The restart bench still gives 802 / 482 / 1216 uA of tail current at tt / ss / ff, within 90 / 130 / 54 ns (`signoff sim`, schematic).

## 4. Result on the whole mixer

A 30-sample `signoff sim` of the mixer bench at ss (schematic, with the output filter of the design note "RF-to-IF isolation margin") gave a gain sigma of 0.37 dB, with the lowest sample at 6.78 dB against 7.50 dB matched. The rest of the spread comes from the LO buffer and the quad. The figures of every corner are in the datasheet, from the sign-off run.
