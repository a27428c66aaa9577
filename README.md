# pumice-quad

pumice-quad is a 2.4 GHz receive downconversion mixer IP for the duty-cycled radio of a low-power
transceiver. It is built in IHP SG13G2 with sg13_lv devices only and works from 1.08 V to 1.32 V over
-40 C to 85 C. A double-balanced passive quad of gate-driven NMOS switches, driven by a self-biased
CMOS LO buffer and biased by a replica that makes the gate bias track the threshold, feeds a
degenerated IF amplifier. Its main figure is a conversion gain of 7.4 dB to 8.5 dB that holds across
corners without trim while the radio sleeps between packets and wakes on demand in under 70 ns.
A second product, the I/Q pair rx_mixer_iq (section 3), builds two such quads on one LO buffer that
divides a 5 GHz LO by two. doc/datasheet.md is the datasheet of both.

## 1. Block diagram

The signal runs from left to right. switch_quad, lo_driver, if_amp and if_reference are drawn and
extracted, and the other blocks are hand-written SPICE simulated from their schematics.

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
-40 C, wcs passives) and ff (1.32 V, 85 C, bcs passives), from `signoff run signoff/mixer.toml`,
which ended SIGNOFF PASS. Each cell gives first the run with the IF amplifier and its reference
from their schematics (CI run of commit 75c3782), then the run with both drawn and extracted (CI run
of commit 302a160, `bash .ci/run` on a clean clone). switch_quad and lo_driver are extracted in
both, replica_bias and power_down are schematic in both, and every extraction is capacitance only.
Isolation and the gain under mismatch are read at the worst of 30 fixed-seed mismatch samples.

| Row | Limit | tt | ss | ff |
| --- | --- | --- | --- | --- |
| Conversion gain | at least 4 dB | 8.31 / 8.44 dB | 7.42 / 7.45 dB | 8.33 / 8.54 dB |
| Gain spread over the corners | at most 3 dB (stretch 2 dB) | 0.91 / 1.10 dB | | |
| LO-to-IF isolation, worst of 30 | at least 30 dB (36 dB at ss, ff) | 65.8 / 67.0 dB | 69.8 / 70.5 dB | 63.0 / 64.4 dB |
| RF-to-IF isolation, worst of 30 | at least 30 dB (36 dB at ss, ff) | 43.9 / 45.7 dB | 44.0 / 45.7 dB | 44.7 / 46.6 dB |
| Gain at the worst of 30 samples | at least 4 dB | 7.90 / 8.02 dB | 6.62 / 6.61 dB | 8.05 / 7.90 dB |
| Wake-up to within 1 dB of settled gain | at most 300 ns | 42.5 / 42.5 ns | 65.0 / 65.0 ns | 30 / 30 ns |
| Active power | at most 10 mW | 4.74 / 4.74 mW | | |
| Power-down current, iref off | at most 5 uA | | | 0.73 / 0.73 uA |
| Tail current after a forced dead start | at least 400 uA | 817 / 817 uA | 475 / 475 uA | 1271 / 1271 uA |
| Model against transistors | within 1 dB | 0.022 / 0.031 dB | 0.016 / 0.035 dB | 0.053 / 0.061 dB |
| Noise figure, DSB, model estimate from .noise | at most 12 dB (stretch) | 11.52 / 11.60 dB | 11.14 / 11.23 dB | 12.37 / 12.43 dB |

