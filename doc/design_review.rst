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

8. Review of the built I/Q pair
-------------------------------

The landed pair was run at conditions its CI benches did not cover. The matched rows held at the
crossings that were tried, with 600 fF of IF load and with iref 20 percent off at ss. The table below
gives what did not hold, with what was done.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - H1
     - With no mismatch, 1 dB less amplitude on one LO source gave 5.5 degrees of I/Q phase error at tt
       (26.3 dB of image rejection) and 3.7 degrees at ss (29.9 dB). The tail-less clock devices passed
       the 5 GHz common mode of the unbalanced LO into the latch currents, in opposite directions at the
       master's and the slave's edges.
     - blocks the image rejection with a real balun
     - The four clock devices share one tail of three 48 um by 1 um units (note "Divider common mode
       from an unbalanced LO"). With 1 dB less and 5 degrees of lag on either source the image rejection
       is 43.8, 40.3 and 50.9 dB at tt, ss and ff at 300 mV of LO, and 37.7 dB at ss with 600 mV.
     - image_rejection_lo_imbalance at tt, ss and ff; fault slave_clock_off_tail
   * - H2
     - The image rejection at the worst of 30 fixed-seed samples was 29.9 dB at tt, 28.3 dB at ss and
       32.1 dB at ff, with a phase sigma of 2.20, 2.02 and 1.72 degrees.
     - blocks the pair's image rejection
     - The shared tail, and the divider's data and cross-coupled pairs lengthened to 0.2 um (note
       "I/Q phase under mismatch", section 7), cut the phase sigma to 1.04, 1.06 and 1.11 degrees, and
       the worst sample gives 32.9, 33.6 and 32.8 dB (doc/iq_mismatch.md). The phase sigma stays above
       the plan's 0.8 degree target at every corner (signoff/pending).
     - image_rejection (30 samples at tt) in CI; image_rejection_ss_ff by make iq-mismatch. A row of
       8 samples at ss and ff was run once in CI (36.7 dB at the worst) and dropped, because it took CI
       past 200 CPU minutes.
   * - H3
     - The RF-to-IF isolation of the pair at the worst of 30 samples was 37.7 dB at tt and 39.0 dB at ss
       against the 36 dB row, where the single mixer keeps 43.9 dB or more.
     - eats the isolation margin
     - None beyond the phase balance. The first shared-tail cut with two tail units gave 34.3 dB at tt,
       under the row, and was not kept. The kept cut gives 38.3, 41.1 and 39.9 dB.
     - iq_rf_if_isolation by make iq-mismatch
   * - H4
     - The pair drew 11.6 mW at ff with 300 mV of LO and 12.0 mW with 600 mV, and the datasheet did not
       say so.
     - datasheet
     - The datasheet gives the power at every corner and LO amplitude. The shared tail's current does
       not follow the LO amplitude, and the pair at ff draws 11.61 mW at 300 mV and 11.66 mW at 600 mV
       of LO.
     - datasheet section 12.3, from make iq-mismatch
   * - H5
     - Leading weaker LO source, some ss mismatch samples and ss at 150 mV, 5.167 GHz under mismatch
       miss 30 or 4 dB; iref on in power-down breaks 5 uA.
     - datasheet
     - Documented, iref off as a pin condition.
     - signoff/pending; pin table

9. Review of the quadrature plan
--------------------------------

