# pumice-quad

pumice-quad is a 2.4 GHz receive downconversion mixer IP for the duty-cycled radio of a low-power
transceiver. It is built in IHP SG13G2 with sg13_lv devices only and works from 1.08 V to 1.32 V over
-40 C to 85 C. A double-balanced passive quad of gate-driven NMOS switches, driven by a self-biased
CMOS LO buffer and biased by a replica that makes the gate bias track the threshold, feeds a
degenerated IF amplifier. Its main figure is a conversion gain of 7.5 dB to 8.3 dB that holds across
corners without trim while the radio sleeps between packets and wakes on demand in under 70 ns.
A second product, the I/Q pair rx_mixer_iq (section 3), builds two such quads on one LO buffer that
divides a 5 GHz LO by two. doc/datasheet.md is the datasheet of both.

## 1. Block diagram

The signal runs from left to right. switch_quad and lo_driver are drawn and extracted, and the other
blocks are hand-written SPICE simulated from their schematics.

```
              lo_p lo_n                                   iref
                 |                                          |
          +------v------+  lod_p/n   Cg    g_p/n    Rb +----v---------+
          |  lo_buffer  |-----------||------+----------| replica_bias | vgb
          |  lo_driver  |                   |          +--------------+
          +-------------+                   |
  rf_p --||-- src_p --+-------------------+ | +-- ifq_p --||-- ifa_p --+-----------+
  rf_n --||-- src_n --+   switch_quad     +-+-+-- ifq_n --||-- ifa_n --+  if_amp   +-- if_p, if_n
        Crf           |   4 x 8 sg13_lv_nmos |      Cif               +-----------+   300 fF each
                   Rcm to vss (rhigh) on all four ring nodes
  en ---> power_down ---> en_i, pd_i, charge_i, charge_n to the blocks, clamps on g_p and g_n
```

## 2. Results

The table below gives the rows of the specification at the corners tt (1.20 V, 27 C), ss (1.08 V,
-40 C, wcs passives) and ff (1.32 V, 85 C, bcs passives). Each cell gives the extracted and the model's
figure from `signoff run signoff/mixer.toml` of this version, which ended SIGNOFF PASS, with
switch_quad and lo_driver from their layouts extracted by Magic (capacitance only), the other blocks
from their schematics, and the model from block runs at each corner. A dash marks a figure that the
model does not give. Isolation is read at the worst of 30 fixed-seed mismatch samples. The schematic
figures of the previous version, before the IF reference was split out, are in the datasheet.

| Row | Limit | tt | ss | ff |
| --- | --- | --- | --- | --- |
| Conversion gain | at least 4 dB | 8.31 / 8.34 dB | 7.42 / 7.44 dB | 8.33 / 8.38 dB |
| Gain spread over the corners | at most 3 dB (stretch 2 dB) | 0.91 dB | | |
| LO-to-IF isolation, worst of 30 | at least 30 dB | 65.8 / - dB | 69.8 / - dB | 63.0 / - dB |
| RF-to-IF isolation, worst of 30 | at least 30 dB | 43.9 / - dB | 44.0 / - dB | 44.7 / - dB |
| Gain at the worst of 30 samples | at least 4 dB | 7.90 dB | 6.62 dB | 8.05 dB |
| Wake-up to within 1 dB of settled gain | at most 300 ns | 42.5 ns | 65.0 ns | 30 ns |
| Active power | at most 10 mW | 4.74 mW | | |
| Power-down current | at most 5 uA | | | 0.73 uA |
| Model against transistors | within 1 dB | 0.022 dB | 0.016 dB | 0.053 dB |
| Noise figure, DSB, model estimate from .noise | at most 12 dB (stretch) | 11.52 dB | 11.14 dB | 12.37 dB |

The locked isolation rows are judged at tt; the rows of the project's own hold them with 6 dB of
margin at ss and ff. Every binding row and every row of the project's own is met. The noise-figure
stretch target is missed at ff by 0.37 dB, where the IF amplifier makes most of the output noise
(design note "Noise figure at the fast corner"); a stretch row gates nothing. Against the previous
version the gain moved by +0.07, -0.10 and +0.01 dB at tt, ss and ff, inside the gain sigma, because
the IF amplifier's tail and loads were resized for the I/Q pair (design note "IF amplifier gain
tracking in the I/Q pair").

## 3. I/Q pair

rx_mixer_iq is a quadrature downconverter for a low-IF receiver. Two switch quads, I and Q, take the RF
from the same pins, each through its own Crf, and one LO buffer drives them 90 degrees apart. The LO
pins take twice the LO frequency (5.000 to 5.167 GHz over the band), and a current-mode-logic
divide-by-two of two latches on one shared tail makes the quadrature. The shared tail takes the 5 GHz
common mode of an unbalanced LO off the latch currents. Each of its four outputs goes through a
coupled stage with a set bias and a coupled, self-biased taper into one of two drawn lo_driver cells.
The two IF amplifiers share one if_reference and its tail diode, so their gains track. The Q output lags
the I output by 90 degrees for an RF below the LO.