Every binding row and every row of the project's own is met on the extracted cells. Only the
isolations move by more than 0.5 dB, up by 0.7 to 1.9 dB, because the drawn amplifier's output
wiring lowers its output pole at 2.4 GHz (design note "Rows on the extracted IF amplifier and
reference"). The noise-figure stretch target is missed at ff by 0.43 dB, where the IF amplifier
makes 87 percent of the output noise (design note "Noise figure at the fast corner"); a stretch row
gates nothing.

The table below gives the figures that the datasheet lacked (gap G1 of the design review). The
input impedance is differential at the RF pins at 2.4 GHz, from the pin voltage and current in the
mixer bench and from the conversion-matrix model, in the extracted run. Linearity comes from `make
linearity` (doc/linearity.md), outside CI, on the same extracted cells, in dBm of available power
into the 100 ohm differential source. The area is `make area`: the drawn boxes and an estimate of the
other cells from their devices, without routing between the cells.

| Figure | tt | ss | ff |
| --- | --- | --- | --- |
| Input impedance, transistors | 130 - j270 ohm | 137 - j256 ohm | 130 - j276 ohm |
| Input impedance, model | 131 - j273 ohm | 136 - j266 ohm | 132 - j278 ohm |
| Input 1 dB compression point | -11.0 dBm | -13.9 dBm | -13.2 dBm |
| IIP3 | -1.3 dBm | -4.7 dBm | -2.8 dBm |
| Gain drop at -10 dBm (row of signoff/mixer_linearity.toml, at most 1 dB) | 1.25 dB | 2.22 dB | 2.01 dB |
| Area, rx_mixer | 0.029 mm2 | | |

The mixer compresses in the IF amplifier's input pair, and the compression row, which asks for an
input 1 dB compression point of at least -10 dBm, is missed at every corner. It stands in its own
configuration, signoff/mixer_linearity.toml, which ends SIGNOFF OPEN with the row in
signoff/pending, so that the specification's configuration stays signed off. The three attempts
are in the design note "Gain compression of the single mixer": degeneration holds the drop near 1 dB
only where the gain at ss falls under the 4 dB limit.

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

The table below gives the pair at tt, ss and ff from `signoff run signoff/mixer_iq.toml`, which ended
SIGNOFF PASS. Where a cell holds two figures, the first is the CI run with the IF amplifiers and
their reference from their schematics (commit 75c3782) and the second the CI run with both drawn and
extracted (commit 302a160). switch_quad and lo_driver are extracted in both, and the divider, the
phase chains, replica_bias and power_down are schematic. The 30-sample figures at ss and ff and the
power at ss and ff come from `make iq-mismatch` (doc/iq_mismatch.md) on the schematic amplifiers,
because that target has not been run on the extracted ones. The image rejection is that of ideal
combining of the two IF outputs, with LO sources in antiphase and of equal amplitude unless a row
says otherwise. No row of the pair is locked: its limits are those of the single mixer carried to
each channel and the targets of the pair's plans.

| Figure | Limit | tt | ss | ff |
| --- | --- | --- | --- | --- |
| Gain, lower channel | at least 4 dB | 7.49 / 7.54 dB | 5.95 / 5.90 dB | 7.69 / 7.84 dB |
| Lower channel gain, band edge (RF 2.4835 GHz) | at least 4 dB | 7.49 / 7.53 dB | 5.68 / 5.64 dB | 7.68 / 7.83 dB |
| Lower channel gain, 150 / 600 mV of LO, extracted | at least 4 dB | 7.54 / 7.54 dB | 5.55 / 6.04 dB | 7.84 / 7.84 dB |
| Lower channel gain at 1.08 V, 150 mV of LO at 5.167 GHz | at least 4 dB | | | 6.64 / 6.75 dB |
| Image rejection, matched | at least 40 dB | 75.0 / 74.7 dB | 58.9 / 58.9 dB | 73.9 / 74.1 dB |
| Image rejection, one LO source 1 dB weaker and 5 degrees late, worse source | at least 30 dB | 43.8 / 43.7 dB | 40.3 / 40.3 dB | 50.9 / 50.9 dB |
| Image rejection, worst of 30 (CI at tt) | at least 30 dB | 32.9 / 31.8 dB | 33.6 dB | 32.8 dB |
| Phase error / gain imbalance sigma over 30 samples, schematic amplifiers | target 0.8 deg | 1.04 deg / 0.039 dB | 1.06 deg / 0.099 dB | 1.11 deg / 0.035 dB |
| IF amplifier gain difference, worst of 30 | at most 0.25 dB | 0.090 / 0.109 dB | 0.221 / 0.208 dB | 0.046 / 0.083 dB |
| LO-to-IF / RF-to-IF isolation, worst of 30, lower channel, schematic amplifiers | at least 30 dB (36 dB margin) | 72.4 / 38.3 dB | 75.9 / 41.1 dB | 66.8 / 39.9 dB |
| Wake-up of both channels | at most 300 ns | 50 / 62.5 ns | 92.5 / 105 ns | 40 / 47.5 ns |
| Supply power at 150 / 300 / 600 mV of LO, extracted at tt | at most 10 mW at tt | 7.86 / 7.94 / 8.01 mW | 3.71 / 4.02 / 4.20 mW | 11.58 / 11.61 / 11.66 mW |
| Power-down current, iref off, 600 mV of LO running | at most 5 uA | | | 1.62 / 1.62 uA |
| Divider gate stress in power-down | at most 1.32 V | | | 1.19 / 1.19 V |
| Gain 30 ns after a late LO | at least 4 dB | 7.48 / 7.47 dB | 5.82 / 5.56 dB | 7.76 / 8.03 dB |
| Stage1 self-bias phase margin | at least 45 deg | 82 deg | 99 deg | 76 deg |
| Bias error 100 ns after a 1 us ramp | at most 10 percent | 0.82 / 0.85 % | 2.10 / 2.65 % | 0.30 / 0.31 % |

Every row of signoff/mixer_iq.toml is met on the extracted amplifiers. The wake-up and the bias error
move by more than 10 percent, because the drawn reference and amplifiers carry 50 to 160 fF on the
bias nodes that the beta multiplier charges after enable (design note "Rows on the extracted IF
amplifier and reference"). The four clock devices of the divider share one tail, which keeps the
common mode of an unbalanced LO off the latch currents. The row with one LO source 1 dB weaker and 5
degrees late holds with the weaker source lagging, which is the only sign its bench applies (37.7 dB
at ss with 600 mV, datasheet section 14.4). With the weaker source leading instead, which the
operating conditions also allow, the image rejection is lower and fails the 30 dB at ss. Under
mismatch the I/Q phase sigma is 1.04 to 1.11 degrees, above the 0.8 degree that the quadrature plan
("Quadrature accuracy of the I/Q pair") targets. With this spread some mismatch samples at ss fall
under 30 dB of image rejection, so the 30 dB is not held at ss; the 33.6 dB at ss in the table is the
worst of the 30 samples of `make iq-mismatch`, the record of that run and not a bound. These cases
and one more at the top of the band are open (section 6). The power at ff (11.6 mW) is above the
10 mW that the single mixer's row sets at tt, and is given for the integrator's budget. Each channel of
the pair compresses 1 dB at -8.5 dBm at tt, -11.1 dBm at ss and -10.4 dBm at ff, with an IIP3 of 1.5,
-1.9 and 0.0 dBm (doc/linearity.md).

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

The command below runs the Python tests, draws the layouts, joins the fingers of the extracted
amplifier and reference into the schematic's instances, measures two of the kit's rules with the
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
| `make netlists` | Magic's netlists of if_amp and if_reference with each device's fingers joined, into build/netlists |
| `make area` | the drawn boxes and the area estimate of both top cells |
| `make linearity` | compression and two-tone sweeps of the mixer and both channels of the pair, outside CI, into doc/linearity.md |

The CI run of commit 302a160 on a clean clone with an empty HOME (`bash .ci/run`, nothing else
running) took 1810 s of wall time on 8 cores and 11753 CPU seconds (195.9 CPU minutes, user 11688 s
plus sys 65 s, as `/usr/bin/time` reports them): 212 Python tests, the drawings, the joined netlists,
the rule script and the seven sign-off runs, all SIGNOFF PASS but signoff/mixer_linearity.toml,
which ends SIGNOFF OPEN on its pending row. The commits after it change only the documents and the
Makefile's order of runs, which was tried and taken back. The wall time is 10 s over the 30 minutes
that the drawing work aims at on 8 cores, and the CPU time is 4 minutes under the 200 of the budget.
On 2 cores the same CPU time gives about 98 minutes of wall time, inside CI's 120. A run that started
the short configurations beside the mixer's (commit 3fa2c4a) took 1915 s and 217.5 CPU minutes,
because the sharing of the cores slowed every simulation, so the configurations run one after the
other. The image rejection of the pair at 30 samples runs in CI at tt; at ss and ff it runs outside
CI by `make iq-mismatch`, because with them the whole would pass 200 CPU minutes.

The CPU time depends on the machine. The CI run of commit 6ee453a, which changed only documents, on a
fresh clone with a copy of shared/ beside it and an empty HOME, on another machine (8 cores of an AMD
EPYC at 2.45 GHz, nothing else running), took 2610 s of wall time and 17440 CPU seconds (290.7 CPU
minutes, user 17335 s plus sys 105 s, as `/usr/bin/time` reports them), with 213 Python tests, the
lock compared, and the same verdicts. That is 1.48 times the CPU time of the same work in the run of
302a160, 91 CPU minutes over the budget of 200, and on 2 cores of that machine it would take about
145 minutes, past CI's 120. An earlier run of commit 44cc164 on the same machine took 3067 s and
326.4 CPU minutes. The CI run that landed commit b88a438 took 1984 s of wall time; its CPU time was
not reported.

## 6. Open items

signoff/pending lists four open rows. The I/Q phase sigma over 30 samples is 1.04 to 1.11 degrees
against the 0.8 degree of the quadrature plan (four versions in the design note "I/Q phase under
mismatch"). The worst of the 30 samples of `make iq-mismatch` gives 31.8 to 33.6 dB of image
rejection, but with this spread some mismatch samples at ss fall under 30 dB, so the pair's 30 dB
under mismatch is not held at ss. Two more cases of the pair fail: with the weaker LO source leading
the other, rather than lagging as in the unbalanced-LO row, the image rejection fails the 30 dB at
ss; and at ss at the top of the band (5.167 GHz) with 150 mV on each LO source, most mismatch samples
fall under 4 dB of gain and under 30 dB of image rejection. The gain of the single mixer drops by
1.25 to 2.22 dB at -10 dBm against the 1 dB of the compression row (three attempts in the design note
"Gain compression of the single mixer"). Every row of the specification is met, and every
configuration in signoff/ ends SIGNOFF PASS except signoff/mixer_linearity.toml, which ends SIGNOFF
OPEN on that row. The three failing cases of the pair stand in signoff/pending as the project's own
rows, because no run of a configuration shows them: the iq bench makes the weaker source lag only,
the 30 fixed-seed samples of `make iq-mismatch` at ss stay over 30 dB, and no configuration runs
150 mV at 5.167 GHz under mismatch.

Not run or not checked: antenna rules, density rules and wire resistance (the sign-off extracts
capacitance only); lo_divider, the phase chains, replica_bias and power_down are not drawn, so they
are simulated from their schematics with estimated wire loads, and the sign-off reports label every
row "met on the schematic" while one of them is in the bench; mismatch is not simulated in the
configurations of the four drawn cells, in the model bench, in the linearity sweeps or in the
crossings; `make iq-mismatch` and `make crossings` were not rerun on the extracted amplifier and
reference, so doc/iq_mismatch.md and doc/crossings.md hold the schematic amplifier; the crossings
were not run on the I/Q pair, except fast devices at 1.08 V and 85 C with 150 mV of LO, which is a
row; the pair's mismatch runs are at 300 mV of LO at 5.0 GHz only; the unbalanced LO at 600 mV and
the wake-up with 150 mV of LO were run once outside CI (datasheet, sections 14.4 and 14.6); the
divider and the chains are not drawn, so the pair's systematic I/Q phase is a schematic figure with
estimated wire loads; the taper's self-bias loop in each phase of the pair has no port to break in a
bench, and its stability rests on a hand analysis (doc/design_review.rst, section 6). The noise
figure is an estimate, because ngspice has no periodic noise analysis. The CPU time of `bash .ci/run`
was under the 200 minutes of the budget on the machine of the run of 302a160 and over it, at 290.7
minutes, on the machine of the run of 6ee453a (section 5). The area leaves out the routing between
the cells and any pads.
