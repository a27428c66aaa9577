# pumice-quad datasheet

2.4 GHz receive downconversion mixer, IHP SG13G2, sg13_lv devices, 1.08 V to 1.32 V, -40 C to 85 C.

## 1. Description

pumice-quad converts the 2.4 GHz ISM band to a 100 MHz differential IF for the duty-cycled radio of a
low-power transceiver. Its conversion gain holds over process, supply and temperature without trim,
and it wakes from power-down to within 1 dB of its settled gain in under 70 ns at every corner.

The core is a double-balanced passive quad of four gate-driven NMOS switches. The RF reaches the
switch sources through MIM capacitors (Crf), and the IF is taken at the drains and coupled through
MIM capacitors (Cif) into a source-degenerated NMOS pair with rppd loads. A self-biased CMOS inverter
chain buffers the LO and drives the gates through MIM capacitors (Cg). The gate DC comes through rhigh
resistors (Rb) from a diode-connected replica of a switch unit at a fixed current density, so the
switch overdrive follows the threshold over process and temperature. Rhigh resistors hold all four
ring nodes at vss. The IF amplifier is biased at constant transconductance by a beta multiplier whose
NMOS is a scaled copy of the pair. The multiplier, its start-up and the tail diode form the cell
if_reference, which the I/Q pair shares between its two amplifiers (section 14). With enable low the IP draws leakage only, and power-down switches
hold the coupling nodes at the levels from which the mixer wakes in a known time.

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

The switch width and gate bias come from a linearized parametric analysis of the ring (Diode-connected
transistor mixer analysis based on a linearized parametric model, Sections 2 and 3), re-derived for
gate-driven switches in voltage mode. Each switch's pumped conductance is expanded into its Fourier
coefficients G0, G1 and higher, and the nodal equations over the LO sidebands give the gain, the
isolation and their sensitivity to mismatch. The same equations, fed from block runs of the circuit as
built, form the conversion-matrix model of section 7.

## 2. Pins

The top cell rx_mixer has the pins below, in this order.

| Pin | Direction | Function |
| --- | --- | --- |
| rf_p, rf_n | input | RF, 2.400 GHz to 2.4835 GHz, from two antiphase 50 ohm sources, AC-coupled inside |
| lo_p, lo_n | input | LO, 100 MHz above the RF, from two antiphase 50 ohm sources, AC-coupled inside |
| if_p, if_n | output | IF, 100 MHz, differential, for a load of 300 fF per side |
| en | input | enable, CMOS level, high is active |
| iref | input | reference current, 20 uA sunk by the IP while en is high; must be off while en is low, because the IP sinks it to vss in power-down |
| vdd, vss | supply | 1.08 V to 1.32 V, and ground |

The cells below make up rx_mixer. Each is one hand-written SPICE subcircuit in cells/. The leaf
cells switch_quad, lo_driver, if_amp and if_reference are drawn (section 12), and the others are
simulated from their schematics with junction areas and estimated wire loads.

| Cell | Kind | Ports |
| --- | --- | --- |
| rx_mixer | parent | rf_p rf_n lo_p lo_n if_p if_n en iref vdd vss |
| lo_buffer | parent | lo_p lo_n lod_p lod_n en_i pd_i vdd vss |
| lo_driver | leaf, drawn | in_p in_n lod_p lod_n en_i pd_i vdd vss |
| replica_bias | leaf | iref vgb en_i pd_i vdd vss |
| mixer_core | parent | rf_p rf_n lod_p lod_n vgb ifq_p ifq_n g_p g_n vss |
| switch_quad | leaf, drawn | src_p src_n ifq_p ifq_n g_p g_n vss |
| if_amp | leaf, drawn | ifq_p ifq_n if_p if_n tail_gate beta_p vdd_bias bias charge_i charge_n vdd vss |
| if_reference | leaf, drawn | tail_gate beta_p vdd_bias bias clk_bias en_i pd_i charge_i vdd vss |
| power_down | leaf | en en_i pd_i charge_i charge_n g_p g_n vdd vss |

The output clk_bias of if_reference feeds the divider of the I/Q pair and is left open in rx_mixer,
where it carries no current.

## 3. Operating conditions

The IP is specified over the conditions below. The three corners of the specification combine them
as given in the second table.

| Parameter | Minimum | Typical | Maximum | Unit |
| --- | --- | --- | --- | --- |
| Supply vdd | 1.08 | 1.20 | 1.32 | V |
| Temperature | -40 | 27 | 85 | C |
| RF frequency | 2.400 | 2.400 | 2.4835 | GHz |
| IF frequency | | 100 | | MHz |
| RF amplitude, differential at the sources | | 5 | | mV |
| LO amplitude on each 50 ohm source | 150 | 300 | 600 | mV |
| Reference current iref, en high (off while en is low) | | 20 | | uA |
| IF load per side | | 300 | | fF |

| Corner | Process | vdd | Temperature | Resistors, capacitors |
| --- | --- | --- | --- | --- |
| tt | tt | 1.20 V | 27 C | typical |
| ss | ss | 1.08 V | -40 C | wcs |
| ff | ff | 1.32 V | 85 C | bcs |

## 4. Electrical characteristics

### 4.1 This version

The table below gives this version's rows from `signoff run signoff/mixer.toml`, which ended SIGNOFF
PASS in both runs named. Each cell gives first the CI run of commit 75c3782, with the IF amplifier
and its reference simulated from their schematics, then the CI run of commit 302a160, with both drawn
and extracted. switch_quad and lo_driver are extracted in both runs, and replica_bias and power_down
are schematic. Figures under mismatch are the worst of 30 fixed-seed samples.

