* ------------------------------------------------------------------
* lo_divider.sp   two-level CML divide-by-two for the I/Q LO
* ------------------------------------------------------------------

.subckt lo_divider clk_p clk_n i_p i_n q_p q_n ibias tail_bias vdd vss

* ------------------------------------------------------------------
* clock bias and shared tail
* ------------------------------------------------------------------
* All four clock devices share one tail. An unbalanced LO has a 5 GHz
* common mode on both clock gates, which without a tail moves the master's
* current against the slave's at their edges. On one tail it moves only
* the tail node, and a difference of tail current is common to I and Q.
* The replica is a clock unit over a tail unit. xrdrop puts the clock gates
* 0.2 V over the tail gates, so the tails keep about 0.2 V of drain voltage
* at the current density of the replica.
xrep_ck tail_bias ibias rep_t vss sg13_lv_nmos w=6u l=0.25u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u   $ clock unit, 4:1 against each clock device
xrep    rep_t  tail_bias vss  vss sg13_lv_nmos w=6u l=1u    ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u   $ tail unit, 24:1 against the tail, 1.2 mA
xrdrop  ibias  tail_bias vss  rppd  w=0.5u l=7.2u b=0                                                   $ 0.2 V at 50 uA
xrbp    clk_p  ibias  vss   rhigh  w=0.5u l=6.7u b=0                                                    $ 20 kohm, 15 ns with Cin and the clock gates
xrbn    clk_n  ibias  vss   rhigh  w=0.5u l=6.7u b=0
xtail_a tail   tail_bias vss  vss sg13_lv_nmos w=48u l=1u ng=16 as=10.02p ad=9.12p ps=60.68u pd=54.08u  $ three units of 48 um2, common to I and Q
xtail_b tail   tail_bias vss  vss sg13_lv_nmos w=48u l=1u ng=16 as=10.02p ad=9.12p ps=60.68u pd=54.08u
xtail_c tail   tail_bias vss  vss sg13_lv_nmos w=48u l=1u ng=16 as=10.02p ad=9.12p ps=60.68u pd=54.08u

* In power-down the clamps of the power-down block hold both clock gates
* within 60 mV of vss against 600 mV of LO, and ibias carries no current,
* so the clock devices and the tail stay off and the loads need no header.

* ------------------------------------------------------------------
* master latch, tracks on clk_p, drives I
* ------------------------------------------------------------------
xm_ckt m_track clk_p tail vss  sg13_lv_nmos w=24u  l=0.25u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u   $ 6 um2 of gate, its offset moves the I edges
xm_ckh m_hold  clk_n tail vss  sg13_lv_nmos w=24u  l=0.25u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
xm_dp1 i_n    q_n    m_track vss sg13_lv_nmos w=4.5u l=0.2u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u     $ slave fed back crossed
xm_dp2 i_n    q_n    m_track vss sg13_lv_nmos w=4.5u l=0.2u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u     $ 0.2 um, off the steep threshold roll-off, two instances average the length draw
xm_dn1 i_p    q_p    m_track vss sg13_lv_nmos w=4.5u l=0.2u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u
xm_dn2 i_p    q_p    m_track vss sg13_lv_nmos w=4.5u l=0.2u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u
xm_xp  i_n    i_p    m_hold  vss sg13_lv_nmos w=9u l=0.2u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u      $ the pairs' offsets set most of the divider's I/Q spread
xm_xn  i_p    i_n    m_hold  vss sg13_lv_nmos w=9u l=0.2u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u
xm_rp  vdd    i_p    vss  rppd  w=1.5u l=6.8u b=0                                                     $ 1.2 kohm, 1.5 um wide to cut the width error
xm_rn  vdd    i_n    vss  rppd  w=1.5u l=6.8u b=0

* ------------------------------------------------------------------
* slave latch, tracks on clk_n, drives Q
* ------------------------------------------------------------------
* The slave copies I half a clock period later, so Q lags I by 90 degrees.
* Its devices are sized as the master's, because any difference of the
* two latches is a systematic I/Q phase error.
xs_ckt s_track clk_n tail vss  sg13_lv_nmos w=24u  l=0.25u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
xs_ckh s_hold  clk_p tail vss  sg13_lv_nmos w=24u  l=0.25u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
xs_dp1 q_n    i_p    s_track vss sg13_lv_nmos w=4.5u l=0.2u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u
xs_dp2 q_n    i_p    s_track vss sg13_lv_nmos w=4.5u l=0.2u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u
xs_dn1 q_p    i_n    s_track vss sg13_lv_nmos w=4.5u l=0.2u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u
xs_dn2 q_p    i_n    s_track vss sg13_lv_nmos w=4.5u l=0.2u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u
xs_xp  q_n    q_p    s_hold  vss sg13_lv_nmos w=9u l=0.2u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u
xs_xn  q_p    q_n    s_hold  vss sg13_lv_nmos w=9u l=0.2u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u
xs_rp  vdd    q_p    vss  rppd  w=1.5u l=6.8u b=0
xs_rn  vdd    q_n    vss  rppd  w=1.5u l=6.8u b=0

.ends lo_divider
