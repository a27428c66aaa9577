model quad pump: small-signal admittance of the quad along the LO cycle
* ----------------------------------------------------------------------
* quad_pump.sp   quad terminals at each gate voltage pair
* ----------------------------------------------------------------------
* The gates and the ring terminals are held by sources at the ring bias,
* and the model steps the gate pair along the recorded waveform. One .ac
* per driven terminal gives a column of G + jwC at each step.
xquad   src_p src_n ifq_p ifq_n g_p g_n 0    switch_quad

vsp     src_p   0       dc 0 ac 0
vsn     src_n   0       dc 0 ac 0
vip     ifq_p   0       dc 0 ac 0
vin     ifq_n   0       dc 0 ac 0
vgp     g_p     0       dc 0 ac 0
vgn     g_n     0       dc 0 ac 0
