# IF amplifier layout: coupling between the halves

Every figure here comes from `signoff extract` of the if_amp configuration (capacitance only) and from its amp bench (`signoff sim signoff/if_amp.toml amp --corner tt,ss,ff --samples 0`) on the extracted layout and with `--schematic`, outside CI.

## 1. Failure

The first drawn amplifier was clean in DRC and LVS, but the extracted cell gave 10.17 dB at ss, 0.48 dB under the schematic and only 0.17 dB over the 10.0 dB bound of the amp_gain row. Its wiring also coupled each input to the output of its own half, in parallel with the 3.3 um neutralization MIM. The schematic keeps that MIM below the gate-drain capacitance of the pair at ss, so that the input conductance stays positive. The table below gives the couplings and the gain of the first and the final layout.

| Figure | Schematic | First layout | Final layout |
| --- | --- | --- | --- |
| if_p to if_n | | 18.1 fF | 8.9 fF |
| ifa_p to ifa_n | | 14.4 fF | 5.4 fF |
| ifa_p to if_p | | 10.2 fF | 4.1 fF |
| ifa_n to if_n | | 10.5 fF | 4.2 fF |
| gain at tt | 11.60 dB | 11.21 dB | 11.31 dB |
| gain at ss | 10.64 dB | 10.17 dB | 10.31 dB |
| gain at ff | 11.70 dB | 11.39 dB | 11.46 dB |

## 2. Cause

The pair joined the tracks of its two rows with six Metal3 straps at each end, so every track ran the full 39 um between the outer straps. The input and output straps of each half were neighbours 0.4 um apart, and they carried on side by side for another 31 um as risers to the MIMs. The two drain tracks over each pair row were 0.5 um apart and those over each bleed row 0.4 um, and the four gate tracks in the pair channel alternated between the halves at gaps of 0.4 um and 0.8 um.

A capacitance across the inputs or across the outputs loads each side with twice its value. With the coupling capacitors of the input nodes taken out of the extracted netlist, the gain at ss rose by 0.23 dB, and with those of the outputs taken out it rose by 0.11 dB.

## 3. Fix

Each half now has three straps on its own side only, in the order input, source, output from the array outwards. The source strap goes down to the degeneration resistors, so the input and output risers above the pair are 2.4 um apart, and each track runs from its strap across the array only. The drain, gate and source tracks are narrower, the inputs and outputs of the two halves are 0.9 um to 1.2 um apart in the pair and bleed rows, and the Metal4 buses under the small MIMs are 1.6 um apart.

An AC sweep of the amp bench deck from 10 MHz to 20 GHz on the final layout gives a positive differential input conductance at every corner, 8.9 uS at its lowest (at ss) against 9.9 uS on the schematic.
