* ----------------------------------------------------------------------
* rx_mixer.sp   2.4 GHz double-balanced passive receive mixer
* ----------------------------------------------------------------------

.subckt rx_mixer rf_p rf_n lo_p lo_n if_p if_n en iref vdd vss

* ----------------------------------------------------------------------
* blocks
* ----------------------------------------------------------------------
xpd    en en_i pd_i charge_i charge_n g_p g_n vdd vss         power_down
xlo    lo_p lo_n lod_p lod_n en_i pd_i vdd vss                lo_buffer
xrep   iref vgb en_i pd_i vdd vss                             replica_bias
xcore  rf_p rf_n lod_p lod_n vgb ifq_p ifq_n g_p g_n vss      mixer_core
* clk_bias feeds the LO divider of the I/Q pair. Here it is left open, with no DC path,
* so its mirror carries no current.
xref   tail_gate beta_p vdd_bias bias clk_bias en_i pd_i charge_i vdd vss   if_reference
xif    ifq_p ifq_n if_p if_n tail_gate beta_p vdd_bias bias charge_i charge_n vdd vss   if_amp

* ----------------------------------------------------------------------
* estimated wire loads
* ----------------------------------------------------------------------
* Each is a route estimate of 0.1 fF/um on Metal2 to Metal4 from a floor
* plan of the blocks left to right, about 150 um by 100 um in all.
cw_lodp   lod_p  vss  15f      $ driver to Cg, 150 um
cw_lodn   lod_n  vss  15f
cw_ifqp   ifq_p  vss  8f       $ quad drains to Cif, 80 um
cw_ifqn   ifq_n  vss  8f
cw_vgb    vgb    vss  10f      $ replica to Rb, 100 um
cw_en     en_i   vss  20f      $ enable trunk to every block, 200 um
cw_pd     pd_i   vss  20f
cw_chi    charge_i  vss  10f   $ pulse to the IF amplifier, 100 um
cw_chn    charge_n  vss  10f
cw_gp     g_p    vss  3f       $ gate clamp stubs, 30 um
cw_gn     g_n    vss  3f
cw_tailg  tail_gate  vss  4f   $ reference beside the IF amplifier, 40 um
cw_betap  beta_p     vss  4f
cw_vddb   vdd_bias   vss  4f
cw_bias   bias       vss  4f

.ends rx_mixer
