# RF-to-IF isolation margin

The first row of the table is the sign-off run of the first cut. The others come from hand runs of the sign-off decks at tt with a scratch copy of mixer_core, outside CI, on the schematic.

## 1. Failure

The 30-sample mismatch run at tt (schematic, sign-off run of the first cut) meets the RF-to-IF row
with a worst sample of 33.8 dB (sample 4) and a median near 44 dB. The isolation budget asks for 6 dB
over the 30 dB limit, so the margin is 2.2 dB short of it. The LO-to-IF row has 35 dB of margin.

## 2. Cause

The leak is set by the LO phases, not by the quad. The duty difference between lod_p and lod_n has a
sigma of 2.6 ps under mismatch (design note "LO phase mismatch"), and each picosecond of it passes
RF straight to the IF nodes.

## 3. First remedy tried

A capacitor across ifq_p and ifq_n was added in a scratch copy of mixer_core and run on the same 30
seeds at tt. The table below gives the result. The added instance shifts the mismatch draws of the
devices after it, so the samples are not the same devices, but sample 4 stays the worst.

| Capacitor across the IF nodes | Worst RF-to-IF of 30 | Median | Gain, no mismatch |
| --- | --- | --- | --- |
| none (as built) | 33.8 dB | 44 dB | 8.86 dB |
| 0.5 pF | not run on 30 seeds | | 11.19 dB |
| 1.0 pF | 35.5 dB | 47.3 dB | 11.81 dB |

The capacitor raises the gain, because the IF node then holds its value through the LO crossings
instead of following the conductance ratio, but it buys only 1.7 dB of worst-case isolation. It is not
in the design yet. Closing the margin needs the phase balance of the LO buffer itself (a differential
duty loop, or larger first stages), weighed with the corners and mismatch, and the model must carry
any capacitor that is added.

## 4. Fix

The leak leaves the quad at 2.4 GHz, 24 times the IF, so it is filtered at the IF amplifier's output
rather than at the quad. Two antiphase MIM capacitors of 8.5 um by 8.5 um across if_p and if_n move the
output pole from about 480 MHz to about 250 MHz. The table below gives the amplifier's differential gain
from .ac runs of if_amp alone with the 300 fF loads (schematic, outside CI).

| Corner | 100 MHz, first cut | 100 MHz, filtered | 2.4 GHz, first cut | 2.4 GHz, filtered |
| --- | --- | --- | --- | --- |
| tt | 12.14 dB | 11.46 dB | -2.10 dB | -8.86 dB |
| ss | 11.80 dB | 10.70 dB | -4.15 dB | -11.36 dB |
| ff | 11.98 dB | 11.58 dB | -0.35 dB | -6.58 dB |

The filter buys 6.2 to 7.2 dB of RF-to-IF isolation for 0.4 to 1.1 dB of gain, and costs no power. It
adds no wake time, since its time constant is under 1 ns. A 30-sample `signoff sim` of the mixer bench at
ss (schematic, with the four-unit beta multiplier of the design note "IF amplifier bias mismatch" and
the first cut's LO buffer) gave a worst RF-to-IF isolation of 38.4 dB at sample 4, against 32.3 dB for
the first cut in the review. The figures of every corner are in the datasheet, from the sign-off run.
