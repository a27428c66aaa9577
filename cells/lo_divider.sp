* ------------------------------------------------------------------
* lo_divider.sp   two-level CML divide-by-two for the I/Q LO
* ------------------------------------------------------------------

.subckt lo_divider clk_p clk_n i_p i_n q_p q_n ibias pd_i vdd vss

* ------------------------------------------------------------------
* clock bias
* ------------------------------------------------------------------
* The clock pairs have no tail. Their current is set by the clock common
* mode, taken from a diode at the clock devices' current density, so the
* replica is two fingers of the same geometry.
xrep   ibias  ibias  vss   vss  sg13_lv_nmos w=6u   l=0.25u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u    $ two clock fingers, 4:1 against each clock device
xrbp   clk_p  ibias  vss   rhigh  w=0.5u l=6.7u b=0                                                    $ 20 kohm, 15 ns with Cin and the clock gates
xrbn   clk_n  ibias  vss   rhigh  w=0.5u l=6.7u b=0

* In power-down the clamps of the power-down block hold the clock gates
* at vss, but with 600 mV of LO they still swing about 0.2 V, which at ff
* and 85 C draws 20 uA through the latches. Each latch's loads therefore
* hang from a header that opens in power-down. The floating latch would be
* pulled a little below vss by the clock, which puts more than the supply
* across the header's gate, so xm_off and xs_off hold it at vss.

* ------------------------------------------------------------------
* master latch, tracks on clk_p, drives I
* ------------------------------------------------------------------
xm_ckt m_track clk_p vss  vss  sg13_lv_nmos w=24u  l=0.25u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u   $ 6 um2 of gate, its offset moves the I edges
xm_ckh m_hold  clk_n vss  vss  sg13_lv_nmos w=24u  l=0.25u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
xm_dp  i_n    q_n    m_track vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u    $ slave fed back crossed
xm_dn  i_p    q_p    m_track vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xm_xp  i_n    i_p    m_hold  vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xm_xn  i_p    i_n    m_hold  vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xm_rp  m_top  i_p    vss  rppd  w=1u  l=6u b=0                                                        $ 1.6 kohm
xm_rn  m_top  i_n    vss  rppd  w=1u  l=6u b=0
xm_hdr m_top  pd_i   vdd  vdd  sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u    $ under 20 mV at ss
xm_off m_top  pd_i   vss  vss  sg13_lv_nmos w=2u  l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u

* ------------------------------------------------------------------
* slave latch, tracks on clk_n, drives Q
* ------------------------------------------------------------------
* The slave copies I half a clock period later, so Q lags I by 90 degrees.
xs_ckt s_track clk_n vss  vss  sg13_lv_nmos w=24u  l=0.25u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
xs_ckh s_hold  clk_p vss  vss  sg13_lv_nmos w=24u  l=0.25u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
xs_dp  q_n    i_p    s_track vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xs_dn  q_p    i_n    s_track vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xs_xp  q_n    q_p    s_hold  vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xs_xn  q_p    q_n    s_hold  vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xs_rp  s_top  q_p    vss  rppd  w=1u  l=6u b=0
xs_rn  s_top  q_n    vss  rppd  w=1u  l=6u b=0
xs_hdr s_top  pd_i   vdd  vdd  sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xs_off s_top  pd_i   vss  vss  sg13_lv_nmos w=2u  l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u

.ends lo_divider
