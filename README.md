# pumice-quad

pumice-quad is a 2.4 GHz receive downconversion mixer IP for the duty-cycled radio of a low-power
transceiver. It is built in IHP SG13G2 with sg13_lv devices only and works from 1.08 V to 1.32 V over
-40 C to 85 C. Its main figure is a conversion gain that holds across corners while the radio sleeps
between packets and wakes on demand. No block is trimmed.

## 1. Design

The core is a double-balanced passive mixer. Four gate-driven NMOS switches form a ring whose sources
take the RF through MIM capacitors and whose drains give the IF to an amplifier. The LO drives the
gates through MIM capacitors from a self-biased CMOS buffer. Rhigh resistors hold every ring node at
vss, and the gate DC is the Vgs of a diode-connected replica of a switch unit at a fixed current
density, so the switch overdrive follows the threshold over process and temperature. The IF amplifier
is a source-degenerated NMOS pair with rppd loads, biased at constant transconductance by a beta
multiplier whose NMOS is a scaled copy of the pair, and two MIM capacitors across its outputs put
the output pole near 250 MHz, which holds the 2.4 GHz leak through the quad down. With enable low the IP draws leakage only, and
power-down switches hold the coupling nodes where the mixer wakes from in a known time.

The block diagram below shows the signal path from left to right.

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

The sizes come from a linearized parametric analysis of the ring (Diode-connected transistor mixer
analysis based on a linearized parametric model, Sections 2 and 3), re-derived for gate-driven
switches working in voltage mode into a high impedance. The package pumice_quad holds the pumped
conductance and its harmonics, the nodal solution over nine sidebands, the triode fit of the switch
unit and the mismatch budget of the isolation.

## 2. Pins

The top cell rx_mixer has the pins below, in this order.

| Pin | Direction | Function |
| --- | --- | --- |
| rf_p, rf_n | input | RF, 2.4 GHz, from two antiphase 50 ohm sources, AC-coupled inside |
| lo_p, lo_n | input | LO, 2.5 GHz, from two antiphase 50 ohm sources, AC-coupled inside |
| if_p, if_n | output | IF, 100 MHz, differential, for a load of 300 fF per side |
| en | input | enable, CMOS level, high is active |
| iref | input | reference current, 20 uA sunk by the IP, present only while en is high |
| vdd, vss | supply | 1.08 V to 1.32 V, and ground |

## 3. Blocks

Each block is one hand-written SPICE subcircuit in cells/. The table below gives the ports as built.
mixer_core carries g_p and g_n so that power_down can clamp the gates, and power_down gives if_amp a
fast-charge pulse (charge_i, charge_n) that settles the amplifier inputs at wake.

| Cell | Kind | Ports |
| --- | --- | --- |
| rx_mixer | parent | rf_p rf_n lo_p lo_n if_p if_n en iref vdd vss |
| lo_buffer | parent | lo_p lo_n lod_p lod_n en_i pd_i vdd vss |
| lo_driver | leaf | in_p in_n lod_p lod_n en_i pd_i vdd vss |
| replica_bias | leaf | iref vgb en_i pd_i vdd vss |
| mixer_core | parent | rf_p rf_n lod_p lod_n vgb ifq_p ifq_n g_p g_n vss |
| switch_quad | leaf | src_p src_n ifq_p ifq_n g_p g_n vss |
| if_amp | leaf | ifq_p ifq_n if_p if_n en_i pd_i charge_i charge_n vdd vss |
| power_down | leaf | en en_i pd_i charge_i charge_n g_p g_n vdd vss |

Without a valid LO both lod outputs rest at vdd, so Cg charges to vgb - vdd and the first LO edge can
only pull a gate down. In power-down lod and the gates are held at vss.

## 4. Results

The tables below set two runs of this version side by side, each with the rows, corners and 30
fixed-seed mismatch samples of signoff/mixer.toml, at the corners of the table in section 5:

