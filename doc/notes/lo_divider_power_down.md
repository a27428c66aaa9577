# Divider current in power-down

Every figure here comes from `signoff sim` of the lo_buffer_iq bench with `--at sleep=1 --at lo_amp=0.6` on the schematic, with two 20 um NMOS clamps from clk_p and clk_n to vss on pd_i as the stand-in for the power-down block. The current is the mean over 20 ns to 30 ns.

## 1. Failure

With the loads of both latches on vdd, the LO buffer drew 23.3 uA at ff and 85 C, against 5 uA for the whole pair. At tt it drew 2.4 uA.

## 2. Cause

The clamps hold the clock gates at vss, but through the 0.6 pF input capacitors and the 50 ohm sources the gates still swing from -0.18 V to +0.21 V. The clock devices are 24 um wide, and at ff and 85 C their subthreshold current at 0.21 V flows through the data pairs and the loads, whose outputs sagged 18 mV below vdd on every LO peak.

## 3. Fix

The two loads of each latch hang from a 32 um PMOS header with its gate on pd_i. It drops under 20 mV at ss, and the matched benches at tt, ss and ff kept their figures within the run-to-run spread (phase_deg 89.8 to 90.0 degrees over 150 mV to 600 mV and 5.0 to 5.167 GHz). With the header alone the floating latch was pulled 15 mV below vss by the clock, which put 1.335 V across the header's gate, so a 2 um NMOS on pd_i holds the header drain at vss. The table below gives the result.

| Corner | Supply current | Highest gate-to-drain, clock and latch devices | Highest, power-down switches |
| --- | --- | --- | --- |
| ff, 1.32 V, 85 C | 1.55 uA | 0.19 V | 1.3227 V |
| tt, 1.2 V, 27 C | 2.21 uA | below 0.2 V | 1.2026 V |
| ss, 1.08 V, -40 C | 2.38 uA | below 0.2 V | 1.0835 V |

The current is still falling at 30 ns: at ff it is 1.15 uA over the last 5 ns. The power-down switches see the supply on their gates against a node held at vss, with 2.7 mV of LO ripple on it.
