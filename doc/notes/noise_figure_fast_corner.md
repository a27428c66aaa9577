# Noise figure at the fast corner

The figures come from the model bench of `signoff run signoff/mixer.toml` on this version (switch_quad and lo_driver extracted, capacitance only). They are model estimates from .noise, because ngspice has no periodic noise analysis.

## 1. Miss

The stretch row noise_figure asks for at most 12 dB of double-sideband noise figure. The estimate is 11.57 dB at tt and 11.09 dB at ss, and 12.44 dB at ff, so the stretch row is missed at ff by 0.44 dB. The row is a stretch row and gates nothing. No design change has been tried for it.

## 2. Cause

The model splits the output noise at 100 MHz by origin. The IF amplifier's own noise, from its .noise run behind the ring's output resistance, is 86 to 87 percent of the total at every corner, as the table below gives.

| Corner | NF DSB | Bench sources | Switches | Fixed elements | IF amplifier |
| --- | --- | --- | --- | --- | --- |
| tt | 11.57 dB | 7.7 % | 6.2 % | 0.07 % | 86.1 % |
| ss | 11.09 dB | 8.3 % | 6.0 % | 0.05 % | 85.6 % |
| ff | 12.44 dB | 6.4 % | 6.2 % | 0.11 % | 87.4 % |

The quad is a voltage-mode ring that drives Cif into a high-impedance amplifier, so the amplifier's input-referred noise voltage is compared with the source's noise after the quad's 3.3 dB of conversion loss. The ff corner runs at 85 C, where the thermal noise of a device of the same transconductance is 0.8 dB above its level at 27 C, and the source's noise is referred to 290 K at every corner. Below about 50 MHz the flicker noise of the amplifier adds to it (doc/sweeps.md, section 2).

## 3. What would fix it

A quieter IF amplifier is the only lever that the breakdown leaves. A wider input pair at the same current, or a lower share of the pair current in the bleed sources (whose noise reaches the outputs directly), would lower the amplifier's share. Either moves the gain, the IF pole and the wake time, which hold today with margin, so the change is left for a later revision.
