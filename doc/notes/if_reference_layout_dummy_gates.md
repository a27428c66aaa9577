# IF reference layout: mirror dummies kept by LVS

The result comes from `signoff run signoff/if_reference.toml --only drc,lvs` on the first drawn layout.

## 1. Failure

LVS counted 11 PMOS devices in the layout against 10 in the schematic, with one extra device between vdd_bias and vdd.

## 2. Cause

The two end fingers of the 34-finger PMOS mirror row are dummies. Their source and drain were on vdd_bias, but their gates were on vdd. LVS drops a shorted dummy, whose gate, source and drain are one net. These gates were on another net, so both fingers were kept as one off device.

## 3. Fix

The dummy gates are tied to vdd_bias with their source and drain. The dummy is still off, because its gate-to-source voltage is zero, and LVS now drops it.