- extracted: `signoff run signoff/mixer.toml`, with switch_quad and lo_driver simulated from their
  layouts extracted by Magic (capacitance only) and the other blocks from their schematics;
- schematic: `signoff sim signoff/mixer.toml mixer wake sleep startup selfbias restart rest
  --schematic`, with every block from its schematic.

Each cell gives the schematic figure, then the extracted one. The sign-off report labels every row
of the mixer "met on the schematic", because if_amp, replica_bias and power_down have no layout; the
netlist of each run (cells.spice in its folder) holds the two extracted cells, with the 32 switch
units and 4 dummies of the quad as 36 separate instances and no `m=`. The restart bench uses no drawn
cell, and the selfbias bench, which does include both, gave the same phase margin to the digits
printed in both runs, so each of their cells holds one figure. Nothing here comes from the model,
which is not built.

| Row | Limit | tt | ss | ff |
| --- | --- | --- | --- | --- |
| conversion gain | at least 4 dB | 8.15 / 8.24 dB | 7.42 / 7.52 dB | 8.24 / 8.32 dB |
| gain spread over the corners | at most 3 dB (stretch 2 dB) | 0.82 / 0.80 dB | | |
| LO-to-IF isolation, worst of 30 | at least 30 dB | 70.6 / 65.7 dB | | |
| RF-to-IF isolation, worst of 30 | at least 30 dB | 43.7 / 44.8 dB | | |
| wake-up to within 1 dB of the settled gain | at most 300 ns | 42.5 / 42.5 ns | 67.5 / 65.0 ns | 30 / 30 ns |
| active power | at most 10 mW | 4.61 / 4.72 mW | | |
| power-down current | at most 5 uA | | | 0.71 / 0.71 uA |
| gain after a 1 us supply ramp | at least 4 dB | 8.14 / 8.24 dB | 7.40 / 7.50 dB | 8.26 / 8.35 dB |
| self-bias loop phase margin | at least 45 deg | 88.3 deg | 84.9 deg | 88.7 deg |
| model against transistors | within 1 dB | not built | not built | not built |
| noise figure, DSB, model estimate (stretch) | at most 12 dB | not built | not built | not built |

The project adds the rows below to the specification's. The quad gates must stay under the highest
supply through every wake and when the LO arrives after enable; the IF amplifier's reference must
restart by itself from its zero-current state with supply and enable static; the gain must hold with
150 mV and 600 mV on each LO source, and with enable high and no LO both lod outputs must rest high;
and the isolation and gain must hold at the worst of 30 samples at every corner, the isolation with
the 6 dB of margin that the project's isolation budget asks for.

| Row | Limit | tt | ss | ff |
| --- | --- | --- | --- | --- |
| gate peak, power-down to wake | at most 1.32 V | 1.092 / 1.076 V | 1.128 / 1.104 V | 1.041 / 1.027 V |
| gate peak, supply ramp and late LO | at most 1.32 V | 1.092 / 1.076 V | 1.129 / 1.104 V | 1.041 / 1.027 V |
| tail current after a forced dead start | at least 400 uA | 802 uA | 482 uA | 1216 uA |
| restart time of the reference | at most 250 ns | 90 ns | 130 ns | 54 ns |
| gain, 150 mV on each LO source | at least 4 dB | 8.16 / 8.24 dB | 7.46 / 7.53 dB | 8.24 / 8.32 dB |
| gain, 600 mV on each LO source | at least 4 dB | 8.14 / 8.23 dB | 7.40 / 7.51 dB | 8.24 / 8.33 dB |
| lower lod output with no LO, worst of 30 | at least 1 V | 1.20 / 1.20 V | 1.08 / 1.08 V | 1.32 / 1.32 V |
| LO-to-IF isolation, worst of 30 | at least 36 dB | 70.6 / 65.7 dB | 74.7 / 69.2 dB | 67.2 / 63.3 dB |
| RF-to-IF isolation, worst of 30 | at least 36 dB | 43.7 / 44.8 dB | 45.0 / 44.3 dB | 44.1 / 45.7 dB |
| conversion gain, worst of 30 | at least 4 dB | 7.78 / 7.83 dB | 6.70 / 6.70 dB | 8.12 / 8.19 dB |