| Parameter | Limit | tt | ss | ff |
| --- | --- | --- | --- | --- |
| Conversion gain | at least 4 dB | 8.31 / 8.44 dB | 7.42 / 7.45 dB | 8.33 / 8.54 dB |
| Gain, 150 mV on each LO source | at least 4 dB | 8.32 / 8.45 dB | 7.45 / 7.46 dB | 8.33 / 8.54 dB |
| Gain, 600 mV on each LO source | at least 4 dB | 8.31 / 8.44 dB | 7.42 / 7.45 dB | 8.33 / 8.55 dB |
| Gain after a 1 us supply ramp | at least 4 dB | 8.31 / 8.44 dB | 7.39 / 7.41 dB | 8.37 / 8.59 dB |
| Conversion gain, worst of 30 | at least 4 dB | 7.90 / 8.02 dB | 6.62 / 6.61 dB | 8.05 / 7.90 dB |
| LO-to-IF isolation, worst of 30 | at least 30 dB at tt, 36 dB at ss and ff | 65.8 / 67.0 dB | 69.8 / 70.5 dB | 63.0 / 64.4 dB |
| RF-to-IF isolation, worst of 30 | at least 30 dB at tt, 36 dB at ss and ff | 43.9 / 45.7 dB | 44.0 / 45.7 dB | 44.7 / 46.6 dB |
| Quad gain in the mixer, model | at least -4.5 dB | -3.28 / -3.18 dB | -3.23 / -3.14 dB | -3.31 / -3.22 dB |
| Wake-up to within 1 dB of settled gain | at most 300 ns | 42.5 / 42.5 ns | 65.0 / 65.0 ns | 30 / 30 ns |
| Active power | at most 10 mW at tt | 4.74 / 4.74 mW | | |
| Power-down current, iref off | at most 5 uA at ff | | | 0.73 / 0.73 uA |
| Tail current after a forced dead start | at least 400 uA | 817 / 817 uA | 475 / 475 uA | 1271 / 1271 uA |
| Restart time of the IF reference | at most 250 ns | 99.8 / 101.0 ns | 140.8 / 143.2 ns | 60.3 / 60.6 ns |
| Gate peak, power-down to wake | at most 1.32 V | 1.076 / 1.076 V | 1.104 / 1.104 V | 1.027 / 1.027 V |
| Model against transistors, gain | within 1 dB | 0.022 / 0.031 dB | 0.016 / 0.035 dB | 0.053 / 0.061 dB |
| Noise figure, DSB, model estimate | at most 12 dB (stretch) | 11.52 / 11.60 dB | 11.14 / 11.23 dB | 12.37 / 12.43 dB |
| Self-bias loop phase margin | at least 45 deg | 88.3 deg | 84.9 deg | 88.7 deg |

Only the isolations move by more than 0.5 dB, up by 0.7 to 1.9 dB, because the drawn amplifier's
output wiring lowers its output pole against the RF and LO at 2.4 GHz, and the Cif routes add
capacitance at the quad drains, which also lifts the quad's gain by 0.1 dB (design note "Rows on the
extracted IF amplifier and reference"). Every other row moves by less than 0.25 dB or 10 percent.

### 4.2 Earlier versions

The figures that follow in this section and in sections 5 to 8 come from runs of the version before
the IF reference was split out of the amplifier and its tail and loads were resized for the I/Q
pair. The earlier runs were:

- extracted: `signoff run signoff/mixer.toml`, with switch_quad and lo_driver simulated from their
  layouts extracted by Magic (capacitance only) and the other blocks from their schematics. It ended
  SIGNOFF PASS;
- schematic: `signoff sim signoff/mixer.toml mixer wake sleep startup selfbias restart rest
  --schematic`, every block from its schematic, run on the same cells and benches before the model
  was added;
- model: the model bench of the extracted run (section 7).

The table below gives each row of the specification with the extracted run's lowest, typical (tt)
and highest figure over the corners that the row names. Isolation is read at the worst of 30
fixed-seed mismatch samples at tt, as the specification asks.

| Parameter | Limit | Minimum | Typical | Maximum | Unit |
| --- | --- | --- | --- | --- | --- |
| Conversion gain, tt, ss, ff | at least 4 | 7.52 | 8.24 | 8.32 | dB |
| Gain spread over the corners | at most 3 (stretch 2) | | 0.80 | | dB |
| LO-to-IF isolation, worst of 30 at tt | at least 30 | 65.7 | 78.3 (mean) | 88.2 | dB |
| RF-to-IF isolation, worst of 30 at tt | at least 30 | 44.8 | 57.0 (mean) | 72.8 | dB |
| Wake-up to within 1 dB of settled gain | at most 300 | 30 | 42.5 | 65.0 | ns |
| Active power at tt | at most 10 | | 4.72 | | mW |
| Power-down current at ff, 85 C | at most 5 | | | 0.71 | uA |
| Model against transistors, gain | within 1 | 0.018 | 0.022 | 0.044 | dB |
| Noise figure, DSB, model estimate (stretch) | at most 12 | 11.09 | 11.57 | 12.44 | dB |

The table below sets the three sources side by side at each corner. Each cell gives the schematic,
the extracted and, where the model computes the figure, the model's value. A dash marks a figure
that the source does not give.

| Parameter | Limit | tt | ss | ff |
| --- | --- | --- | --- | --- |
| Conversion gain (dB) | at least 4 | 8.15 / 8.24 / 8.26 | 7.42 / 7.52 / 7.53 | 8.24 / 8.32 / 8.37 |
| Gain after a 1 us supply ramp (dB) | at least 4 | 8.14 / 8.24 / - | 7.40 / 7.50 / - | 8.26 / 8.35 / - |
| Gain, 150 mV on each LO source (dB) | at least 4 | 8.16 / 8.24 / 8.24 | 7.46 / 7.53 / 7.49 | 8.24 / 8.32 / 8.35 |
| Gain, 600 mV on each LO source (dB) | at least 4 | 8.14 / 8.23 / 8.28 | 7.40 / 7.51 / 7.57 | 8.24 / 8.33 / 8.39 |
| Quad gain in the mixer, pins to drains (dB) | at least -4.5 | - / - / -3.28 | - / - / -3.23 | - / - / -3.31 |
| Active power (mW) | at most 10 at tt | 4.61 / 4.72 / - | - / 3.16 / - | - / 7.50 / - |
| Noise figure, DSB (dB) | at most 12 (stretch) | - / - / 11.57 | - / - / 11.09 | - / - / 12.44 |
| Self-bias loop phase margin (deg) | at least 45 | 88.3 / 88.3 / - | 84.9 / 84.9 / - | 88.7 / 88.7 / - |

The model's gains at 150 mV and 600 mV come from `make sweeps` (doc/sweeps.md, section 3). The power
is judged at tt only, and the extracted run's figures at ss and ff are given for reference.

The project adds the rows below to the specification's. Each cell gives the schematic, then the
extracted figure, or one figure where the bench holds no drawn cell or both runs agree to the digits
printed.

