# Where the I/Q phase spread lies

Every figure here comes from `signoff sim` at tt on the schematic (all blocks, `--schematic`),
300 mV of LO at 5.0 GHz, outside CI, on copies of the tree made by `python3 -m pumice_quad.groups`.
The copy sets mm_ok=0 on every kit device outside the group (`--only`) or inside it (`--hold`), so
only the group draws mismatch. The samples are the fixed seeds 1 to N of the sign-off command.

## 1. Buffer against the rest

The table below gives 30 samples of the iq bench (`signoff sim mismatch/iq_mismatch.toml iq
--corner tt --samples 30 --schematic`) with the mismatch of lo_buffer_iq alone (lo_buffer_iq,
lo_phase_iq, lo_divider and lo_driver) and with every other device drawing.

| Mismatch in | Phase error sigma | Gain imbalance sigma | Image rejection, worst of 30 |
| --- | --- | --- | --- |
| lo_buffer_iq alone | 2.00 degrees | 0.023 dB | 29.3 dB |
| Everything but lo_buffer_iq | 0.12 degree | 0.047 dB | 46.5 dB |

The quads, the RF coupling and the IF amplifiers add 0.12 degree, so nothing after the gates needs
a fix. The unplaced 1.6 degrees of the earlier group runs were the sampling error of 10-sample runs.

In the first run the iq bench also records the differential gate voltage of both quads. Over its 30
samples the phase error at the IF is 1.30 times the phase error of the gate fundamentals, with a
correlation of 0.996 (gate sigma 1.54 degrees). The quads switch where the gate crosses the switch
threshold, below the middle of the gate swing, and there an edge time moves further than the
fundamental. A gate phase sigma of 0.6 degree is needed for 0.8 degree at the IF.

## 2. Groups inside the buffer

The table below gives the lo_buffer_iq bench (`--samples 20`), which reads the phase of the gate
fundamentals, with one group drawing at a time.

| Group | Samples | Phase sigma at the gates | Divider phase sigma |
| --- | --- | --- | --- |
| Whole buffer | 20 | 1.47 degrees | 0.51 degree |
| lo_divider | 19 | 0.72 degree | 0.42 degree |
| stage1 of the four phases, with its coupling and bias | 18 | 0.59 degree | 0.11 degree |
| Taper of the four phases, with its coupling, footer and bias | 18 | 0.46 degree | under 0.01 degree |
| Both lo_driver cells | 19 | 0.59 degree | under 0.01 degree |

With 18 to 20 samples each sigma carries about 17 percent of standard error, so the three chain
groups cannot be ranked. No group holds more than a third of the variance, so area in one stage
buys little: halving the variance of the divider and stage1 together leaves 1.36 degrees at the
gates and 1.77 degrees at the IF. Area in every group would cost about twice the chains' and
drivers' 3.8 mW.

## 3. Groups after the shared tail

The runs below repeat section 2 on the divider with the shared tail and 1.2 kohm loads, with the
lo_buffer_iq bench and an ideal 50 uA of clock bias, on the schematic.

| Group | Corner | Samples | Phase sigma at the gates | Divider phase sigma |
| --- | --- | --- | --- | --- |
| lo_divider | tt | 20 | 0.86 degree | 0.39 degree |
| Everything but lo_divider | tt | 20 | 1.18 degrees | 0.08 degree |
| lo_divider | ss | 12 | 1.75 degrees | 0.69 degree |
| Everything but lo_divider | ss | 12 | 0.98 degree | 0.07 degree |
| Divider loads | tt | 16 | 0.09 degree | 0.01 degree |
| Divider clock devices | tt | 16 | 0.40 degree | 0.21 degree |
| Divider data and cross-coupled pairs | tt | 16 | 0.84 degree | 0.37 degree |

The divider's phase error at its own outputs grows about two times through the chains, because
an offset of a latch also moves the swing and the common mode of its outputs, which the coupled
stages turn into delay. At ss the divider leads, and inside it the minimum-length data and
cross-coupled pairs lead. The two halves add to more than the 1.18 and 1.31 degrees that the iq
bench gives at the IF over 30 samples with the drawn drivers, so these runs rank the groups and
do not set the budget. Holding a group's mismatch also changes the draw of every other device, so
the samples of one run cannot be set against the same samples of another.
