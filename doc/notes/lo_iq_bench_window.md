# Tone window of the LO buffer bench

The figures here come from `signoff sim signoff/mixer_iq.toml lo_buffer_iq --corner tt --samples 0
--at lo_weak=1` on the schematic, outside CI.

## 1. Failure

With the lo_p source 1 dB weaker and 5 degrees late, the bench's post script stopped with "record
does not cover the tone window", so the run gave no figures. The same bench with a balanced LO read
its tones as before.

## 2. Cause

ngspice wrote the first point of the record a fraction of a time step after the requested start of
the record. The tone reader placed its window of whole periods from the requested start, so the
window began before the first recorded point and the coverage check refused it.

## 3. Fix

When the first recorded point is at most one print step (2 ps) after the requested start, the window
of whole periods starts from that point. A record that starts later, or ends early, is refused.
test_record_starting_a_fraction_of_a_step_late reads a tone from a record that starts 0.5 ps late, and
test_record_starting_late_fails refuses one that starts 1 ns late. With the fix, `signoff sim
signoff/mixer_iq.toml lo_buffer_iq --corner tt,ss --samples 0 --at lo_weak=1,-1` (schematic) gave
figures at all four points, with the gate phase between 90.51 and 91.07 degrees.
