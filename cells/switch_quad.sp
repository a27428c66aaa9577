* ----------------------------------------------------------------------
* switch_quad.sp   double-balanced passive switching quad
* ----------------------------------------------------------------------

.subckt switch_quad src_p src_n ifq_p ifq_n g_p g_n vss

* Each switch is 8 units of 5 um by 0.13 um (40 um). The kit draws the
* length mismatch once per instance, so the units stay separate.
*
* Width (python3 -m pumice_quad.widths): at 40 um the gain over
* the RF pins is within 0.4 dB of an 80 um switch (-3.41 against
* -3.00 dB at tt) for half its LO load (0.79 against 1.56 mW) and half its
* Crf (7.2 against 12.8 pF), and the worst-of-30 RF-to-IF isolation at the
* IF nodes is 58 dB. A 20 um switch would save 0.4 mW of LO power but lose
* 0.2 dB of gain and 3.7 dB of isolation.
*
* Gate bias: vgb from replica_bias (0.58, 0.65 and 0.50 V at tt, ss and
* ff) is 0.06 to 0.14 V above the fitted threshold, at most a quarter of
* the gate swing. The crossing overlap then costs under 0.1 dB, and a
* gate swing that falls to 0.27 V at ss costs under 0.1 dB more.

* ----------------------------------------------------------------------
* M1, src_p to ifq_p on g_p
* ----------------------------------------------------------------------
xm1_1  ifq_p  g_p  src_p  vss  sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm1_2  ifq_p  g_p  src_p  vss  sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm1_3  ifq_p  g_p  src_p  vss  sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm1_4  ifq_p  g_p  src_p  vss  sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm1_5  ifq_p  g_p  src_p  vss  sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm1_6  ifq_p  g_p  src_p  vss  sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm1_7  ifq_p  g_p  src_p  vss  sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm1_8  ifq_p  g_p  src_p  vss  sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* ----------------------------------------------------------------------
* M4, src_n to ifq_n on g_p
* ----------------------------------------------------------------------
xm4_1  ifq_n  g_p  src_n  vss  sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm4_2  ifq_n  g_p  src_n  vss  sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm4_3  ifq_n  g_p  src_n  vss  sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm4_4  ifq_n  g_p  src_n  vss  sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm4_5  ifq_n  g_p  src_n  vss  sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm4_6  ifq_n  g_p  src_n  vss  sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm4_7  ifq_n  g_p  src_n  vss  sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm4_8  ifq_n  g_p  src_n  vss  sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* ----------------------------------------------------------------------
* M2, src_p to ifq_n on g_n
* ----------------------------------------------------------------------
xm2_1  ifq_n  g_n  src_p  vss  sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm2_2  ifq_n  g_n  src_p  vss  sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm2_3  ifq_n  g_n  src_p  vss  sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm2_4  ifq_n  g_n  src_p  vss  sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm2_5  ifq_n  g_n  src_p  vss  sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm2_6  ifq_n  g_n  src_p  vss  sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm2_7  ifq_n  g_n  src_p  vss  sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm2_8  ifq_n  g_n  src_p  vss  sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* ----------------------------------------------------------------------
* M3, src_n to ifq_p on g_n
* ----------------------------------------------------------------------
xm3_1  ifq_p  g_n  src_n  vss  sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm3_2  ifq_p  g_n  src_n  vss  sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm3_3  ifq_p  g_n  src_n  vss  sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm3_4  ifq_p  g_n  src_n  vss  sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm3_5  ifq_p  g_n  src_n  vss  sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm3_6  ifq_p  g_n  src_n  vss  sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm3_7  ifq_p  g_n  src_n  vss  sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm3_8  ifq_p  g_n  src_n  vss  sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

.ends switch_quad
