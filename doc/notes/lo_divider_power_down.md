# Divider current in power-down

Sections 1 and 2 come from `signoff sim` of the lo_buffer_iq bench with `--at sleep=1 --at lo_amp=0.6` on the schematic, with two 20 um NMOS clamps from clk_p and clk_n to vss on pd_i as the stand-in for the power-down block. The current is the mean over 20 ns to 30 ns.

## 1. Failure

With the loads of both latches on vdd, the LO buffer drew 23.3 uA at ff and 85 C, against 5 uA for the whole pair. At tt it drew 2.4 uA.

## 2. Cause

The clamps hold the clock gates at vss, but through the 0.6 pF input capacitors and the 50 ohm sources the gates still swing from -0.18 V to +0.21 V. The clock devices are 24 um wide, and at ff and 85 C their subthreshold current at 0.21 V flows through the data pairs and the loads, whose outputs sagged 18 mV below vdd on every LO peak.

## 3. Fix

A first fix hung the two loads of each latch from a 32 um PMOS header with its gate on pd_i, with a
2 um NMOS holding the header's drain at vss, because the floating latch was pulled 15 mV below vss by
the clock. The pair then drew 1.27 uA at ff, but the header's gate-to-drain voltage rode 2.9 mV above
the supply on the LO ripple of its drain (1.3229 V against the 1.32 V of the divider_gate_stress row),
and the header dropped up to 20 mV at ss in normal operation.

The header was dropped. Instead the clamps of power_down_iq are 80 um NMOS (about 8 ohm), which hold
the clock gates within 60 mV of vss with 600 mV of LO, so the clock devices stay off. The table below
gives the sleep bench of the whole pair (`signoff sim signoff/mixer_iq.toml iq_sleep`, schematic, on a
copy of the tree with this change).

| Corner | Supply current of the pair | Highest gate-to-drain or gate-to-source, divider |
| --- | --- | --- |
| ff, 1.32 V, 85 C | 2.44 uA | 1.10 V |
| tt, 1.2 V, 27 C | 0.06 uA | 1.01 V |
| ss, 1.08 V, -40 C | 0.04 uA | 0.91 V |

The larger clamps add drain capacitance at the clock gates, but without the header's drop the gate LO
at ss rose from 357 mV to 379 mV and the gain of each channel from 6.33 dB to 6.36 dB (iq bench at ss).
The current at ff is under the 5 uA limit and over the 1 uA target of the pair's plan.
