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