```
                 lo_p lo_n (5.0 GHz)
                      |
        +-------------v--------------+
        | lo_buffer_iq               |   lod_i_p/n   +--------------+  ifq_i  +--------+
        |  Cin, clock bias           |---------------| mixer_core I |--------| if_amp |-- if_i_p, if_i_n
        |  lo_divider (CML, /2)      |               +--------------+        +--------+
        |  4 x lo_phase_iq           |   lod_q_p/n   +--------------+  ifq_q  +--------+
        |  2 x lo_driver             |---------------| mixer_core Q |--------| if_amp |-- if_q_p, if_q_n
        +----------------------------+               +--------------+        +--------+
  rf_p, rf_n ------------------------------------------> both cores (each its own Crf)
  iref -> replica_bias -> vgb to both cores   if_reference -> both tails, clk_bias to the divider
  en -> power_down_iq -> every block, clamps on both quads' gates and on the divider's clock gates
```

The table below gives the pair at tt, ss and ff from `signoff run signoff/mixer_iq.toml` in the CI run
of this version (`bash .ci/run` on a clean clone), which ended SIGNOFF PASS (switch_quad and lo_driver
extracted, the other blocks schematic), and the mismatch spread from `make iq-mismatch`
(doc/iq_mismatch.md), which runs 30 fixed-seed samples at each corner outside CI. The image rejection
is that of ideal combining of the two IF outputs, with LO sources in antiphase and of equal amplitude
unless a row says otherwise. No row of the pair is locked: its limits are those of the single mixer
carried to each channel and the targets of the pair's plans.

| Figure | Limit | tt | ss | ff |
| --- | --- | --- | --- | --- |
| Gain, I / Q channel | at least 4 dB | 7.49 / 7.49 dB | 5.95 / 5.96 dB | 7.69 / 7.69 dB |
| Lower channel gain, band edge (RF 2.4835 GHz) | at least 4 dB | 7.49 dB | 5.68 dB | 7.68 dB |
| Lower channel gain, 150 / 600 mV of LO | at least 4 dB | 7.49 / 7.49 dB | 5.60 / 6.08 dB | 7.69 / 7.69 dB |
| Lower channel gain at 1.08 V, 150 mV of LO at 5.167 GHz | at least 4 dB | | | 6.64 dB |
| Image rejection, matched | at least 40 dB | 75.0 dB | 58.9 dB | 73.9 dB |
| Gain imbalance / phase error, matched | | 0.001 dB / -0.02 deg | 0.010 dB / -0.11 deg | 0.001 dB / 0.02 deg |
| Image rejection, one LO source 1 dB weaker and 5 degrees late, worse source | at least 30 dB | 43.8 dB | 40.3 dB | 50.9 dB |
| Image rejection, worst of 30 (CI at tt) | at least 30 dB | 32.9 dB | 33.6 dB | 32.8 dB |
| Phase error / gain imbalance sigma over 30 samples | target 0.8 deg | 1.04 deg / 0.039 dB | 1.06 deg / 0.099 dB | 1.11 deg / 0.035 dB |
| IF amplifier gain difference, worst of 30 | at most 0.25 dB | 0.090 dB | 0.221 dB | 0.046 dB |
| LO-to-IF isolation, worst of 30, lower channel | at least 30 dB (36 dB margin) | 72.4 dB | 75.9 dB | 66.8 dB |
| RF-to-IF isolation, worst of 30, lower channel | at least 30 dB (36 dB margin) | 38.3 dB | 41.1 dB | 39.9 dB |
| Wake-up of both channels | at most 300 ns | 50 ns | 92.5 ns | 40 ns |
| Supply power at 150 / 300 / 600 mV of LO | at most 10 mW at tt | 7.86 / 7.95 / 8.01 mW | 3.71 / 4.02 / 4.20 mW | 11.58 / 11.61 / 11.66 mW |
| Power-down current, 600 mV of LO running | at most 5 uA | | | 1.62 uA |
| Divider gate stress in power-down | at most 1.32 V | | | 1.19 V |
| Gain 30 ns after a late LO / gate peak | at least 4 dB / at most 1.32 V | 7.48 dB / 1.10 V | 5.82 dB / 1.05 V | 7.76 dB / 1.10 V |
| Stage1 self-bias phase margin | at least 45 deg | 82 deg | 99 deg | 76 deg |
| Bias error 100 ns after a 1 us ramp | at most 10 percent | 0.8 % | 2.1 % | 0.3 % |

