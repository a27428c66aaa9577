model IF amplifier: input admittance and gain with Cif, enabled
* ----------------------------------------------------------------------
* if_amp_ac.sp   IF amplifier driven at its quad-side pins
* ----------------------------------------------------------------------
vdd     vdd     0       {vdd}
ven     en_i    0       {vdd}
vpd     pd_i    0       0
vch     charge_i 0      0
vchn    charge_n 0      {vdd}

vip     ifq_p   0       dc 0 ac 0
vin     ifq_n   0       dc 0 ac 0

xref    tail_gate beta_p vdd_bias bias clk_bias en_i pd_i charge_i vdd 0    if_reference
xif     ifq_p ifq_n if_p if_n tail_gate beta_p vdd_bias bias charge_i charge_n vdd 0    if_amp
cifp    if_p    0       300f
cifn    if_n    0       300f
