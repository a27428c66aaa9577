.. ----------------------------------------------------------------------
.. design_review.rst   review findings and what covers them
.. ----------------------------------------------------------------------

Design review
=============

1. Findings on the plan
-----------------------

The plan was reviewed before any circuit was drawn, by working concrete cases through it at the worst
corner with real loads. The table below lists each fault that was shown, with its fix and the run or
test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss, 1.08 V and -40 C a minimum-length inverter at its trip point has a gain of 0.55 to 0.87 at
       fan-out 2, so the chain cannot regenerate the 300 mV LO and the gate swing collapses.
     - blocks gain at ss
     - The early LO stages are longer than the minimum, where the kit's threshold is lower, at fan-out
       near 1. The gate LO amplitude is printed at every corner.
     - mixer bench (cg_db, lo_gate_mv) at ss
   * - R2
     - With iref on in power-down the IP sinks 20 uA. With it off, vgb must be rebuilt from 20 uA at wake.
     - blocks sleep current or wake
     - iref is zero while en is low. replica_bias mirrors it up in active mode only and its decoupling is
       bounded.
     - sleep bench at ff, wake bench at every corner
   * - R3
     - The worst-corner gain column added to 5.0 dB, not 5.5 dB.
     - eats the margin
     - Per-corner gain columns, worst 6.5 dB, spread within 1.5 dB.
     - conversion_gain row, gain_spread_db goal
   * - R4
     - Gates held at vgb with lod held low see vgb + k vdd (1.62 V) at the first edge.
     - oxide stress or slow wake
     - lod and the gates are both held at vss in power-down.
     - wake bench gate_peak_v with the gate_peak_wake row
   * - R5
     - A 45 degree margin on the self-biased first LO stage needs an Rf Cin near 100 ns, so the stage
       takes about 60 ns to find its trip point.
     - eats the wake share
     - The stage gets 70 ns of the wake budget.
     - selfbias bench pm_deg, wake bench at ss
   * - R6
     - With one instance per switch, the 2 nm length mismatch alone puts the worst of 30 samples near
       30 dB of RF isolation.
     - eats the isolation margin
     - Each switch is 8 or more separate unit instances, and the Python budget holds all four mismatch
       terms.
     - lo_if_isolation and rf_if_isolation at 30 samples, the budget's tests
   * - R7
     - Kind models checks no layout, so a drawn cell with a spacing error would still sign off.
     - blocks DRC and LVS
     - Each drawn cell gets its own configuration of kind analog with DRC, LVS and one row.
     - signoff/switch_quad.toml and signoff/lo_driver.toml (DRC, LVS, one row each)
   * - R8
     - A 1 us start-up ramp at the mixer's time step costs about 30 CPU minutes a corner.
     - fails CI by time-out
     - The ramp runs with LO and RF off on a coarse step, in a 5 CPU minute budget.
     - startup bench time in the datasheet, section 11
   * - R9
     - The LO buffer power counted only the quad gates.
     - minor
     - 4.5 mW for the buffer and 6 mW in all.
     - active_power row at tt
   * - R10
     - A G0 and G1 model overstates the voltage-mode gain by 0.6 dB at tt and up to 1.5 dB at ss.
     - blocks the model row at ss
     - The model keeps harmonics to the ninth and solves the ring over as many sidebands.
     - the model tests (ideal square, overlapped trapezoid, a record read back); model_gain_error row at tt, ss and ff
   * - R11
     - A long-channel beta multiplier does not track a short input pair over corners, which leaves about
       1.5 dB of amplifier spread.
     - eats the spread margin
     - The reference NMOS is a scaled copy of the pair at the same length and current density.
     - conversion_gain at ss and ff, gain_spread_db

2. Cases of the second review
-----------------------------

