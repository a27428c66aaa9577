# I/Q LO chain at the slow corner

Every figure here comes from `signoff sim` of the lo_buffer_iq bench on the schematic, matched, and from scratch decks of one self-biased inverter and of the divider with its chain load, outside CI. The scratch decks are not kept in the project.

## 1. Failure

The first cuts of lo_phase_iq followed lo_phase: an AC-coupled inverter self-biased at its trip point, then one or two inverters and the taper into lo_driver. At tt they toggled, but at ss the gates did not reach a full LO. The table below gives the cut with a 0.2 um first stage (3 um and 7.5 um), a 0.13 um second stage (2 um and 5 um) and the taper, at 300 mV of LO and 5.0 GHz.

| Corner | Gate LO, I / Q | Duty of lod_i_p | Division ratio at the gates | Supply power |
| --- | --- | --- | --- | --- |
| tt | 557 / 557 mV | 53.6 % | 2.000 | 5.45 mW |
| ss | 197 / 197 mV | 68.7 % | 2.002 | 2.72 mW |

The divider itself divided correctly at ss. The ratio above 2 at the gates shows missed edges in the chains.

## 2. Cause

The divider gives 0.4 to 0.55 V peak to peak at ss (150 mV to 300 mV of LO), and the coupling capacitor passes 0.7 to 0.9 of it to the chain. Its swing is bounded by headroom, because the drains of the clock devices fall to 50 to 110 mV at the peaks, deep in the triode region. Twice the clock current raised the swing at ss by about 25 percent only.

At ss the thresholds of both device types sum to about the supply, so an inverter self-biased at its trip point runs in weak inversion. The table below gives the trip-point current of a 1 um NMOS with a 2.5 um PMOS, and its gain at 2.5 GHz into 10 fF.

| Length | tt | ss | ff |
| --- | --- | --- | --- |
| 0.13 um | 24.7 uA, gain 2.4 | 2.0 uA, gain 0.51 | 79.9 uA, gain 4.4 |
| 0.2 um | 26.5 uA, gain 2.2 | 4.7 uA, gain 0.85 | 65.3 uA, gain 3.3 |
| 0.3 um | 24.6 uA, gain 1.8 | 6.1 uA, gain 0.93 | 52.6 uA, gain 2.5 |

A wider first stage raises its gain at ss only until its input capacitance loads the divider, whose outputs are 1.6 kohm, and the divider swing then falls. An 8 um by 20 um first stage gave 0.29 V peak to peak at its output against 0.45 V for a 6 um by 15 um one. The stages after it amplify the offset between their trip points and the DC level of the stage before, which moved the duty and dropped edges at ss.

## 3. Fix

Each gate of stage1 has its own 0.1 pF coupling capacitor. The NMOS is self-biased through 27 kohm from the output, and the PMOS gate is biased through 20 kohm from vbp, a PMOS diode fed with 25 uA from one finger of the clock replica. Stage1 then runs at 50 uA at every corner, in moderate inversion at ss, and its output swings nearly rail to rail there. The taper is coupled through 0.22 pF and self-biased through 27 kohm, so its input is centred on its own trip point. Slower bias networks (50 kohm at the PMOS gate, 100 kohm in either feedback) had not settled after 20 ns and left up to 10 degrees of I/Q error at ss in the record window. The table below gives the lo_buffer_iq bench with this chain at 150 mV of LO and 5.167 GHz, the hardest case.

| Corner | Gate LO, I / Q | phase_deg | Duty of lod, range | Supply power |
| --- | --- | --- | --- | --- |
| tt | 547 / 547 mV | 89.97 | 49.7 to 50.2 % | 5.02 mW |
| ss | 337 / 337 mV | 89.96 | 48.5 to 48.8 % | 3.00 mW |
| ff | 600 / 600 mV | 89.97 | 47.5 to 48.2 % | 6.54 mW |

In the design before the divider header (design note "Divider current in power-down"), at tt the four chains draw 1.44 mW at 150 mV and 1.54 mW at 600 mV of LO, the two drivers 2.38 mW and the divider 1.15 mW to 1.74 mW.
