model IF amplifier noise: output noise with the ring's output resistance
* ----------------------------------------------------------------------
* if_amp_noise.sp   IF amplifier .noise behind a noiseless source
* ----------------------------------------------------------------------
.param rterm = 100

vdd     vdd     0       {vdd}
ven     en_i    0       {vdd}
vpd     pd_i    0       0
vch     charge_i 0      0
vchn    charge_n 0      {vdd}

* The ring's own noise is the model's, so its resistance is noiseless here
vsig    sig_p   0       dc 0 ac 1
rtp     sig_p   ifq_p   {rterm} noisy=0
rtn     ifq_n   0       {rterm} noisy=0

xref    tail_gate beta_p vdd_bias bias clk_bias en_i pd_i charge_i vdd 0    if_reference
xif     ifq_p ifq_n if_p if_n tail_gate beta_p vdd_bias bias charge_i charge_n vdd 0    if_amp
cifp    if_p    0       300f
cifn    if_n    0       300f