The only row that moves by more than 0.5 dB between the two columns is the LO-to-IF isolation, by
3.9 to 5.5 dB at its worst sample; the design note "Isolation on the extracted quad and driver" gives
the cause and the layout changes that brought the matched isolation from 85.3 dB back to 105.4 dB at
tt.

The table below gives the spread of the conversion gain over the 30 samples of the same runs (`make
mismatch` reads the extracted run's records; `python3 -m pumice_quad.mismatch SPEC_FOLDER mixer`
reads either). The sigma is under 0.5 dB at every corner, and the gain follows the supply power, that
is the IF amplifier's bias, most at ss (design note "IF amplifier bias mismatch").

| Corner | Gain sigma, schematic | Gain sigma, extracted | Lowest / mean gain, extracted | Power sigma, extracted |
| --- | --- | --- | --- | --- |
| tt | 0.195 dB | 0.178 dB | 7.83 / 8.23 dB | 0.058 mW |
| ss | 0.368 dB | 0.350 dB | 6.70 / 7.50 dB | 0.047 mW |
| ff | 0.051 dB | 0.044 dB | 8.19 / 8.30 dB | 0.073 mW |

The crossings of the specified ranges (slow and hot at low supply, fast and cold at high supply, fast
and hot at low supply, and the two process corners with the opposite passives) are run outside CI by
`make crossings`, on the extracted cells without mismatch; doc/crossings.md holds its record, in which
every row is met at all five.

The plot below shows the wake bench of the extracted run, frame by frame after the enable edge, with
the 1 dB band under the gain of the settled run of each corner (`make plots`, which needs matplotlib).

![Conversion gain after the enable edge at tt, ss and ff](doc/wake_gain.png)

switch_quad and lo_driver are drawn by layout/draw_cells.py from the kit's PCells (`make gds`). The
quad has two rows of 16 units with a dummy at each end of each row, mirrored about the gate channel,
inside a ptap guard ring. Each switch has four units in each row at places symmetric about the middle,
so the four switches share one centroid, and the order of the units and of the Metal2 tracks cancels
the differential RF and LO coupled into the IF nodes. The driver draws every device as two equal
halves, placed p n n p in each row. Each cell has a configuration of its own (signoff/switch_quad.toml,
signoff/lo_driver.toml). The table below gives their runs on this version (`signoff run`, extracted
netlists, without mismatch).

| Cell | DRC | LVS | Wiring | Row | Limit | tt | ss | ff |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| switch_quad | no violation | 32 devices and 7 ports match | 152.3 fF | quad gain | at least -4.5 dB | -3.35 dB | -3.31 dB | -3.41 dB |
| lo_driver | no violation | 6 devices and 8 ports match | 33.0 fF | slowest lod edge | at most 80 ps | 58.6 ps | 77.5 ps | 47.0 ps |

`make rules` measured LU.b and the wide-line spacing rules on both drawn cells with the project's own
script on this version: the farthest N+ Activ from a substrate tie is 6.0 um in switch_quad and 4.6 um
in lo_driver (at most 20 um), the smallest Metal2 space beside a line wider than 0.39 um is 0.30 um
and 0.40 um (at least 0.24 um), and no line on any metal is wide enough for M1.f, Mn.f or TM2.bR.

The views below come from `make layout-png`.

![switch_quad layout](doc/switch_quad_layout.png)

![lo_driver layout](doc/lo_driver_layout.png)

## 5. Corners

The corners below are those of the specification.

| Corner | Process | vdd | Temperature | Resistors, capacitors |
| --- | --- | --- | --- | --- |
| tt | tt | 1.20 V | 27 C | typical |
| ss | ss | 1.08 V | -40 C | wcs |
| ff | ff | 1.32 V | 85 C | bcs |

## 6. Running