A second reading of the plan gave three more cases, listed below with what was done about each.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - No.
     - Case
     - Fix
     - Covered by
   * - 1
     - The gates settle to vgb in about 10 ns while the first LO stage may take 70 ns to reach its trip
       point. If lod rests low meanwhile, or the LO arrives after enable, the first rising edge puts
       vgb + k vdd on the gates, and no row reads it.
     - Without a valid LO both lod outputs rest high by design, so Cg charges to vgb - vdd and the first
       edge can only pull the gate down. The gate peak has a row in the wake bench and in the start-up
       bench, where the LO arrives after enable.
     - gate_peak_wake and gate_peak_late_lo rows
   * - 2
     - A wake row judged against the end of its own 400 ns record can pass on a gain that is still
       settling.
     - The settled gain comes from a separate run from the enabled operating point in the same deck, and
       the wake gain must enter the 1 dB band and stay in it to the end of the record.
     - wake bench (settled_cg_db, wake_ns)
   * - 3
     - A start-up branch that is dead, weak when cold or edge-triggered passes benches that ramp the
       supply or step the enable fast, since coupling alone starts the beta multiplier.
     - A bench with supply and enable static forces the reference into its zero-current state, releases
       it and requires the normal tail current.
     - restart bench with the reference_restart row

3. Review of the first cut
--------------------------

The landed first cut was run at conditions that its benches did not cover, on the schematic. The table
below lists each fault that was shown, with its fix and the row or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - With 200 mV on each LO source at ss the LO chain never toggles (gate LO 7 mV, gain -18 dB).
     - blocks the main function on a weaker LO
     - The first LO stage is four times wider, with a 0.87 pF input capacitor and a 26 kohm feedback
       resistor, and the second stage 1.5 times wider, which doubles the first stage's gain at ss. The
       chain toggles from 120 mV at ss, and the gain at 150 mV is 7.46 dB there. The price is 0.65 mW
       of supply power at tt with 300 mV of LO (4.61 against 3.95 mW) and 1.0 mW with 150 mV (design
       note "LO drive range").
     - gain_lo_range row at 150 mV and 600 mV on each LO source, tt, ss and ff; lo_rest_state row from
       the rest bench at 30 samples at tt, ss and ff
   * - F2
     - The worst RF-to-IF isolation of 30 samples is 33.8 dB at tt and 32.3 dB at ss, short of the 6 dB
       margin of the isolation budget. The LO duty and phase mismatch of the two buffer phases leaks
       the RF through the quad.
     - eats the isolation margin
     - Two antiphase MIMs across the IF outputs move the output pole to about 250 MHz, which holds the
       2.4 GHz leak 6 to 7 dB lower for 0.4 to 1.1 dB of gain (design note "RF-to-IF isolation margin").
     - lo_if_isolation_margin and rf_if_isolation_margin rows at 36 dB, 30 samples at tt, ss and ff
   * - F3
     - The wake, sleep, start-up, restart and self-bias benches were never run at the crossings of the
       specified ranges.
     - unknown until run
     - `make crossings` runs every bench at five crossings and writes doc/crossings.md, misses included.
       Its run on the extracted quad and driver met every row at all five crossings, so no block
       needed a mend there.
     - doc/crossings.md
   * - F4
     - The gain sigma over 30 samples is 0.88 dB at ss, with a worst sample 2.35 dB under the matched
       gain, and follows the IF amplifier's bias current.
     - eats the gain margin
     - The beta multiplier runs four unit instances in parallel and the tail diode has eight fingers
       (design note "IF amplifier bias mismatch").
     - gain_mismatch row at 30 samples at tt, ss and ff; sigma in the datasheet, section 5
   * - F5
     - pumice_quad/budget.py and pumice_quad/sizing.py import each other.
     - minor
     - The width study, which needs both, moved to pumice_quad/widths.py.
     - code read

4. Gaps of the signed-off version
---------------------------------

The signed-off single mixer was run again at conditions that its benches do not cover. Every case passed,
and the review found the two gaps below in what the datasheet and the rows show.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The datasheet gives no linearity (input 1 dB compression point, IIP3), no RF input impedance at the
       pins and no area, the first figures an integrator reads to place the mixer behind an LNA.
     - incomplete datasheet
     - Left to the later work that draws the IF amplifier and its reference, which adds compression and
       two-tone runs, the input impedance from the transistors and the model, and the area.
     - not covered yet; later work
   * - G2
     - The supply power follows the corner (3.16, 4.72 and 7.50 mW at ss, tt and ff, 8.2 mW at ff with
       150 mV of LO), because the widened self-biased first LO stages draw a trip-point current that no
       bias sets. Four such stages would break the pair's power budget.
     - blocks the pair's power budget
     - Behind the divider each phase runs its first stage at a bias current set from the reference
       (section 6) and its devices return to near the first cut's size.
     - iq_active_power at tt and iq_active_power_lo_range at 150 mV and 600 mV of LO (7.75, 8.16 and
       8.45 mW in the CI run)