| Parameter | Limit | tt | ss | ff |
| --- | --- | --- | --- | --- |
| Gate peak, power-down to wake | at most 1.32 V | 1.092 / 1.076 V | 1.128 / 1.104 V | 1.041 / 1.027 V |
| Gate peak, supply ramp and late LO | at most 1.32 V | 1.092 / 1.076 V | 1.129 / 1.104 V | 1.041 / 1.027 V |
| Tail current after a forced dead start | at least 400 uA | 802 uA | 482 uA | 1216 uA |
| Restart time of the IF reference | at most 250 ns | 90 ns | 130 ns | 54 ns |
| Lower lod output with enable high and no LO, worst of 30 | at least 1 V | 1.20 V | 1.08 V | 1.32 V |
| LO-to-IF isolation, worst of 30 | at least 36 dB | 70.6 / 65.7 dB | 74.7 / 69.2 dB | 67.2 / 63.3 dB |
| RF-to-IF isolation, worst of 30 | at least 36 dB | 43.7 / 44.8 dB | 45.0 / 44.3 dB | 44.1 / 45.7 dB |
| Conversion gain, worst of 30 | at least 4 dB | 7.78 / 7.83 dB | 6.70 / 6.70 dB | 8.12 / 8.19 dB |

The only figure that moves by more than 0.5 dB between the schematic and the extracted run is the
LO-to-IF isolation at its worst sample, by 3.9 to 5.5 dB (design note "Isolation on the extracted quad
and driver").

## 5. Mismatch

Every row with mismatch runs 30 fixed-seed samples of the kit's mismatch models at each corner. The
table below gives the spread of the extracted run's figures (`make mismatch`), with the sample
standard deviation.

| Corner | Gain lowest / mean / sigma | RF-to-IF lowest / mean | LO-to-IF lowest / mean | Power mean / sigma |
| --- | --- | --- | --- | --- |
| tt | 7.83 / 8.23 / 0.178 dB | 44.8 / 57.0 dB | 65.7 / 78.3 dB | 4.72 / 0.058 mW |
| ss | 6.70 / 7.50 / 0.350 dB | 44.3 / 54.6 dB | 69.2 / 82.3 dB | 3.16 / 0.047 mW |
| ff | 8.19 / 8.30 / 0.044 dB | 45.7 / 59.8 dB | 63.3 / 75.4 dB | 7.50 / 0.073 mW |

The gain spread follows the IF amplifier's bias, most at ss, where the tail current is lowest (design
note "IF amplifier bias mismatch"). In the schematic run the gain sigma is 0.195, 0.368 and 0.051 dB at
tt, ss and ff.

The plot below shows the isolation of each sample of the extracted run, with the specification's
30 dB and the 36 dB that the project's isolation budget asks for.

![Isolation over 30 mismatch samples at each corner](isolation_spread.png)

## 6. Wake-up and power-down

With en low, power_down holds the quad gates and lod at vss and switches off the IF amplifier's
reference and the replica's mirror. With iref off, the supply current is then leakage only, 0.73 uA
at ff and 85 C in the extracted run (sleep bench, CI run of commit 302a160). iref must be off while
en is low: replica_bias's power-down switch sinks a running iref to vss, and its 20 uA then adds to
the power-down current, four times the 5 uA row. On en rising, a pulse of about 37 ns (22 ns at ff,
60 ns at ss) charges both Cif through a copy of the amplifier's bias replica, while the gates settle
to vgb through Rb. Without a valid LO both lod outputs rest at vdd, so Cg charges to vgb - vdd and
the first LO edge can only pull a gate down.

The wake bench reads the gain frame by frame over 10 ns frames after the enable edge, against a run
that settled with en high from the start. The gain is within 1 dB of its settled value 42.5 ns after
enable at tt, 65.0 ns at ss and 30 ns at ff in the extracted run (67.5 ns at ss on the schematic).
The plot below shows the extracted run.

![Conversion gain after the enable edge at tt, ss and ff](wake_gain.png)

## 7. Model

The conversion-matrix model (pumice_quad/model.py) predicts the conversion gain at each corner from
block runs of that corner alone. No parameter of it is fitted to the whole mixer. The model bench
`model` of signoff/mixer.toml runs the block decks of benches/model/ through the corner's header and
netlist, then the whole mixer bench on transistors in the same folder, and prints both gains and their
difference. The blocks give the terms below.

| Term | Block run | What is read |
| --- | --- | --- |
| Gate waveform | lo_drive.sp: the mixer with its LO alone, 40 ns to settle | g_p and g_n over the last LO period, and the DC of the ring nodes |
| Pumped conductance and capacitance | quad_pump.sp: switch_quad (extracted), .ac at 128 steps of that waveform | G and C of every terminal pair of the quad, and of each terminal to each gate |
| IF amplifier | if_amp_ac.sp: if_amp with Cif and 300 fF loads, .ac | input admittance at every sideband frequency, gain at the IF, RF and LO |
| IF amplifier noise | if_amp_noise.sp: .noise behind the ring's output resistance, made noiseless | output noise density at the IF |
| Fixed elements | the elements of mixer_core and rx_mixer that touch the ring, read from those parents (which the decks include beside the leaf cells of the netlist that signoff hands over), .ac one by one under the corner's header | admittance of Crf, Rcm and the wire loads at every sideband frequency |

The quad enters the nodal equations as i(t) = G(t) v + d(C(t) v)/dt for each terminal pair, with the
Toeplitz matrix of the harmonics of G and C over nine LO sidebands on each side. The gate capacitances
times the gate slew give the charge that the LO pumps into the ring, for the LO-to-IF estimate. The
table below gives the model against the transistors in the extracted run, with each switch's G0 and
G1 as the model read them.

| Corner | Model gain | Transistor gain | Difference | G0 of m1 to m4 | G1 of m1 to m4 |
| --- | --- | --- | --- | --- | --- |
| tt | 8.26 dB | 8.24 dB | +0.022 dB | 21.52 to 21.53 mS | 30.77 to 30.78 mS |
| ss | 7.53 dB | 7.52 dB | +0.018 dB | 19.91 to 19.93 mS | 29.34 to 29.37 mS |
| ff | 8.37 dB | 8.32 dB | +0.044 dB | 20.30 mS | 28.40 mS |

