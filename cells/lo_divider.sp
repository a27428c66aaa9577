* ------------------------------------------------------------------
* lo_divider.sp   two-level CML divide-by-two for the I/Q LO
* ------------------------------------------------------------------

.subckt lo_divider clk_p clk_n i_p i_n q_p q_n ibias vdd vss

* ------------------------------------------------------------------
* clock bias
* ------------------------------------------------------------------
* The clock pairs have no tail. Their current is set by the clock common
* mode, taken from a diode at the clock devices' current density, so the
* replica is two fingers of the same geometry.
xrep   ibias  ibias  vss   vss  sg13_lv_nmos w=6u   l=0.25u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u    $ two clock fingers, 4:1 against each clock device
xrbp   clk_p  ibias  vss   rhigh  w=0.5u l=6.7u b=0                                                    $ 20 kohm, 15 ns with Cin and the clock gates
xrbn   clk_n  ibias  vss   rhigh  w=0.5u l=6.7u b=0

* In power-down the clamps of the power-down block hold both clock gates
* within 60 mV of vss against 600 mV of LO, so the tail-less clock pairs
* stay off and the loads need no header.

* ------------------------------------------------------------------
* master latch, tracks on clk_p, drives I
* ------------------------------------------------------------------
xm_ckt m_track clk_p vss  vss  sg13_lv_nmos w=24u  l=0.25u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u   $ 6 um2 of gate, its offset moves the I edges
xm_ckh m_hold  clk_n vss  vss  sg13_lv_nmos w=24u  l=0.25u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
xm_dp1 i_n    q_n    m_track vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u  pd=3.76u     $ slave fed back crossed
xm_dp2 i_n    q_n    m_track vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u  pd=3.76u     $ two instances average the length draw
xm_dn1 i_p    q_p    m_track vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u  pd=3.76u
xm_dn2 i_p    q_p    m_track vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u  pd=3.76u
xm_xp  i_n    i_p    m_hold  vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xm_xn  i_p    i_n    m_hold  vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xm_rp  vdd    i_p    vss  rppd  w=1.5u l=9.1u b=0                                                     $ 1.6 kohm, 1.5 um wide to cut the width error
xm_rn  vdd    i_n    vss  rppd  w=1.5u l=9.1u b=0

* ------------------------------------------------------------------
* slave latch, tracks on clk_n, drives Q
* ------------------------------------------------------------------
* The slave copies I half a clock period later, so Q lags I by 90 degrees.
xs_ckt s_track clk_n vss  vss  sg13_lv_nmos w=24u  l=0.25u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
xs_ckh s_hold  clk_p vss  vss  sg13_lv_nmos w=24u  l=0.25u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
xs_dp1 q_n    i_p    s_track vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u  pd=3.76u
xs_dp2 q_n    i_p    s_track vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u  pd=3.76u
xs_dn1 q_p    i_n    s_track vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u  pd=3.76u
xs_dn2 q_p    i_n    s_track vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u  pd=3.76u
xs_xp  q_n    q_p    s_hold  vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xs_xn  q_p    q_n    s_hold  vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xs_rp  vdd    q_p    vss  rppd  w=1.5u l=9.1u b=0
xs_rn  vdd    q_n    vss  rppd  w=1.5u l=9.1u b=0

.ends lo_divider
