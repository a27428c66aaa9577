# Quadrature accuracy of the I/Q pair

## 1. Design

The four clock devices of the divider share one current-source tail. An unbalanced LO carries a
5 GHz common mode on both clock gates. In the tail-less divider that common mode set the latch
current at each edge, in opposite directions at the master's and at the slave's edges, so the two
latches switched with different delays. On one tail the common mode moves only the tail node, and
any error of the tail current is common to I and Q. The loads fall from 1.6 to 1.2 kohm to hold the
gate LO at ss, where the tail's drain voltage is taken from the latch swing. The data and
cross-coupled pairs of both latches are 0.2 um long, because their offsets set most of the
divider's share of the I/Q phase spread. No loop is built
(section 5).

The table below gives the devices that the change adds or resizes.

| Device | Size | Purpose |
| --- | --- | --- |
| xtail_a, xtail_b, xtail_c | 48 um by 1 um, 16 fingers each | 1.2 mA shared by both latches, gates on tail_bias |
| xrep_ck over xrep | 6 um by 0.25 um over 6 um by 1 um | replica stack, a clock unit over a tail unit, 50 uA from ibias |
| xrdrop | rppd 0.5 um by 7.2 um from ibias to tail_bias | puts the clock gates about 0.2 V over the tail gates, so the tails keep about 0.2 V of drain voltage |
| xm_rp, xm_rn, xs_rp, xs_rn | rppd 1.5 um by 6.8 um | 1.2 kohm loads, 1.5 um wide to cut the width error |
| xmbias over xmbias_t | 3 um by 0.25 um over 3 um by 1 um | chain bias, half of the replica stack, 25 uA at the replica's drain voltage |
| data pairs, two instances a side | 4.5 um by 0.2 um, 2 fingers each | 0.2 um long, off the steep part of the threshold roll-off, 2.3 times the area of the first cut |
| cross-coupled pairs | 9 um by 0.2 um, 2 fingers | as the data pairs |

## 2. Where the spread lay

The design note "Where the I/Q phase spread lies" gives the runs that placed the spread of the
tail-less pair. With mismatch in lo_buffer_iq alone the phase sigma at the IF was 2.00 degrees;
with every device but lo_buffer_iq drawing it was 0.12 degree. Nothing after the gates needs a fix.
Inside the buffer the divider, stage1, the taper and the drivers each held 0.46 to 0.72 degree at
the gates, and the phase error at the IF is 1.30 times the error of the gate fundamentals.

With no mismatch, 1 dB less amplitude and 5 degrees of lag on one LO source gave 2.6 to 5.3 degrees
of phase error at the IF at tt and ff (26.7 to 32.7 dB of image rejection).

## 3. Price

The change switches no new rail-to-rail capacitance. The tail node carries only the second
harmonic of the clock, and the latch outputs keep their swing. The cost is the tail current,
1.2 mA from the supply (1.44 mW at tt). The tail-less divider drew 1.15 to 1.74 mW at tt from 150 to
600 mV of LO (design note "I/Q LO chain at the slow corner"), so the pair was priced at about 8.15 mW
at tt with 600 mV of LO, against its earlier 8.45 mW.

## 4. Cases the change must hold

| Case | Hazard | Row or run |
| --- | --- | --- |
| ss with 150 mV of LO at 5.167 GHz | the tail's drain voltage and the lower loads cut the latch swing, so the chains lose gain | iq_gain_band_edge and iq_gain_lo_range at ss, without mismatch; under mismatch most samples fall under 4 dB (signoff/pending) |
| Fast devices at 1.08 V and 85 C with 150 mV of LO | the clock devices lose their drain voltage to the tail and the latches stop dividing | iq_gain_fast_low_supply |
| Unbalanced LO, either source weaker | the tail node's capacitance lets the 5 GHz common mode through | image_rejection_lo_imbalance at tt, ss and ff, with the weaker source lagging; with it leading the 30 dB fails at ss (signoff/pending) |
| Power-down with 600 mV of LO at ff | the clock devices and the tail conduct on LO peaks | iq_power_down and divider_gate_stress |
| Supply ramp with enable high | the replica stack starts late and the chains start at the wrong bias | iq_bias_start |
| No LO | the divider runs free, or rests with the chains at their trip points | divider_free bench, iq_late_lo_gate_peak |
| Mismatch | the tail and replica set a common current, the clock devices' offsets still move the edges | image_rejection at 30 samples at tt; make iq-mismatch at tt, ss and ff |

## 5. The servo that was not built

A quadrature servo was planned first: a detector of eight switches on the four lod nodes, an
integrator, and varactors on the I taper outputs. Its review showed three blocking cases. The
varactor gave 17.7 ps of lag but only 4.1 ps of lead about its mid-range voltage. At ss the lod
nodes carry a 0.36 to 0.45 V sine rather than a square, and the detector's gain fell from 5.6 to
0.7 to 1.2 mV per degree. Its random offset of 4.6 mV at tt (0.8 degree) would then become 3 to 5
degrees at ss, worse than the open-loop spread. The gate phase does track the IF phase, so a
detector on the gates or on lod is the right sensor. The loop stays the remaining lever once a
detector works on the ss swing with an offset under 1 mV.

## 6. Rows

The table below gives the rows that the change adds to the pair's configuration.

| Row | Bench | Limit | Corners |
| --- | --- | --- | --- |
| image_rejection | iq, 30 fixed-seed samples | at least 30 dB | tt in CI, within its 200 CPU minutes |
| image_rejection_ss_ff | iq, 30 fixed-seed samples | at least 30 dB | ss and ff by make iq-mismatch |
| image_rejection_lo_imbalance | iq, no mismatch, 1 dB less and 5 degrees late on one LO source, each source | at least 30 dB | tt, ss, ff |
| iq_gain_fast_low_supply | iq, 1.08 V, 150 mV of LO at 5.167 GHz | at least 4 dB | ff |

Every other row of the pair stays as it is. The planted fault puts the slave's clock devices back
on vss, as in the tail-less netlist, and image_rejection_matched must catch it.
