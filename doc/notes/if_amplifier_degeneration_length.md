# IF amplifier degeneration length

## Failure

The degeneration resistors of the IF amplifier were rppd 10 um wide and 0.2 um long, about 12 ohm. The kit's rppd cannot be drawn shorter than 0.5 um. Its PCell draws a 0.5 um body when asked for 0.2 um, and a hand-drawn 0.2 um body fails Rppd.e (salicide block at least 0.5 um long) in the kit's DRC deck. LVS does not compare resistor bodies, so the short resistor would have passed LVS and put 20 ohm into the extracted amplifier, 0.28 dB less gain at every corner.

## Cause

The schematic size was chosen by value alone. In this kit most of a short rppd is its contact ends (35e-6/w ohm at each end), so 7 of the 12 ohm were contact resistance.

## Fix

Both resistors are now 16.4 um wide and 0.5 um long. The kit model gives 12.19, 13.17 and 11.24 ohm at tt, ss and ff against 12.19, 13.10 and 11.34 ohm before, and the amplifier alone at 100 MHz into 300 fF per side keeps its gain within 0.003 dB (11.60, 10.64 and 11.70 dB, schematic runs of the amplifier bench).