5. Review of the I/Q plan
-------------------------

The plan of the I/Q pair was reviewed before it was built, by one reviewer with only the specification
and the plan. The table below gives each fault with the fix that the pair carries and the row or run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - In power-down the tail-less divider loses its clock bias while the LO still runs into its input
       MIMs. At ff and 85 C with 600 mV of LO the clock devices conduct on every LO peak (about 200 uA),
       and a clock gate at -0.6 V under a drain near 0.85 V sees 1.45 V.
     - blocks the power-down row and stresses the oxide
     - power_down_iq holds both clock gates at vss through 80 um NMOS switches. At 20 um the gates still
       swung 0.2 V and the latches drew 23 uA at ff (design note "Divider current in power-down").
     - iq_power_down and divider_gate_stress from the iq_sleep bench at ff with 600 mV of LO
   * - Q2
     - Two amplifiers with their own references differ by 1.1 dB at the worst of 30 samples, and 4 um by
       0.13 um clock pairs give 2.4 degrees of divider skew at the worst sample, so the image rejection
       falls to about 23 dB.
     - blocks the image rejection at the worst sample
     - Both amplifiers share if_reference and its tail diode, and their tails are fourteen separate
       instances (design note "IF amplifier gain tracking in the I/Q pair"). The clock devices are
       6 um2 each.
     - if_gain_difference at 30 samples at tt, ss and ff in CI; image_rejection at 30 samples by
       `make iq-mismatch` (29.9 dB at tt, unmet; ss and ff not run on this version)
   * - Q3
     - The pair toggles from its supply ramp, so the coarse start-up step of the single mixer is lost, and
       a 400 ns wake run toggles throughout. CI would take 38 to 42 minutes.
     - fails the CI time aim
     - 20 ns I/Q record, start-up of the references on the bias cells alone, late LO from a settled supply
       over 160 ns, 250 ns wake run. The single mixer's records were cut to two IF periods as well. The
       pair's 30-sample runs still did not fit within 200 CPU minutes beside the single mixer, so they
       run outside CI (README, section 6).
     - CI wall and CPU time in the README
   * - Q4
     - A divider that runs free above 5.17 GHz costs twice the needed speed and current.
     - costs power
     - Sized to run free at 2.7 GHz at tt, 2.5 GHz at ss and 3.0 GHz at ff (divider_free bench).
     - iq_gain_band_edge and iq_gain_lo_range at tt, ss and ff

6. Review of the changed I/Q plan
---------------------------------

