# IF amplifier layout: dummy gate stubs

The result comes from `signoff run signoff/if_amp.toml --only drc,lvs` on the first drawn layout.

## 1. Failure

The kit's DRC deck found 12 M1.a errors (Metal1 narrower than 0.16 um), one at each dummy gate at the ends of the four tail rows and the two bleed rows. LVS was clean.

## 2. Cause

The Metal1 bar that ties a dummy gate to its ring or well tie was drawn from the gate centre outwards, and the dummy's gate stub stopped at the edge of that bar. Where the two met, only half of the 0.21 um stub touched the bar, which left a neck 0.105 um wide.

## 3. Fix

Every gate stub in the tail and bleed rows now runs through the full height of its bar, as the stubs of the active fingers already did.