The sign-off command `signoff` is a tool that this project needs. It is installed on the build
machines and is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failure is on the list in signoff/pending.

The command below runs the whole mixer at the typical corner and prints its figures.

    make typical

The command below runs the Python tests, draws the layouts, then runs `signoff run` on every
configuration in signoff/, and prints signoff/pending. It is the test command of CI.

    make test

A single bench at one corner runs with `make bench BENCH=wake CORNER=ss`. `make triode-fit` refits the
switch unit to the kit's triode I-V and rewrites sizing/triode_fit.json, and `make sizing` prints the
corner table, the width study and the isolation budget. `make mismatch` prints the lowest, mean,
sigma and highest of the mixer bench's figures over the mismatch samples of the last sign-off run.
`make crossings` runs every bench at the five crossings of crossings/crossings.toml, outside CI, and
rewrites doc/crossings.md. `make plots` (which needs matplotlib) and `make layout-png` redraw the PNGs
of doc/ from the last sign-off run and the last `make gds`.

`make rules` measures two of the kit's rules on build/gds/switch_quad.gds and build/gds/lo_driver.gds
with the project's own script (pumice_quad/rules.py), apart from the kit's DRC deck. It prints the
largest distance from any N+ Activ in PWell to a contacted substrate tie against 20 um (LU.b), and the
smallest space beside a wide line on Metal1 to Metal5 and TopMetal2 against M1.e, M1.f, Mn.e, Mn.f and
TM2.bR (SG13G2 Layout Rules, Sections 5.16, 5.17, 5.25 and 7.2.2). It fails on any violation and on a
missing file or layer.

## 7. Benches and run times

Each bench is a plain ngspice deck in benches/, and the tones are read by a coherent single-bin DFT
over whole 10 ns frames (pumice_quad/fft.py). The table below gives the CPU time of one run of each
bench at tt, single-threaded, measured with `signoff sim` on this machine: the mixer and rest benches
on this version, with the drawn cells extracted (the mixer bench three runs at once, with its two LO
settings, divided by three), the others on the first cut, on the schematic.

| Bench | Figures | CPU time a run |
| --- | --- | --- |
| mixer | cg_db, lo_if_db, rf_if_db, power_mw, lo_gate_mv, gate_peak_v | 44 s |
| wake | wake_ns, settled_cg_db, final_cg_db, gate_peak_v | 210 s |
| sleep | pd_ua | 13 s |
| startup | cg_db, lo_gate_mv, gate_peak_v | 53 s |
| selfbias | pm_deg, ugf_mhz, loop_gain_db | 1 s |
| restart | tail_ua, restart_ns | 5 s |
| rest | lod_p, lod_n, lod_min (an operating point) | 2 s |

The extracted run of section 4 took 702 s of wall time for `signoff run signoff/mixer.toml` on the
8 cores, of which the spec check took 699 s; the schematic run took 680 s. On a clean clone of this
version with an empty HOME, `bash .ci/run` took 726 s of wall time on the 8 cores (128 Python tests,
the drawings, the rule script, and the three sign-off runs, of which the mixer's spec check took
680 s, its planted fault 3 s, and the two drawn cells' runs under a minute together).

## 8. Open items

signoff/pending lists what is not met or not built, and holds only the parts of the specification
that remain: the conversion-matrix model bench, so that the locked row model_gain_error has no figure
and the noise_figure stretch row is unmeasured; the planted circuit fault that moves a figure of the
model; and the datasheet. Every other row of the specification and every row of the project's own is
met in the extracted run of section 4, at tt, ss and ff. The planted faults that exist (the start-up
kick of the IF amplifier's reference miswired, and a quad drain tied to the wrong IF net in the layout
script) are caught by the reference_restart row and by the lvs check of switch_quad.

Not run or not checked: antenna rules, density rules and wire resistance (the sign-off extracts
capacitance only); if_amp, replica_bias and power_down are not drawn, so every row of the mixer
simulates them from their schematics; mismatch is not simulated in the configurations of the two
drawn cells, and the crossings run without it.