The model leaves out three effects. The gates are taken as AC ground for the RF, which Cg of 0.55 pF
against about 140 fF of gate load nearly makes them. The IF amplifier is taken as linear, so nothing
that it mixes itself reaches the model. Sidebands beyond the ninth are cut, which the tests of the
model bound at 0.3 percent of gain for a square drive. Only the gain is held to the transistors. The
model's isolation estimates, from `signoff sim signoff/mixer.toml pump --corner tt,ss,ff --samples 0`
(extracted cells), are printed and not used. Its LO-to-IF estimate (107.5, 107.7 and 104.2 dB at tt, ss
and ff) lies within 6.5 dB of the transistors' matched figures of the extracted run (105.4, 114.2 and
102.9 dB), but its RF-to-IF estimate (91.6, 87.3 and 95.7 dB) lies 9 to 20 dB above theirs (71.7, 78.1
and 77.2 dB).

The table below gives the CPU time of one corner of the model bench, single-threaded, from the
extracted run. The model takes about half the time of the transistor bench that it predicts, and most
of it is the LO drive run, which every sweep point that changes the LO or the corner repeats. A sweep
over the IF or the sideband frequencies reuses one set of block runs.

| Corner | LO drive | Quad pump | IF amplifier .ac and .noise | Elements | Model in all | Mixer on transistors |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 25.0 s | 2.1 s | 2.6 s | 0.2 s | 29.9 s | 55.9 s |
| ss | 24.7 s | 1.8 s | 4.4 s | 0.3 s | 31.2 s | 53.1 s |
| ff | 26.3 s | 1.7 s | 0.7 s | 0.2 s | 28.9 s | 56.1 s |

The short bench `pump` runs the model alone, and the row quad_gain_in_mixer holds its quad gain (pins
to drains, -3.28, -3.23 and -3.31 dB) above -4.5 dB, the bound of the quad_gain row of the drawn quad,
now under the LO buffer's own gate waveform. The planted fault cg_on_one_lo_phase, an n-phase Cg left
on lod_p, makes both gates swing in phase, and the row reads -117 dB at every corner.

## 8. Noise

ngspice has no periodic noise analysis, so the noise figure is a model estimate. The model takes the
thermal noise of the bench sources, of the resistive part of every fixed element and of the switches
(cyclostationary, with a correlation 4kT G(m-n) between sidebands m and n) through the conversion
matrix to the output, and adds the IF amplifier's own output noise from its .noise run. The
double-sideband figure counts the sources' noise in the RF and image bands as the input noise, with
the sources at 290 K and every other element at the corner's temperature.

| Corner | NF DSB | Bench sources | Switches | Fixed elements | IF amplifier |
| --- | --- | --- | --- | --- | --- |
| tt | 11.57 dB | 7.7 % | 6.2 % | 0.07 % | 86.1 % |
| ss | 11.09 dB | 8.3 % | 6.0 % | 0.05 % | 85.6 % |
| ff | 12.44 dB | 6.4 % | 6.2 % | 0.11 % | 87.4 % |

The stretch target of 12 dB is met at tt and ss and missed at ff by 0.44 dB. The IF amplifier makes
86 to 87 percent of the output noise (design note "Noise figure at the fast corner"). Against the IF
frequency the estimate falls from 30.6 dB at 5 MHz, where the amplifier's flicker noise and the Cif
high-pass act, to 11.6 dB at 100 MHz and 10.6 dB at 300 MHz (doc/sweeps.md, section 2).

## 9. Linearity

