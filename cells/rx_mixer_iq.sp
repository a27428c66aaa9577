* ----------------------------------------------------------------------
* rx_mixer_iq.sp   I/Q receive mixer pair on one LO buffer
* ----------------------------------------------------------------------

.subckt rx_mixer_iq rf_p rf_n lo_p lo_n if_i_p if_i_n if_q_p if_q_n en iref vdd vss

* ----------------------------------------------------------------------
* shared blocks
* ----------------------------------------------------------------------
xpd     en en_i pd_i charge_i charge_n g_i_p g_i_n g_q_p g_q_n clk_p clk_n vdd vss    power_down_iq
xlo     lo_p lo_n lod_i_p lod_i_n lod_q_p lod_q_n clk_p clk_n clk_bias en_i pd_i vdd vss   lo_buffer_iq
xrep    iref vgb en_i pd_i vdd vss                                                    replica_bias
xref    tail_gate beta_p vdd_bias bias clk_bias en_i pd_i charge_i vdd vss            if_reference

* ----------------------------------------------------------------------
* I channel
* ----------------------------------------------------------------------
xcore_i rf_p rf_n lod_i_p lod_i_n vgb ifq_i_p ifq_i_n g_i_p g_i_n vss                 mixer_core
xif_i   ifq_i_p ifq_i_n if_i_p if_i_n tail_gate beta_p vdd_bias bias charge_i charge_n vdd vss   if_amp

* ----------------------------------------------------------------------
* Q channel
* ----------------------------------------------------------------------
xcore_q rf_p rf_n lod_q_p lod_q_n vgb ifq_q_p ifq_q_n g_q_p g_q_n vss                 mixer_core
xif_q   ifq_q_p ifq_q_n if_q_p if_q_n tail_gate beta_p vdd_bias bias charge_i charge_n vdd vss   if_amp

* ----------------------------------------------------------------------
* estimated wire loads
* ----------------------------------------------------------------------
* Route estimates of 0.1 fF/um on Metal2 to Metal4 from a floor plan with
* the LO buffer between the two cores and the amplifiers on their right,
* about 200 um by 200 um in all. The two channels get equal routes.
cw_lodip  lod_i_p   vss  15f     $ driver to Cg, 150 um
cw_lodin  lod_i_n   vss  15f
cw_lodqp  lod_q_p   vss  15f
cw_lodqn  lod_q_n   vss  15f
cw_ifqip  ifq_i_p   vss  8f      $ quad drains to Cif, 80 um
cw_ifqin  ifq_i_n   vss  8f
cw_ifqqp  ifq_q_p   vss  8f
cw_ifqqn  ifq_q_n   vss  8f
cw_rfp    rf_p      vss  10f     $ pin to both Crf, 100 um
cw_rfn    rf_n      vss  10f
cw_vgb    vgb       vss  20f     $ replica to both cores, 200 um
cw_tail   tail_gate vss  10f     $ reference to both amplifiers, 100 um
cw_beta   beta_p    vss  10f
cw_vbias  vdd_bias  vss  10f
cw_bias   bias      vss  10f
cw_clkb   clk_bias  vss  15f     $ reference to the divider, 150 um
cw_en     en_i      vss  30f     $ enable trunk to every block, 300 um
cw_pd     pd_i      vss  30f
cw_chi    charge_i  vss  15f     $ pulse to the reference and both amplifiers, 150 um
cw_chn    charge_n  vss  15f
cw_gip    g_i_p     vss  3f      $ gate clamp stubs, 30 um
cw_gin    g_i_n     vss  3f
cw_gqp    g_q_p     vss  3f
cw_gqn    g_q_n     vss  3f
cw_ckp    clk_p     vss  5f      $ divider clock clamps, 50 um
cw_ckn    clk_n     vss  5f

.ends rx_mixer_iq
