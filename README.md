# pumice-quad

pumice-quad is a 2.4 GHz receive downconversion mixer IP for the duty-cycled radio of a low-power
transceiver. It is built in IHP SG13G2 with sg13_lv devices only and works from 1.08 V to 1.32 V over
-40 C to 85 C. A double-balanced passive quad of gate-driven NMOS switches, driven by a self-biased
CMOS LO buffer and biased by a replica that makes the gate bias track the threshold, feeds a
degenerated IF amplifier. Its main figure is a conversion gain of 7.5 dB to 8.3 dB that holds across
corners without trim while the radio sleeps between packets and wakes on demand in under 70 ns.
doc/datasheet.md is its datasheet.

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
-40 C, wcs passives) and ff (1.32 V, 85 C, bcs passives). Each cell gives the schematic, the extracted
and the model's figure, from these runs of this version:

- schematic: `signoff sim signoff/mixer.toml mixer wake sleep startup selfbias restart rest
  --schematic`, every block from its schematic, on the same cells and benches before the model was added;
- extracted: `signoff run signoff/mixer.toml`, which ended SIGNOFF PASS, with switch_quad and
  lo_driver from their layouts extracted by Magic (capacitance only);
- model: the conversion-matrix model bench of the extracted run, from block runs at each corner.

A dash marks a figure that the source does not give. Isolation is read at the worst of 30 fixed-seed
mismatch samples.

| Row | Limit | tt | ss | ff |
| --- | --- | --- | --- | --- |
| Conversion gain | at least 4 dB | 8.15 / 8.24 / 8.26 dB | 7.42 / 7.52 / 7.53 dB | 8.24 / 8.32 / 8.37 dB |
| Gain spread over the corners | at most 3 dB (stretch 2 dB) | 0.82 / 0.80 / 0.84 dB | | |
| LO-to-IF isolation, worst of 30 | at least 30 dB | 70.6 / 65.7 / - dB | | |
| RF-to-IF isolation, worst of 30 | at least 30 dB | 43.7 / 44.8 / - dB | | |
| Wake-up to within 1 dB of settled gain | at most 300 ns | 42.5 / 42.5 / - ns | 67.5 / 65.0 / - ns | 30 / 30 / - ns |
| Active power | at most 10 mW | 4.61 / 4.72 / - mW | | |
| Power-down current | at most 5 uA | | | 0.71 / 0.71 / - uA |
| Model against transistors | within 1 dB | | 0.022 dB at tt, 0.018 dB at ss, 0.044 dB at ff | |
| Noise figure, DSB, model estimate from .noise | at most 12 dB (stretch) | - / - / 11.57 dB | - / - / 11.09 dB | - / - / 12.44 dB |

Every binding row and every row of the project's own is met at tt, ss and ff in both runs. The
noise-figure stretch target is missed at ff by 0.44 dB, where the IF amplifier makes 87 percent of
the output noise (design note "Noise figure at the fast corner"); a stretch row gates nothing. The
datasheet gives the project's own rows (gate peaks, reference restart, LO range, rest state, isolation
margin and gain at the worst sample at every corner), the mismatch spread, the model's terms and CPU
time, the noise breakdown, the sweeps and the layouts.

## 3. Model

The model (pumice_quad/model.py) takes the gate waveform from a run of the mixer with its LO alone,
the conductance and capacitance of every terminal pair of the extracted quad from .ac runs at 128 steps
of that waveform, the IF amplifier's input admittance, gain and output noise from .ac and .noise runs,
and the fixed elements of the ring at the kit's values for the corner. It solves the nodal equations
over nine LO sidebands on each side. No term is fitted to the whole mixer. `make sweeps` uses it for
the band, the IF, the LO amplitude and temperature (doc/sweeps.md).

The table below gives the CPU time of one corner, single-threaded, in the model bench of the extracted
run: the model's block runs and solution, against the mixer bench on transistors that it predicts.

| Corner | Model | Mixer bench on transistors |
| --- | --- | --- |
| tt | 29.9 s | 55.9 s |
| ss | 31.2 s | 53.1 s |
| ff | 28.9 s | 56.1 s |

## 4. Running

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

On a clean clone of this version with an empty HOME, `bash .ci/run` took 866 s of wall time on 8
cores: 149 Python tests, the drawings, the rule script and the three sign-off runs, each ending SIGNOFF
PASS, of which the mixer's spec check took 790 s and its two planted faults 26 s.

## 5. Open items

signoff/pending is empty: every row of the specification is built and met, and the model and both
planted circuit faults are in place. Not run or not checked: antenna rules, density rules and wire
resistance (the sign-off extracts capacitance only); if_amp, replica_bias and power_down are not
drawn, so every row of the mixer simulates them from their schematics, and the sign-off report labels
the mixer's rows "met on the schematic" for that reason; mismatch is not simulated in the
configurations of the two drawn cells, in the model bench or in the crossings. The noise figure is an
estimate, because ngspice has no periodic noise analysis.