The power at ss and ff and the 30-sample figures at ss and ff come from `make iq-mismatch`, which
also runs the matched iq benches at every corner; every other figure comes from the CI run. Every row of
signoff/mixer_iq.toml is met. The four clock devices of the divider share one tail, so an unbalanced
LO from a real balun leaves at least 40 dB of image rejection at 300 mV (37.7 dB at ss with 600 mV,
datasheet section 14.3). Under mismatch the I/Q phase sigma is 1.04 to 1.11 degrees, above the 0.8
degree that the quadrature plan ("Quadrature accuracy of the I/Q pair") targets, which is listed in signoff/pending.
The power at ff (11.6 mW) is above the 10 mW that the single mixer's row sets at tt, and is given for
the integrator's budget.

## 4. Model

The model (pumice_quad/model.py) takes the gate waveform from a run of the mixer with its LO alone,
the conductance and capacitance of every terminal pair of the extracted quad from .ac runs at 128 steps
of that waveform, the IF amplifier's input admittance, gain and output noise from .ac and .noise runs,
and the fixed elements of the ring at the kit's values for the corner. It solves the nodal equations
over nine LO sidebands on each side. No term is fitted to the whole mixer. `make sweeps` uses it for
the band, the IF, the LO amplitude and temperature (doc/sweeps.md).

The table below gives the CPU time of one corner, single-threaded, in the model bench of the previous
version's extracted run, on an otherwise idle machine: the model's block runs and solution, against the
mixer bench on transistors (then with a 40 ns record) that it predicts.

| Corner | Model | Mixer bench on transistors |
| --- | --- | --- |
| tt | 29.9 s | 55.9 s |
| ss | 31.2 s | 53.1 s |
| ff | 28.9 s | 56.1 s |

## 5. Running

The sign-off command `signoff` is a tool that this project needs. It is installed on the build
machines and is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failure is on the list in signoff/pending.

The command below runs the Python tests, draws the layouts, measures two of the kit's rules with the
project's own script, then runs `signoff run` on every configuration in signoff/ and prints
signoff/pending. It is the test command of CI.

    make test

| Target | What it does |
| --- | --- |
| `make typical` | the whole mixer at tt, with its figures |
| `make bench BENCH=wake CORNER=ss` | one bench at one corner |
| `make sweeps` | the model over the band, the IF, the LO amplitude and temperature, outside CI, into doc/sweeps.md |
| `make crossings` | every bench at the five crossings of the specified ranges, outside CI, into doc/crossings.md |
| `make mismatch` | lowest, mean, sigma and highest of the mixer bench's figures over the last sign-off run's samples |
| `make plots` | the PNGs of doc/ from the last sign-off run, `make sweeps` and `make gds` (needs matplotlib) |
| `make triode-fit`, `make sizing` | the switch unit's triode fit, and the corner table, width study and isolation budget |
| `make typical-iq` | the I/Q pair's iq bench at tt, with its figures |
| `make iq-mismatch` | the pair's iq bench at 30 samples at tt, ss and ff, outside CI, into doc/iq_mismatch.md |

On a clean clone of this version with an empty HOME, `bash .ci/run` took 1524 s of wall time on 8
cores and 10262 CPU seconds (171.0 CPU minutes, user 10208 s plus sys 53 s, as `/usr/bin/time`
reports them), with nothing else running: 185 Python tests, the drawings, the rule script and the
four sign-off runs, each ending SIGNOFF PASS. On 2 cores the same CPU time gives about 86 minutes
of wall time, inside CI's 120. The image rejection of the pair at 30 samples runs in CI at tt; at ss
and ff (about 40 CPU minutes a corner) it runs outside CI by `make iq-mismatch`, because with them the
whole would pass 200 CPU minutes.

## 6. Open items

signoff/pending lists what the I/Q pair leaves open: the I/Q phase sigma over 30 samples (1.04 to
1.11 degrees against the 0.8 degree of the quadrature plan), so the image rejection at the worst
sample is 32.8 to 33.6 dB, over the 30 dB row and under the 35 dB target. Four versions are recorded
in the design note "I/Q phase under mismatch". Every row of the specification is met, and every
configuration in signoff/ ends SIGNOFF PASS.

Not run or not checked: antenna rules, density rules and wire resistance (the sign-off extracts
capacitance only); only switch_quad and lo_driver are drawn, so every other block is simulated from
its schematic, and the sign-off reports label those rows "met on the schematic"; mismatch is not
simulated in the configurations of the two drawn cells, in the model bench or in the crossings; the
crossings were not run on the I/Q pair, except fast devices at 1.08 V and 85 C with 150 mV of LO,
which is a row; the pair's mismatch runs are at 300 mV of LO only, and the unbalanced LO at 600 mV and
the wake-up with 150 mV of LO were run once outside CI (datasheet, sections 14.3 and 14.5); the
divider and the chains are not drawn, so the pair's systematic I/Q phase is a schematic figure with
estimated wire loads; the taper's self-bias loop in each phase of the pair has no
port to break in a bench, and its stability rests on a hand analysis (doc/design_review.rst, section
6). The noise figure is an estimate, because ngspice has no periodic noise analysis. The datasheet
still lacks linearity, input impedance and area (gap G1 of the design review), which later work adds.
