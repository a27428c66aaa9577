# IF reference layout: gate heads at the channel end

The result comes from `signoff run signoff/if_reference.toml --only drc,lvs` on the first drawn layout.

## 1. Failure

The kit's DRC deck reported 156 errors of Cnt.f (contact on Activ to GatPoly at least 0.11 um) and 78 of Gat.d (GatPoly to Activ at least 0.07 um), all at the gate ends of the 0.13 um devices.

## 2. Cause

The poly pad of each gate head is 0.3 um wide to hold its contact. It started at the end of the channel, so on a 0.13 um gate it came within 0.07 um of the source and drain contacts and overlapped the Activ edge.

## 3. Fix

The pad now starts 0.18 um past the channel, where the kit's own gate poly ends, as in the heads of the switching quad. The gate keeps its drawn width up to that point. DRC is clean.
