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
multiplier whose NMOS is a scaled copy of the pair. With enable low the IP draws leakage only, and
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

The first two tables below come from `signoff run signoff/mixer.toml`, as run by `bash .ci/run` on a
clean clone of the version before switch_quad and lo_driver were drawn, on the schematic netlists with
estimated wire loads, at the corners of the table in section 5. The isolation rows are the worst of 30
fixed-seed mismatch samples at tt. Nothing in them comes from an extracted layout or from the model.
This version simulates the two drawn cells from their extracted layouts, and its whole mixer run has
not been made yet. At tt without mismatch it gives a conversion gain of 8.91 dB against 8.86 dB on
the schematic (`signoff sim signoff/mixer.toml mixer --corner tt --samples 0`, with and without
`--schematic`).

| Row | Limit | tt | ss | ff |
| --- | --- | --- | --- | --- |
| conversion gain | at least 4 dB | 8.86 dB | 8.59 dB | 8.64 dB |
| gain spread over the corners | at most 3 dB (stretch 2 dB) | 0.26 dB | | |
| LO-to-IF isolation, worst of 30 | at least 30 dB | 65.5 dB | | |
| RF-to-IF isolation, worst of 30 | at least 30 dB | 33.8 dB | | |
| wake-up to within 1 dB of the settled gain | at most 300 ns | 42.5 ns | 65 ns | 30 ns |
| active power | at most 10 mW | 3.67 mW | | |
| power-down current | at most 5 uA | | | 0.49 uA |
| gain after a 1 us supply ramp | at least 4 dB | 8.84 dB | 8.62 dB | 8.66 dB |
| self-bias loop phase margin | at least 45 deg | 78.3 deg | 72.2 deg | 80.0 deg |
| model against transistors | within 1 dB | not built | not built | not built |
| noise figure, DSB, model estimate (stretch) | at most 12 dB | not built | not built | not built |

The project adds the rows below to the specification's. The quad gates must stay under the highest
supply through every wake and when the LO arrives after enable, and the IF amplifier's reference must
restart by itself from its zero-current state with supply and enable static.

| Row | Limit | tt | ss | ff |
| --- | --- | --- | --- | --- |
| gate peak, power-down to wake | at most 1.32 V | 1.083 V | 1.101 V | 1.033 V |
| gate peak, supply ramp and late LO | at most 1.32 V | 1.082 V | 1.100 V | 1.032 V |
| tail current after a forced dead start | at least 400 uA | 805 uA | 485 uA | 1221 uA |
| restart time of the reference | at most 250 ns | 83 ns | 122 ns | 47 ns |

The plot below shows the wake bench of the same run, frame by frame after the enable edge, with the
1 dB band under the gain of the settled run of each corner (schematic, `make plots`).

![Conversion gain after the enable edge at tt, ss and ff](doc/wake_gain.png)

switch_quad and lo_driver are drawn by layout/draw_cells.py from the kit's PCells (`make gds`). The
quad has two rows of 16 units with a dummy at each end of each row, mirrored about the gate channel,
inside a ptap guard ring. Each switch has four units in each row at places symmetric about the middle,
so the four switches share one centroid. The driver draws every device as two equal halves, placed p n
n p in each row. Each cell has a configuration of its own (signoff/switch_quad.toml,
signoff/lo_driver.toml), and signoff/mixer.toml simulates both from their extracted layouts with
capacitance only. The table below gives the runs of the two configurations on this version
(`signoff run`, extracted netlists).

| Cell | DRC | LVS | Wiring | Row | Limit | tt | ss | ff |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| switch_quad | no violation | 32 devices, 7 ports match | 121.5 fF | quad gain | at least -4.5 dB | -3.37 dB | -3.33 dB | -3.42 dB |
| lo_driver | no violation | 6 devices, 8 ports match | 32.3 fF | slowest lod edge | at most 80 ps | 58.2 ps | 77.0 ps | 46.7 ps |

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
corner table, the width study and the isolation budget.

`make rules` measures two of the kit's rules on build/gds/switch_quad.gds and build/gds/lo_driver.gds
with the project's own script (pumice_quad/rules.py), apart from the kit's DRC deck. It prints the
largest distance from any N+ Activ in PWell to a contacted substrate tie against 20 um (LU.b), and the
smallest space beside a wide line on Metal1 to Metal5 and TopMetal2 against M1.e, M1.f, Mn.e, Mn.f and
TM2.bR (SG13G2 Layout Rules, Sections 5.16, 5.17, 5.25 and 7.2.2). It fails on any violation and on a
missing file or layer.

## 7. Benches and run times

Each bench is a plain ngspice deck in benches/, and the tones are read by a coherent single-bin DFT
over whole 10 ns frames (pumice_quad/fft.py). The table below gives the time of one run of each bench
at tt, single-threaded, measured with `signoff sim` on this machine.

| Bench | Figures | CPU time a run |
| --- | --- | --- |
| mixer | cg_db, lo_if_db, rf_if_db, power_mw, lo_gate_mv, gate_peak_v | 38 s |
| wake | wake_ns, settled_cg_db, final_cg_db, gate_peak_v | 210 s |
| sleep | pd_ua | 13 s |
| startup | cg_db, lo_gate_mv, gate_peak_v | 53 s |
| selfbias | pm_deg, ugf_mhz, loop_gain_db | 1 s |
| restart | tail_ua, restart_ns | 5 s |

On this machine's 8 cores the whole `bash .ci/run` took 405 s of wall time, of which the spec check
of `signoff run signoff/mixer.toml` took 396 s and the planted fault 3 s. An earlier run of the same
benches, with the machine less idle, took 512 s.

## 8. Open items

signoff/pending lists what is not met or not built. The conversion-matrix model bench, the drawn
switch_quad and lo_driver with their own configurations, the planted fault that moves a model figure,
the planted layout fault and the runs at the crossings of the specification's ranges are not built yet.
`make rules` is built and tested on small layouts but has not been run on a drawn cell. The RF-to-IF
isolation is met with 3.8 dB of margin, short of the 6 dB that the budget asks for (design note "LO
phase mismatch").