The plan for the pair's quadrature accuracy was reviewed by one reviewer with only the specification
and the plan, and the built pair for facts. The table below gives each finding and what became of it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - The plan blamed each stage's input offset over its input slope, which predicts 1.6 degrees for
       the stage1 NMOS where 0.23 degree was measured. The self-bias and coupling remove static offsets,
       and what remains is each unshared stage's delay times its current mismatch.
     - misleads the choice of way
     - The spread was placed by group runs before a way was chosen (note "Where the I/Q phase spread
       lies"). The divider, stage1, the taper and the drivers each held 0.46 to 0.72 degree at the gates.
     - group runs in that note
   * - S2
     - The earlier group shares added to 1.78 degrees against 2.2 degrees in the whole pair, so about
       1.6 degrees was not placed and might lie after the gates.
     - may block the row
     - 30 samples with mismatch in lo_buffer_iq alone gave 2.00 degrees at the IF, and 30 with it matched
       gave 0.12 degree. Nothing after the gates needs a fix. The earlier gap was the sampling error of
       10-sample runs.
     - those two runs, in note "Where the I/Q phase spread lies"
   * - S3
     - A servo's detector works on 2.5 GHz edges, and 1.3 ps of rise-to-fall skew in an XOR locks
       1.15 degrees off.
     - blocks 40 dB with a loop
     - No loop was built (section 10).
     - none needed
   * - S4
     - A loop at its limits stops a channel near 17 uA at ss, leaks to a rail in a 1 ms sleep at ff, and
       a wake run from its null cannot fail.
     - blocks at ss
     - No loop was built (section 10).
     - none needed
   * - S5
     - Only 1.55 mW was left under the power limit at 600 mV of LO, and retiming needs 1.1 to 1.4 mW.
     - costs power
     - The shared tail was priced at 1.44 mW against the tail-less divider's 1.15 to 1.74 mW at tt, about
       8.15 mW for the pair at 600 mV of LO. The pair draws 8.01 mW there.
     - iq_active_power_lo_range

10. The quadrature servo that was not built
-------------------------------------------

A quadrature servo was planned first: a detector of eight switches on the four lod nodes, an
integrator, and varactors on the I taper outputs. Its review showed the three blocking cases below.

.. list-table::
   :header-rows: 1
   :widths: 45 25 30

   * - Failing case
     - Severity
     - Outcome
   * - The varactor gave 17.7 ps of lag but only 4.1 ps of lead about its mid-range voltage, so the loop
       could not cover four sigma of the spread in both directions.
     - blocks the loop's range
     - loop not built
   * - At ss the lod nodes carry a 0.36 to 0.45 V sine rather than a square, and the detector's gain fell
       from 5.6 to 0.7 to 1.2 mV per degree.
     - blocks the loop at ss
     - loop not built
   * - The detector's random offset of 4.6 mV at tt (0.8 degree) becomes 3 to 5 degrees at ss, worse
       than the open-loop spread.
     - blocks the loop at ss
     - loop not built

11. Review of the shared-tail divider
-------------------------------------

The change of the divider was reviewed before the pairs were lengthened, by one reviewer with only
the specification, the quadrature plan and the cells. The reviewer ran its own decks of the whole
pair with the kit's models, every block from its schematic. The table below gives each finding, with
what was done and what covers it. Figures after "now" come from the version in cells/, from the
named `signoff sim` runs with switch_quad and lo_driver extracted, or from the reviewer's deck on the
schematic where the finding says so.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - W1
     - Fast devices at 1.08 V and 85 C with 150 mV of LO at 4.8 and 5.167 GHz: the divider did not
       divide, and its outputs stayed within 25 mV. The clock devices kept 72 mV of drain voltage
       against a saturation voltage of 231 mV. It divided again at 220 mV of LO.
     - blocks the gain at a crossing
     - Confirmed on the reviewed cut with the reviewer's deck run for 50 ns (no swing at all). The data
       and cross-coupled pairs at 0.2 um, lengthened for their mismatch, have a lower threshold, and the
       same deck now gives 691 mV peak to peak at the divider outputs. The tail is not made to follow a
       replica of the whole stack, because the version in cells/ divides at this case with 6.64 dB of
       gain.
     - iq_gain_fast_low_supply (new row, ff at 1.08 V with 150 mV of LO at 5.167 GHz)
   * - W2
     - The tail carries 1.05, 0.69 and 1.48 mA at tt, ss and ff rather than 1.2 mA, because the
       constant-gm clock bias gives 48, 34 and 67 uA, and its drain sits below the saturation voltage
       of the tail devices at every corner.
     - eats a margin
     - None in the circuit. The tail's drain voltage costs some of its rejection of the common mode, and
       the rows with the unbalanced LO are met with 10 dB of margin at tt and ss. The currents per corner
       are given in the datasheet. The tail voltage is printed by the lo_buffer_iq bench (now 0.19, 0.12
       and 0.23 V with 50 uA of clock bias).
     - image_rejection_lo_imbalance; lo_buffer_iq bench (tail_v)
   * - W3
     - With the unbalanced LO the chains add most of the 1.0 to 1.4 degrees at the gates, and at ss with
       600 mV of LO the reviewer's deck gave 33.4 dB.
     - eats a margin
     - None in the circuit. The version in cells/ gives 37.7 and 55.2 dB at ss with 600 mV of LO (either
       source, `signoff sim signoff/mixer_iq.toml iq --corner ss --at lo_amp=0.6 --at lo_weak=1,-1`),
       and 39.7 dB at 5.167 GHz. No row at 600 mV was added, to keep CI within its CPU time.
     - image_rejection_lo_imbalance at 300 mV; that run
   * - W4
     - Six samples at ss with 150 mV of LO gave 1.66 degrees rms at the IF (34.4 dB worst), which
       predicts a miss of the 30-sample row with a probability near 0.6.
     - likely blocks image_rejection_ss_ff
     - The 0.2 um pairs cut the sigma at ss with 300 mV of LO from 1.31 to 1.06 degrees, and the worst of
       30 is 33.6 dB. The 30-sample run at 150 mV of LO was not made.
     - image_rejection_ss_ff by make iq-mismatch (300 mV of LO)
   * - W5
     - At ss with 150 mV of LO the gates carry no LO until 73 ns after enable, because 34 uA must charge
       the clock nodes and the tail gate.
     - eats a margin of the wake row
     - None needed. The wake bench now takes lo_amp, and at ss with 150 mV of LO both channels are
       within 1 dB at 102.5 ns against 300 ns (`signoff sim signoff/mixer_iq.toml iq_wake --corner ss
       --at lo_amp=0.15`). No row was added, because a wake run costs about 6 CPU minutes.
     - iq_wake_up at 300 mV; that run
   * - W6
     - With no LO the divider runs free at 3.6 to 4.1 GHz, and lod swings rail to rail at ff.
     - minor
     - Expected, and the gate peak is held. With the 0.2 um pairs it runs free at 2.43, 2.11 and
       2.61 GHz at tt, ss and ff (divider_free bench).
     - iq_late_lo_gate_peak
   * - W7
     - The planted fault with the slave's clock devices on vss gives 39 degrees of error with a
       balanced LO, so it shows nothing about the unbalanced-LO row.
     - minor
     - The fault is aimed at image_rejection_matched, which it fails at every corner. The unbalanced-LO
       row is held by its own runs, and no slip was found that moves that row alone without weakening
       the design.
     - fault slave_clock_off_tail
   * - W8
     - The comment in power_down_iq still said that the clock pair has no tail.
     - minor
     - Reworded.
     - none needed

The reviewer found sound the pair's power at tt (7.82 mW with 600 mV of LO in its deck), the
power-down current at ff (1.64 uA) with the clock gates within 60 mV of vss, the lock of the divider
with 150 mV at 4.8 GHz at every corner, the gain at ss with 150 mV at 5.167 GHz, the case of fast
devices at 1.32 V, and the stability of the replica stack by hand (poles near 32 MHz and 5.5 GHz).

12. Cases met while building the quadrature fix
-----------------------------------------------

The cases below were found while the quadrature fix was built, each with a design note.

.. list-table::
   :header-rows: 1
   :widths: 5 45 30 20

   * - No.
     - Case
     - Fix
     - Covered by
   * - B6
     - A tail for each latch put each tail's mismatch between I and Q and cut the gate LO at ss from 352
       to 262 mV (note "Divider common mode from an unbalanced LO").
     - One tail for all four clock devices.
     - image_rejection_lo_imbalance
   * - B7
     - The shared tail with two units and 1.6 kohm loads gave 4.87 dB at ss with 150 mV of LO, because
       the constant-gm clock bias gives only 34 uA at ss, and 34.3 dB of RF-to-IF isolation at the worst
       of 30 samples at tt.
     - Three tail units and 1.2 kohm loads.
     - iq_gain_lo_range at ss; iq_rf_if_isolation by make iq-mismatch
   * - B8
     - With lo_weak = 1 the lo_buffer_iq bench stopped with "record does not cover the tone window",
       because ngspice wrote its first point a fraction of a step after the start of the record (note
       "Tone window of the LO buffer bench").
     - The tone window starts at the first point when that is at most one print step (2 ps) late,
       and a later start is refused.
     - test_record_starting_a_fraction_of_a_step_late, test_record_starting_late_fails
   * - B9
     - The image rejection at the worst of 30 samples at ss was 29.7 dB with the minimum-length data
       and cross-coupled pairs, which lead the divider's share (note "Where the I/Q phase spread lies",
       section 3).
     - Pairs at 0.2 um.
     - image_rejection_ss_ff by make iq-mismatch
