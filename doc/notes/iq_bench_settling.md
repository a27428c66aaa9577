# I/Q bench settling and the drift of the IF outputs

The figures come from `signoff sim signoff/mixer_iq.toml iq --corner tt --samples 0` on the first
whole pair (schematic, switch_quad and lo_driver extracted), and from a copy of the same bench with
60 ns of settling, outside CI.

## 1. Failure

The first I/Q bench read a 20 ns record after 30 ns of settling with one DFT bin per tone. It gave a
gain imbalance of -0.28 dB and a phase error of -0.47 degrees at tt with 300 mV of LO, so an image
rejection of 35.7 dB against the 40 dB row, and +0.34 dB and +0.62 degrees with 150 mV. The sign of
the imbalance followed the state in which the divider started, which a matched circuit cannot explain.

## 2. Cause

The IF outputs carry a differential DC offset left by the LO start, which decays through the Cif bias
resistors with a time constant near 22 ns. In the I channel it fell from -2.2 mV to -1.4 mV between
the two 10 ns frames of the record. A rectangular window reads that slope as a component at 100 MHz
of about 3 percent of the IF, with a phase that depends on the start. With 60 ns of settling the same
bench gave -0.075 dB and -0.20 degrees (46.7 dB).

## 3. Fix

Every tone of the pair is read by a least-squares fit at its known frequency beside a quadratic drift
term (pumice_quad/iq.py). On the 30 ns record the gains of both channels then lie within 0.005 dB of
those of the 60 ns run, for 7.49 dB each at tt, and the image rejection is above 65 dB at 150, 300 and
600 mV of LO. A longer settling would cost about 1.5 CPU seconds a nanosecond on every run of the pair.
The fit also reads the band-edge tones, which are not coherent in a 20 ns window.