The mixer is linear up to the IF amplifier's input pair, which compresses first. The figures below
come from `make linearity` (doc/linearity.md), outside CI, with switch_quad, lo_driver, if_amp and
if_reference extracted and no mismatch, at 300 mV of LO. Every level is the available power into the
100 ohm differential source (two antiphase 50 ohm sources of amplitude A give (2A)^2 / 800 ohm, so
the benches' 2.5 mV is -45 dBm). The compression bench reads the gain at -45 dBm and at the level of
the run in one ngspice run. The two-tone bench puts two equal tones at 2.40 and 2.41 GHz, reads the
IF tones and the third-order products at 80 and 110 MHz over a coherent 100 ns record after 140 ns of
settling, and takes the IIP3 per tone from a level where the products rise at 3 dB per dB within
0.5 dB per dB.

| Channel | P1dB tt | IIP3 tt | P1dB ss | IIP3 ss | P1dB ff | IIP3 ff |
| --- | --- | --- | --- | --- | --- | --- |
| rx_mixer | -11.0 dBm | -1.3 dBm | -13.9 dBm | -4.7 dBm | -13.2 dBm | -2.8 dBm |
| rx_mixer_iq, I | -8.5 dBm | 1.5 dBm | -11.1 dBm | -1.9 dBm | -10.4 dBm | 0.0 dBm |
| rx_mixer_iq, Q | -8.5 dBm | 1.6 dBm | -11.1 dBm | -1.9 dBm | -10.5 dBm | 0.0 dBm |

At -10 dBm the single mixer's gain drops by 1.25, 2.22 and 2.01 dB at tt, ss and ff, of which the
quad and the coupling capacitors take less than 0.1 dB. The amplifier's inputs then swing by 125 mV
on each side, and one side of the pair nearly cuts off at each peak. The row gain_compression of
signoff/mixer_linearity.toml, run in CI, asks for at most 1 dB there and is missed at every corner
(design note "Gain compression of the single mixer", with three attempts). The pair compresses about
2.5 dB later, partly because its two quads share the RF pins and so load them more, which
lowers the RF that reaches each amplifier (0.9 dB less gain at tt).

## 10. RF input impedance

The table below gives the differential impedance at the RF pins at 2.4 GHz, from the CI run of commit
302a160 with switch_quad, lo_driver, if_amp and if_reference extracted. The transistor figure is the
2.4 GHz tone of the pin voltage over that of the source current in the mixer bench. The model figure
is the same ratio in the conversion-matrix solution of the model bench at that corner, which holds
Crf, the ring, the pumped quad and the amplifier's input over nine LO sidebands.

| Corner | Transistors | Model | Equivalent |
| --- | --- | --- | --- |
| tt | 130 - j270 ohm | 131 - j273 ohm | 130 ohm in series with 0.25 pF |
| ss | 137 - j256 ohm | 136 - j266 ohm | 137 ohm in series with 0.26 pF |
| ff | 130 - j276 ohm | 132 - j278 ohm | 130 ohm in series with 0.24 pF |

The pins look capacitive, because the switches carry the capacitance at the quad drains (Cif with the
amplifier's input behind it) over to the RF side, while Crf of 7.2 pF per side adds only about 18 ohm
of reactance. The real part is the power that the quad converts into the IF and the other sidebands
and loses in its switches. An LNA that drives the mixer sees about 300 ohm of magnitude and needs no
power match to it for a voltage drive. The model and the transistors agree within 4 percent.

## 11. Sweeps

The sweeps below use the model, outside CI, through `make sweeps`, which writes doc/sweeps.md even
when a run fails. In the last run every point finished and held 4 dB. Over the band, with the LO
100 MHz above the RF, the gain at tt moves from 8.26 dB at 2.400 GHz to 8.29 dB at 2.4835 GHz and the
noise figure by 0.02 dB. Against the LO amplitude from 150 mV to 600 mV the gain moves by 0.08 dB at
most at every corner. Against temperature the gain falls by 0.7 dB at tt, 0.5 dB at ss and 1.1 dB at ff
from -40 C to 85 C, so the lowest gain of the whole range in the sweep is 7.05 dB (ss at 85 C) and the
highest 9.42 dB (ff at -40 C), 2.4 dB apart. Two points were set against the mixer bench on transistors:
tt at 85 C (model 7.87 dB, transistors 7.84 dB) and tt with 150 mV of LO (8.24 dB both).

![Conversion gain against temperature at each process corner](gain_temperature.png)

![Conversion gain against LO amplitude](gain_lo_amplitude.png)

## 12. Layout and area

switch_quad, lo_driver, if_amp and if_reference are drawn from the kit's PCells by one script a cell
in layout/, with a few shared helpers in layout/sheet.py (`make gds`). The quad has two rows of 16
units of 5 um by 0.13 um with a dummy at each end, mirrored about the gate channel, inside a ptap
guard ring. Each switch has four units in each row at places symmetric about the middle, so the four
switches share one centroid, and the order of the units and of the Metal2 tracks cancels the
differential RF and LO coupled into the IF nodes. The driver draws every device as two equal halves,
placed p n n p in each row.

The IF amplifier interleaves the 16 fingers of each half of its pair in common centroid between
dummies. Its fourteen tail instances form one array of 140 fingers with dummies, beside the loads and
the degeneration resistors, which stand side by side between dummies of their own size, and the two
bleed sources interleave in one PMOS row. The filter and neutralization MIMs are mirrored about the
differential axis, and if_p and if_n run as mirrored routes of equal length. Each half is strapped on
its own side only, because straps shared across the pair coupled the inputs and the outputs by 14 to
18 fF and cost 0.48 dB at ss (design note "IF amplifier layout: coupling between the halves"). The
reference places its PMOS diode, mirror, tail feed and bias feeds in one 34-finger row whose drain
order reads the same both ways, and its four 2.5 um units and four K units in one row in common
centroid between 10 um dummies. The tail diode is one 18-finger device with a dummy finger at each
end. The header, the boost copy, the start-up and the power-down devices stand in rows of their own.

Magic returns each finger of a multi-finger device as a device of its own, 140 for the amplifier's
tail alone. `make netlists` joins the fingers that share nets, model, length and finger width into
the schematic's instances (pumice_quad/fingers.py), keeping their junction areas, the extractor's
pre_layout=0 and every wiring capacitance, and refuses a finger count that does not add up. The mixer
and pair configurations simulate these netlists, so the kit draws mismatch once per schematic
instance (the four units and four K units of the multiplier, each half of the pair, each tail
instance) as in the schematic. Simulated finger by finger, the mixer bench took 49 percent more CPU
time with the reference alone extracted, against 3 percent with its fingers joined.

The table below gives the runs of the four cells' own configurations in the CI run of commit 302a160
(`signoff run`, Magic's extracted netlists, no mismatch). All four ended SIGNOFF PASS. The amplifier
and reference rows give the schematic figure after the slash. Each configuration also holds one
planted layout fault, which its LVS catches.

| Cell | Box | DRC | LVS | Wiring | Row | Limit | tt | ss | ff |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| switch_quad | 38.8 x 18.3 um | no violation | 32 devices and 7 ports match | 152.3 fF | quad gain, ideal drive | at least -4.5 dB | -3.35 dB | -3.31 dB | -3.41 dB |
| lo_driver | 11.9 x 24.7 um | no violation | 6 devices and 8 ports match | 33.0 fF | slowest lod edge | at most 80 ps | 58.6 ps | 77.5 ps | 47.0 ps |
| if_amp | 59.3 x 111.7 um | no violation | 34 devices and 12 ports match | 322.5 fF | gain at 100 MHz into 300 fF per side | at least 10 dB | 11.31 / 11.60 dB | 10.31 / 10.64 dB | 11.46 / 11.70 dB |
| if_reference | 46.3 x 93.1 um | no violation | 32 devices and 10 ports match | 318.8 fF | amplifier tail current | 400 uA to 1400 uA | 826 / 826 uA | 481 / 481 uA | 1278 / 1278 uA |

The drawn amplifier gives 0.24 to 0.33 dB less gain alone than its schematic, most of it from the
coupling that remains across its inputs and across its outputs. In the whole mixer that loss is
outweighed by the capacitance that its Cif routes add at the quad drains (section 4). The
planted faults are the quad's m3 drain on the wrong IF node, the amplifier's p-side neutralization
MIM on if_n, and one K unit of the reference with its source on vss.

`make rules` measures two of the kit's rules with the project's own script. The farthest N+ Activ
from a substrate tie is 6.0, 4.6, 4.8 and 7.8 um in switch_quad, lo_driver, if_amp and if_reference
(LU.b, at most 20 um). The smallest Metal2 to Metal5 space beside a line wider than 0.39 um is
0.30 um or more (at least 0.24 um), and the amplifier's one Metal5 line wider than 10 um keeps
1.2 um (M5.f, at least 0.6 um). No line is wide enough for M1.f or TM2.bR (SG13G2 Layout Rules,
Sections 5.16, 5.17, 5.25 and 7.2.2). Antenna and density rules, TopMetal1 spacing and wire
resistance are not checked.

![switch_quad layout](switch_quad_layout.png)

![lo_driver layout](lo_driver_layout.png)

![if_amp layout](if_amp_layout.png)

![if_reference layout](if_reference_layout.png)

The area is estimated by `make area` (pumice_quad/area.py). A drawn cell counts with its bounding
box. Every other cell counts the footprint of its MIMs (each plate with its 0.6 um enclosure) and the
footprint of its MOS fingers and poly resistors spread by the largest ratio of box to device
footprint among the drawn cells, which the reference sets at 7.6. The totals sum the cells of each
top cell and leave out the routing between the cells and any pads. The table below gives each leaf
cell and the devices that a parent places beside its cells.

| Cell | Drawn box (um) | Area (um2) | MIM footprint (um2) | Device footprint (um2) |
| --- | --- | ---: | ---: | ---: |
| if_amp | 59.3 x 111.7 | 6628 | 1819 | 636 |
| if_reference | 46.3 x 93.1 | 4314 | 0 | 573 |
| lo_driver | 11.9 x 24.7 | 295 | 0 | 62 |
| switch_quad | 38.8 x 18.3 | 709 | 0 | 210 |
| lo_buffer_iq | estimated, beside its cells | 1033 | 899 | 18 |
| lo_divider | estimated | 4402 | 0 | 582 |
| lo_phase | estimated | 2065 | 635 | 189 |
| lo_phase_iq | estimated | 984 | 344 | 85 |
| mixer_core | estimated, beside its cells | 11207 | 10773 | 57 |
| power_down | estimated | 999 | 331 | 88 |
| power_down_iq | estimated, beside its cells | 953 | 0 | 126 |
| replica_bias | estimated | 865 | 380 | 64 |

Device footprints of the cells not drawn are spread by 7.56.

| Top cell | Sum of its cells (um2) | (mm2) |
| --- | ---: | ---: |
| rx_mixer | 29148 | 0.029 |
| rx_mixer_iq | 54178 | 0.054 |

The two input MIMs Crf, 69.3 um on a side, take 9,940 um2 of the 11,900 um2 of a mixer core with its
quad, so a third of the single mixer is Crf. The pair adds a second quad, amplifier and Crf, the
divider and four phase chains, and comes to 0.054 mm2 before routing.

## 13. Bench conditions

Every bench is a plain ngspice deck in benches/, run at each corner through `signoff`, with gear
integration, reltol 1e-4 and one thread. The sources have 50 ohm of resistance and real edges, and
each block sees its next stage as its load. Tones are read by a coherent single-bin DFT over whole
10 ns frames (pumice_quad/fft.py).

| Bench | Stimulus | Run and reading | Figures |
| --- | --- | --- | --- |
| mixer | en high, iref 20 uA, RF 2.5 mV on each antiphase 50 ohm source at 2.4 GHz, LO 300 mV (or the row's lo_amp) on each at 2.5 GHz, 300 fF on each IF output | 70 ns transient, 50 ns to settle, two 10 ns frames, with the RF source currents | cg_db, lo_if_db, rf_if_db, power_mw, gate_peak_v, zin_re_ohm, zin_im_ohm |
| wake | as mixer, en and iref rising at 10 ns from power-down | 250 ns transient, gain per 10 ns frame every 2.5 ns, against a settled run | wake_ns, gate_peak_v |
| sleep | en low, iref off, LO and RF applied | 40 ns transient, mean supply current over 20 ns to 40 ns | pd_ua |
| startup | vdd and iref ramped over 1 us with en high, then LO and RF | 1.08 us transient, gain over the last 20 ns | cg_db, gate_peak_v |
| selfbias | each LO first stage with its loop broken between fb and in | .ac, 1 kHz to 10 GHz, both injections | pm_deg |
| restart | supply and en static, the reference held dead until 300 ns | 700 ns transient, tail current through a one-finger copy | tail_ua, restart_ns |
| rest | en high, LO and RF sources at rest | operating point of the LO chain | lod_min |
| model | block decks of section 7, then the mixer bench | as section 7 | model_cg_db, cg_db, gain_error_db, nf_dsb_db |
| pump | block decks of section 7 | as section 7 | model_quad_db |
| quad (switch_quad) | mixer_core and replica_bias under a 50 ps trapezoid LO behind 30 ohm, RF as mixer, 0.5 pF and 50 fF as the amplifier | 90 ns transient | quad_db |
| driver (lo_driver) | the lo_phase taper from 40 ps pulses behind 300 ohm, into Cg and the quad gates | 6 ns transient, 10 to 90 percent edges over the last five periods | lod_edge_ps |
| amp (if_amp) | the amplifier on the schematic reference, antiphase drive at the ifq pins, 300 fF per side | .ac at 100 MHz | gain_db |
| tail (if_reference) | the reference released from power-down at 100 ns, its tail_gate into a copy of the amplifier's fourteen tail instances held at 0.23, 0.30 or 0.36 V by supply | transient, current of the holding source | tail_ua |
| compression (mixer_linearity) | as mixer, RF at -45 dBm and at rf_dbm (-10 dBm in CI) in one ngspice run | two 40 ns transients, one 10 ns IF period after 30 ns | cg_small_db, cg_db, drop_db |
| two_tone (outside CI) | as mixer, two tones of rf_dbm each at 2.40 and 2.41 GHz | 240 ns transient, 100 ns record after 140 ns | tone and third-order product levels |

The CPU time of one run at tt, single-threaded, is about 56 s for the mixer bench, 210 s for wake,
53 s for startup, 13 s for sleep, 5 s for restart, 2 s for rest, 1 s for selfbias, 85 s for model and
30 s for pump.

## 14. I/Q pair

### 14.1 Description

rx_mixer_iq is the quadrature version of the IP. Two switch quads, I and Q, each with its own Crf, take
the RF from the same pins, and one LO buffer drives them 90 degrees apart. The LO pins take twice the
LO frequency, and a current-mode-logic divide-by-two (lo_divider) makes the quadrature: the master
latch gives I, and the slave, clocked on the other phase, gives Q half a clock period later. The four
clock devices of both latches share one 1.2 mA tail, so the common mode of an unbalanced LO moves only
the tail node and not the current of one latch against the other. The clock common mode and the
tail's gate come from a replica stack of a clock unit over a tail unit, fed by the clock bias output
of if_reference, so the divider's current follows the constant-gm reference. Each divider output is
coupled into a stage1 whose NMOS gate is self-biased and whose PMOS gate is biased from the same
reference, then into a coupled, self-biased taper and one input of a drawn lo_driver. One replica_bias
gives vgb to both quads, and both IF amplifiers mirror their tails from the one tail diode of a shared
if_reference. With no LO the divider runs free at 2.43 GHz at tt, 2.11 GHz at ss and 2.61 GHz at ff,
and the chains follow it at every corner (divider_free bench, `signoff sim signoff/mixer_iq.toml
divider_free --corner tt,ss,ff --samples 0`, schematic).

The clock bias from if_reference follows the constant-gm reference, 48.4, 33.7 and 66.8 uA at tt, ss
and ff (iq_bias_start bench of the same kind of run), and the divider's tail images it 24 times. The
shared-tail review's own decks of the whole pair read 1.05, 0.69 and 1.48 mA in the tail, a little
under 24 times, because the tail devices sit below saturation (0.19, 0.12 and 0.23 V on the tail node
in the lo_buffer_iq bench with 50 uA of clock bias).

### 14.2 Pins

The top cell rx_mixer_iq has the pins below, in this order. The RF, enable, reference and supply pins
are those of rx_mixer.

| Pin | Direction | Function |
| --- | --- | --- |
| rf_p, rf_n | input | RF, 2.400 GHz to 2.4835 GHz, from two antiphase 50 ohm sources |
| lo_p, lo_n | input | LO at twice the LO frequency, 5.000 GHz to 5.167 GHz, 150 mV to 600 mV on each 50 ohm source |
| if_i_p, if_i_n | output | I channel IF, 100 MHz, 300 fF per side |
| if_q_p, if_q_n | output | Q channel IF, lagging I by 90 degrees for an RF below the LO, 300 fF per side |
| en, iref, vdd, vss | | as rx_mixer; iref must be off while en is low (section 2) |

The cells below are added for the pair. The others are those of rx_mixer.

| Cell | Kind | Ports |
| --- | --- | --- |
| rx_mixer_iq | parent | rf_p rf_n lo_p lo_n if_i_p if_i_n if_q_p if_q_n en iref vdd vss |
| lo_buffer_iq | parent | lo_p lo_n lod_i_p lod_i_n lod_q_p lod_q_n clk_p clk_n ibias en_i pd_i vdd vss |
| lo_phase_iq | parent, in lo_buffer_iq.sp | div in fb drive vbp en_i pd_i vdd vss |
| lo_divider | leaf | clk_p clk_n i_p i_n q_p q_n ibias tail_bias vdd vss |
| power_down_iq | parent | en en_i pd_i charge_i charge_n g_i_p g_i_n g_q_p g_q_n clk_p clk_n vdd vss |

### 14.3 Operating conditions

The pair is specified over the supply, temperature and corners of section 3. The table below gives
the conditions that differ from the single mixer's or that the pair adds.

| Parameter | Minimum | Typical | Maximum | Unit |
| --- | --- | --- | --- | --- |
| LO frequency at the pins, twice the quads' LO | 5.000 | 5.000 | 5.167 | GHz |
| LO amplitude on each 50 ohm source (note 1) | 150 | 300 | 600 | mV |
| LO amplitude imbalance between the sources | | | 1 | dB |
| LO phase imbalance between the sources (note 2) | | | 5 | degrees |
| RF frequency | 2.400 | 2.400 | 2.4835 | GHz |
| IF frequency, RF below the LO | | 100 | | MHz |
| IF load per side, each channel | | 300 | | fF |
| Reference current iref, en high (off while en is low) | | 20 | | uA |

Note 1: at ss at the top of the band (5.167 GHz), 150 mV on each source leaves most mismatch samples
under 4 dB of gain and under 30 dB of image rejection (section 14.5).

Note 2: the rows with an unbalanced LO (section 14.4) hold with the weaker source lagging the other.
With the weaker source leading, the image rejection is lower and fails the 30 dB at ss.

### 14.4 Electrical characteristics

The table below gives the figures from `signoff run signoff/mixer_iq.toml` in the CI run of commit
302a160, which ended SIGNOFF PASS, with switch_quad, lo_driver, if_amp and if_reference extracted and
the other blocks from their schematics, without mismatch. Where a cell holds two figures, the first
comes from the CI run of commit 75c3782 with the amplifiers and reference from their schematics. The
power at ss and ff comes from the matched runs of `make iq-mismatch` on the schematic amplifiers,
because the power rows run at tt only.

| Figure | Limit | tt | ss | ff |
| --- | --- | --- | --- | --- |
| Gain, I / Q channel, extracted | at least 4 dB | 7.54 / 7.54 dB | 5.90 / 5.91 dB | 7.84 / 7.84 dB |
| Lower channel gain | at least 4 dB | 7.49 / 7.54 dB | 5.95 / 5.90 dB | 7.69 / 7.84 dB |
| Lower channel gain at the band edge | at least 4 dB | 7.49 / 7.53 dB | 5.68 / 5.64 dB | 7.68 / 7.83 dB |
| Lower channel gain, 150 / 600 mV of LO, extracted | at least 4 dB | 7.54 / 7.54 dB | 5.55 / 6.04 dB | 7.84 / 7.84 dB |
| Lower channel gain at 1.08 V, 150 mV of LO at 5.167 GHz | at least 4 dB | | | 6.64 / 6.75 dB |
| Image rejection | at least 40 dB | 75.0 / 74.7 dB | 58.9 / 58.9 dB | 73.9 / 74.1 dB |
| Image rejection, 1 dB less and 5 degrees late on lo_p / lo_n, extracted | at least 30 dB | 58.1 / 43.7 dB | 46.3 / 40.3 dB | 67.0 / 50.9 dB |
| LO-to-IF / RF-to-IF isolation, lower channel, extracted | | 110.9 / 75.6 dB | 100.3 / 58.3 dB | 105.8 / 84.0 dB |
| Gate LO amplitude | | 538 mV | 226 mV | 595 mV |
| Supply power, 150 / 300 / 600 mV of LO | at most 10 mW at tt | 7.86 / 7.94 / 8.01 mW | 3.71 / 4.02 / 4.20 mW | 11.58 / 11.61 / 11.66 mW |
| Stage1 self-bias phase margin | at least 45 deg | 82 deg | 99 deg | 76 deg |

Every figure of the table assumes LO sources in antiphase with equal amplitudes, except the row with
one source weakened. That row holds with the weaker source lagging, the only sign that the iq bench
applies. With the weaker source leading the other by the 5 degrees that section 14.3 allows, the
image rejection is lower and fails the 30 dB at ss. The gate LO at ss is 42 percent of that at tt,
because the divider's tail takes part of the latch swing and the clock bias falls to 34 uA there, so
the pair's gain margin is smallest at the slow corner with a weak LO. The power at ff exceeds 10 mW,
which the single mixer's row sets at tt only. With 600 mV on one source and 1 dB less and 5 degrees
of lag on the other, the image rejection at ss is 37.7 dB at 5.0 GHz and 39.7 dB at 5.167 GHz
(`signoff sim signoff/mixer_iq.toml iq --corner ss --at lo_amp=0.6 --at lo_weak=1,-1`, outside CI).

### 14.5 Mismatch

The table below gives the spread over 30 fixed-seed mismatch samples at each corner from `make
iq-mismatch` (doc/iq_mismatch.md), outside CI, on the schematic amplifiers and reference, which has
not been rerun on the extracted ones. The gain difference of the two amplifiers comes from the if_pair
bench of the CI runs (schematic, then extracted), and the image rejection row runs the same 30 samples
at tt in CI, because the runs at ss and ff would take CI past 200 CPU minutes.

| Figure | Limit | tt | ss | ff |
| --- | --- | --- | --- | --- |
| Image rejection, worst of 30 | at least 30 dB | 32.9 dB (31.8 dB extracted) | 33.6 dB | 32.8 dB |
| Phase error, sigma | | 1.04 deg | 1.06 deg | 1.11 deg |
| Gain imbalance, sigma | | 0.039 dB | 0.099 dB | 0.035 dB |
| Lower channel gain, worst of 30 | at least 4 dB | 7.22 dB | 5.20 dB | 7.37 dB |
| LO-to-IF isolation, worst of 30 | at least 36 dB | 72.4 dB | 75.9 dB | 66.8 dB |
| RF-to-IF isolation, worst of 30 | at least 36 dB | 38.3 dB | 41.1 dB | 39.9 dB |
| IF amplifier gain difference, worst of 30 | at most 0.25 dB | 0.090 / 0.109 dB | 0.221 / 0.208 dB | 0.046 / 0.083 dB |

The image rejection at the worst sample is set by the I/Q phase, which spreads with the mismatch of
the divider's data pairs and of the stages behind it (design note "I/Q phase under mismatch"). Its
sigma stays above the 0.8 degree that the quadrature plan targets. With this spread some mismatch
samples at ss fall under 30 dB, so the 30 dB is not held at ss: the worst of 30 in the table above is
the record of that run's 30 samples, not a bound.

At ss at the top of the band (5.167 GHz, RF 2.4835 GHz) with 150 mV on each LO source, most mismatch
samples fall under 4 dB of gain and under 30 dB of image rejection. At ss the divider and the chains
barely swing the quad gates from this input, and their mismatch takes up to a quarter of that swing
away. The mismatch runs of the table are at 300 mV of LO at 5.0 GHz, and no run of this case is in the
project.

### 14.6 Wake-up and power-down

With en low and iref off the divider's clock gates are held at vss by 80 um switches, the chains park
with their drivers' PMOS off, and both quads' gates and lod are held at vss. The table below gives the
wake, power-down and start-up figures of the CI runs of commits 75c3782 (schematic amplifiers and
reference, first figure) and 302a160 (extracted, second figure).

| Figure | Limit | tt | ss | ff |
| --- | --- | --- | --- | --- |
| Wake-up of both channels to 1 dB of settled gain | at most 300 ns | 50 / 62.5 ns | 92.5 / 105 ns | 40 / 47.5 ns |
| Power-down current, iref off, 600 mV of LO running | at most 5 uA | | | 1.62 / 1.62 uA |
| Divider gate-to-drain or gate-to-source in power-down | at most 1.32 V | | | 1.19 V |
| Gain 30 ns after the LO arrives 100 ns after enable | at least 4 dB | 7.48 / 7.47 dB | 5.82 / 5.56 dB | 7.76 / 8.03 dB |
| Quad gate peak through that run | at most 1.32 V | 1.10 / 1.10 V | 1.05 / 1.00 V | 1.10 / 1.10 V |
| Reference and clock bias error 100 ns after a 1 us ramp | at most 10 percent | 0.82 / 0.85 % | 2.10 / 2.65 % | 0.30 / 0.31 % |

With 150 mV of LO at ss the wake-up is 102.5 ns (`signoff sim signoff/mixer_iq.toml iq_wake --corner
ss --at lo_amp=0.15`, outside CI), because the 34 uA of clock bias charges the clock nodes and the
tail's gate.

### 14.7 Bench conditions

The benches of the pair are listed below. The I/Q records are read by a least-squares fit at the known
tone frequencies beside a quadratic drift (pumice_quad/iq.py), because the IF outputs carry a DC offset
from the start that decays through the Cif bias resistors.

| Bench | Stimulus | Run and reading | Figures |
| --- | --- | --- | --- |
| iq | en high, iref 20 uA, RF 2.5 mV on each source 100 MHz below the quad LO, LO 300 mV (or lo_amp) at 5 GHz (or lo_hz), lo_weak = 1 or -1 for 1 dB less and 5 degrees of lag on lo_p or lo_n | 50 ns transient, 30 ns to settle, 20 ns record | cg_i_db, cg_q_db, gain_imbalance_db, phase_error_deg, irr_db, lo_if_db, rf_if_db, power_mw |
| iq_wake | as iq (LO at lo_amp, 5 GHz), en and iref rising at 10 ns from power-down | settled run, then a 250 ns transient, gain of each channel per 10 ns frame every 2.5 ns | wake_ns, gate_peak_v |
| iq_sleep | en low, iref off, LO 600 mV and RF running | 40 ns transient, mean current over 20 ns to 40 ns, gate voltages of every divider device | pd_ua, divider_stress_v |
| iq_late | asleep on a settled supply, en at 10 ns, LO and RF at 110 ns | 160 ns transient, record 140 ns to 160 ns | iq_gain_db, gate_peak_v |
| iq_bias_start | vdd ramped over 1 us with en high, bias cells and both amplifiers' tails, a copy of the divider's replica stack | 2.1 us transient, currents at 1.1 us against 2.0 us to 2.1 us | bias_error_pct |
| iq_selfbias | idle LO, one extra phase broken between fb and in, into a driver and a mixer core | .op and two .ac injections | pm_deg |
| if_pair | two if_amp on one if_reference, 300 fF loads | .ac at 100 MHz | gain_difference_db |