While the pair was built, the stages behind the divider changed from the plan: stage1 has separate
coupling capacitors for its two gates, with its PMOS gate biased from a shared node vbp that the
reference sets, and the taper is AC-coupled and self-biased with a loop of its own. A second reviewer,
with only the specification and the changed plan, worked cases through it by hand. The table below
gives each finding, what was done and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C1
     - vbp is set by one finger of the clock-bias replica, so stage1 runs at the clock bias current
       itself, 28 to 77 uA over the corners rather than 50 uA at each, and its gain at 2.5 GHz at ss falls
       from about 1.9 to 1.4.
     - eats a margin
     - None in the circuit: the plan's text was wrong and the pair's description says the bias follows
       the reference. The transistors meet the gain at ss with 150 mV of LO (6.04 dB in the CI run), so the margin at ss is thinner than at tt and is written in the datasheet.
     - iq_gain_lo_range at ss
   * - C2
     - By hand, the self-biased taper sits 60 mV below both thresholds at ss and its small-signal gain is
       near 0.1, so it cannot restore a 0.4 to 0.66 V stage1 swing and the gate LO would collapse.
     - blocks the gain at ss (by hand)
     - Not borne out by the transistors: the taper switches on its large-signal swing, and at ss the
       gate LO is 376 mV with 300 mV of LO and the lower channel gain 6.04 to 6.40 dB from 150 mV to
       600 mV of LO and at the band edge. No change was made.
     - iq_gain, iq_gain_band_edge and iq_gain_lo_range at ss
   * - C3
     - Each stage1's current is set open loop by its own PMOS against vbp, and its threshold mismatch moves
       the phase of its output by 0.45 to 0.75 ps sigma, as much as the whole budget of the chains.
     - eats the image-rejection margin
     - Confirmed by 10-sample runs of the LO buffer with the mismatch of one group at a time at tt
       (phase sigma 0.94 degree from the divider, 0.97 from the stage1 devices, 1.09 from the tapers,
       0.37 from the drivers), with the PMOS length draw leading in the phases. The stage1 and taper PMOS
       are four instances of two fingers each and the divider's data devices two, at the same areas.
       The image rejection at the worst of 30 samples at tt rose from 28.0 to 29.9 dB and is listed as
       unmet (note "I/Q phase under mismatch").
     - image_rejection by `make iq-mismatch` (doc/iq_mismatch.md)
   * - C4
     - Power-down parks the clock gates, vbp and the chain inputs at the rails, and only the clock bias
       current recharges them, so the wake at ss may pass the 100 ns target.
     - eats a margin
     - None needed: the wake run gives 47.5, 72.5 and 35 ns at tt, ss and ff against 300 ns.
     - iq_wake_up
   * - C5
     - With 80 um clamps and no header, the clock devices still leak 1 to 2 uA at ff and 85 C with 600 mV
       of LO, and the clamps add capacitance at the clock gates.
     - eats the 1 uA target
     - Kept: the pair draws 2.45 uA at ff, under the 5 uA limit, and the gain at ss rose without the
       header's drop. The header gave 1.3 uA but put 1.323 V across its own gate.
     - iq_power_down and divider_gate_stress
   * - C6
     - A 30 ns settling span makes each I/Q run 50 ns, and CI with 30 samples at tt exceeds its time aim.
     - fails the CI time aim
     - The 30-sample runs moved outside CI. The span is kept, because the gate DC settles through Rb
       with 7 to 9 ns and the RF-to-IF reading follows it. The late LO stays 100 ns after enable, as its
       row asks.
     - CI times in the README
   * - C7
     - At ff the divider does not run free, so with no LO the tapers and drivers rest at their trip points
       and draw about 4.6 mW, and the gates rest near vgb rather than swinging.
     - minor
     - The case was seen with the load header of the first divider. Without it the divider runs free
       at ff too (3.0 GHz, divider_free bench). The gate peak before and after the LO arrives is held at
       every corner.
     - iq_late_lo_gate_peak at ff

The reviewer also found sound the headroom of stage1 and of the divider at ss, the stability of both
self-bias loops of each phase (slowest time constant 2.4 to 3.8 ns, damping 0.4 to 0.8), the coupling
between phases through vbp, the divider's own phase spread with 6 um2 clock devices, the power-down
state of the chains and the drift fit of the I/Q bench. The stage1 loop's margin is also shown by a
bench (iq_selfbias_margin, 84, 100 and 78 degrees at tt, ss and ff); the taper's loop has no port to
break in a bench and rests on the reviewer's analysis.

7. Cases met while building the pair
------------------------------------

The cases below were found while the pair was built, each with a design note.

.. list-table::
   :header-rows: 1
   :widths: 5 45 30 20

   * - No.
     - Case
     - Fix
     - Covered by
   * - B1
     - The plan's budget says that 0.2 dB and 2 degrees give 36 dB of image rejection. The formula gives
       33.6 dB, and 36 dB needs about 1.4 degrees beside 0.2 dB.
     - The worst-sample targets of the plan still clear the 30 dB limit by 3.6 dB.
     - test_image_rejection_known_answers
   * - B2
     - The first I/Q bench read a decaying DC offset of the IF outputs as IF and gave a matched image
       rejection of 34 to 37 dB whose sign followed the divider's start (note "I/Q bench settling").
     - Tones are read by a least-squares fit beside a quadratic drift.
     - image_rejection_matched; test_decaying_offset_is_not_read_as_if
   * - B3
     - A plain self-biased inverter behind the divider has a gain under one at ss (note "I/Q LO chain at
       the slow corner").
     - Stage1 with separately coupled gates and a set bias, and a coupled taper (section 6).
     - iq_gain at ss
   * - B4
     - Tail-less latches drew 23 uA in power-down at ff with 600 mV of LO through 20 um clamps (note
       "Divider current in power-down").
     - 80 um clamps.
     - iq_power_down
   * - B5
     - Two amplifiers on one reference differed by 0.32 dB at the worst of 30 samples at ss (note "IF
       amplifier gain tracking in the I/Q pair").
     - Fourteen tail instances, a 16-finger diode, loads of twice the area.
     - if_gain_difference
