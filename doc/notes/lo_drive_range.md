# LO drive range

Sections 1 to 3 come from hand runs outside CI on the schematic: `signoff sim` of the mixer bench with its `lo_amp` parameter set by `--at`, and scratch decks of the LO chain alone (the two LO stages and the taper into the driver, an .ac run of the first stage into the second, and an .op of the rest state). The scratch decks are not kept in the project. Section 4 names the rows that now hold the range.

## 1. Failure

The review of the first cut ran the mixer bench with less LO than the benches' 300 mV on each source. At ss (1.08 V, -40 C) the LO chain stopped toggling below about 250 mV, and the mixer failed outright rather than losing a little gain. The table below gives the first cut at ss.

| LO on each source | Gain | Gate LO | Supply power |
| --- | --- | --- | --- |
| 150 mV | -45.3 dB | 0.35 mV | 1.12 mW |
| 200 mV | -19.1 dB | 7.05 mV | 1.31 mW |
| 600 mV | 7.41 dB | 494 mV | 2.79 mW |

## 2. Cause

With no LO the self-biased first stage rests at its own trip point, and the skewed second stage rests 40 to 46 mV above it, so that lod rests at vdd (design note "LO second stage skew"). Under LO the second stage must swing through the taper's trip point, which sits below its rest level by the skew times the second stage's gain. At ss the first stage, 6 um and 12 um at 0.2 um, has a small-signal gain of only 1.7 into the second stage at 2.5 GHz, because both devices sit near threshold at -40 C and 1.08 V. With 150 mV on the source the chain at ss gave 0.455 V peak to peak on stage1 and 0.52 V on stage2, centred at 0.88 V, so the taper output moved by 0.03 V and lod did not toggle. At 200 mV the drive was 0.42 V peak to peak and lod moved by 0.03 V; at 250 mV the chain toggled.

## 3. Fix

The first stage is four times wider (24 um NMOS and 48 um PMOS at 0.2 um, with a 24 um foot switch), which raises its gain at 2.5 GHz into the second stage as below. The input capacitor grows from 216 fF to 0.87 pF, so that the larger gate still keeps 75 to 88 percent of the LO at the input node, and the feedback resistor halves to 26 kohm so that the self-bias loop keeps its time constant and the wake time. The second stage is 1.5 times wider (4.5 um NMOS at 0.13 um, 12 um PMOS at 0.2 um) so that it drives the taper through its trip point at ss. The skew that sets the rest state stays positive at every corner.

| Figure | First cut ss / tt / ff | Now ss / tt / ff |
| --- | --- | --- |
| First stage gain at 2.5 GHz into the second stage | 1.69 / 2.82 / 3.18 | 3.32 / 5.35 / 5.84 |
| Share of the LO kept at the first stage input | 0.86 / 0.82 / 0.78 | 0.88 / 0.81 / 0.75 |
| Second stage skew over the first stage trip point | 44.5 / 46.2 / 32.1 mV | 39.8 / 38.4 / 20.2 mV |

The chain alone at ss now toggles fully from 120 mV on the source (lod 1.15 V peak to peak), toggles in part at 100 mV (lod 0.22 V) and fails at 80 mV, about 2 dB under the 150 mV end of the range. The table below gives the mixer bench (`signoff sim`, schematic, matched).

| Corner | Gain at 150 / 200 / 600 mV | Supply power at 150 / 200 / 600 mV |
| --- | --- | --- |
| ss | 7.46 / 7.43 / 7.40 dB | 2.92 / 3.02 / 3.12 mW |
| tt | 8.16 / 8.16 / 8.14 dB | 4.92 / 4.80 / 4.42 mW |
| ff | 8.24 / 8.24 / 8.24 dB | 8.16 / 7.89 / 6.49 mW |

The price is supply power. At tt with 300 mV of LO the mixer draws 4.61 mW against 3.95 mW with the first cut's buffer and the same IF amplifier and filter (two hand runs of `signoff sim` of the mixer bench on the schematic, one with the earlier lo_buffer subcircuit put back), and at 150 mV 4.92 against 3.92 mW: the wider first stages draw their trip-point current from the supply, which is largest at ff and at the low end of the LO range, where the stages spend most time near their trip points. The other benches on the schematic still meet their rows: wake 67.5 / 42.5 / 30 ns at ss / tt / ff, gate_peak_wake 1.128 V, gate_peak_late_lo 1.129 V, start-up gain no lower than 7.40 dB, self-bias phase margin 84.9 / 88.3 / 88.7 degrees, sleep current 0.71 uA at ff, and a tail current of 482 / 802 / 1216 uA within 130 / 90 / 54 ns after restart.

## 4. Rows

The row gain_lo_range runs the mixer bench with 150 mV and with 600 mV on each LO source at tt, ss and ff and holds the gain to the specification's 4 dB. The rest state has its own bench (rest, an operating point with enable high and the LO inputs at rest) and the row lo_rest_state, which holds the lower of lod_p and lod_n above 1.0 V at the worst of 30 mismatch samples at tt, ss and ff. In the scratch run of that bench over the same 30 seeds, lod sat at vdd at every sample and corner, and the lowest second stage rest level was 1.035 / 1.045 / 0.862 V at ss / tt / ff. The figures of the sign-off run are in the datasheet.
