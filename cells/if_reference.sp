* ------------------------------------------------------------------
* if_reference.sp   constant-gm bias reference of the IF amplifiers
* ------------------------------------------------------------------

.subckt if_reference tail_gate beta_p vdd_bias bias clk_bias en_i pd_i charge_i vdd vss

* ------------------------------------------------------------------ beta multiplier
* The multiplier runs four units of 25 uA in parallel, each its own instance, so the
* threshold and length draws of its NMOS average over four (0.45 dB of gain sigma at ss
* from one unit). R is a quarter, so the current density and the gm of a unit stay put.
xheader      vdd_bias     pd_i         vdd          vdd          sg13_lv_pmos w=40u   l=0.13u  ng=8  as=13.6p ad=13.6p ps=85.44u pd=85.44u   $ 30 mV drop, stacks the mirror leakage in sleep
xbeta_pd     beta_p       beta_p       vdd_bias     vdd          sg13_lv_pmos w=16u   l=0.5u   ng=8  as=5.44p ad=5.44p ps=37.44u pd=37.44u   $ 100 uA
xbeta_pm     beta_n       beta_p       vdd_bias     vdd          sg13_lv_pmos w=16u   l=0.5u   ng=8  as=5.44p ad=5.44p ps=37.44u pd=37.44u   $ 100 uA
xbeta_n1_1   beta_n       beta_n       vss          vss          sg13_lv_nmos w=2.5u  l=0.13u  ng=1  as=0.85p ad=0.85p ps=5.68u  pd=5.68u    $ one pair finger at the pair density
xbeta_n1_2   beta_n       beta_n       vss          vss          sg13_lv_nmos w=2.5u  l=0.13u  ng=1  as=0.85p ad=0.85p ps=5.68u  pd=5.68u
xbeta_n1_3   beta_n       beta_n       vss          vss          sg13_lv_nmos w=2.5u  l=0.13u  ng=1  as=0.85p ad=0.85p ps=5.68u  pd=5.68u
xbeta_n1_4   beta_n       beta_n       vss          vss          sg13_lv_nmos w=2.5u  l=0.13u  ng=1  as=0.85p ad=0.85p ps=5.68u  pd=5.68u
* The K devices are wide fingers. Their lower narrow-width threshold adds a small offset that
* makes up the cold-corner current lost in the tail mirror output conductance.
xbeta_nk_1   beta_p       beta_n       beta_r       vss          sg13_lv_nmos w=10u   l=0.13u  ng=1  as=3.4p  ad=3.4p  ps=20.68u pd=20.68u   $ K = 4
xbeta_nk_2   beta_p       beta_n       beta_r       vss          sg13_lv_nmos w=10u   l=0.13u  ng=1  as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
xbeta_nk_3   beta_p       beta_n       beta_r       vss          sg13_lv_nmos w=10u   l=0.13u  ng=1  as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
xbeta_nk_4   beta_p       beta_n       beta_r       vss          sg13_lv_nmos w=10u   l=0.13u  ng=1  as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
xrbeta       beta_r       vss                       vss          rppd         w=4u    l=15.2u  b=0                                           $ same rppd as the loads, so gm follows 1/R

* ------------------------------------------------------------------ tail feed and diode
* Every amplifier tail mirrors this one diode, so the gains of an I/Q pair share its draw.
* The diode is sixteen fingers, because its threshold mismatch sets the tail current and with
* it the gain of every part (0.53 dB of gain sigma at ss from a single finger).
xtail_feed   tail_gate    beta_p       vdd_bias     vdd          sg13_lv_pmos w=16u   l=0.5u   ng=8  as=5.44p ad=5.44p ps=37.44u pd=37.44u   $ 100 uA into the sixteen diode fingers
xtail_diode  tail_gate    tail_gate    vss          vss          sg13_lv_nmos w=32u   l=0.3u   ng=16 as=10.88p ad=10.88p ps=74.88u pd=74.88u $ sixteen tail fingers

* ------------------------------------------------------------------ input bias replica
xbias_feed   bias         beta_p       vdd_bias     vdd          sg13_lv_pmos w=8u    l=0.5u   ng=4  as=2.72p ad=2.72p ps=18.72u pd=18.72u   $ 50 uA, recharges the inputs after the pulse
xreplica     bias         bias         replica      vss          sg13_lv_nmos w=5u    l=0.13u  ng=2  as=1.7p  ad=1.7p  ps=11.36u pd=11.36u   $ two pair fingers at the pair density
xrsat        replica      vss                       vss          rppd         w=1u    l=26u    b=0                                           $ about 0.3 V, tracks the tail saturation voltage

* ------------------------------------------------------------------ clock bias
xclk_feed    clk_bias     beta_p       vdd_bias     vdd          sg13_lv_pmos w=8u    l=0.5u   ng=4  as=2.72p ad=2.72p ps=18.72u pd=18.72u   $ 50 uA into the LO divider clock bias diode

* ------------------------------------------------------------------ start-up
* The sense device watches beta_n, so the kick acts whenever the reference is dead,
* not only after an enable edge.
xstart_up    start        pd_i         vdd          vdd          sg13_lv_pmos w=0.15u l=2u     ng=1  as=0.051p ad=0.051p ps=0.98u  pd=0.98u  $ about 3 uA pull-up
xstart_sense start        beta_n       vss          vss          sg13_lv_nmos w=1u    l=0.13u  ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u    $ wins over the pull-up at any corner
xstart_kick  beta_p       start        vss          vss          sg13_lv_nmos w=1u    l=0.13u  ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* ------------------------------------------------------------------ power-down
xoff_p       beta_p       en_i         vdd          vdd          sg13_lv_pmos w=1u    l=0.13u  ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xoff_beta    beta_n       pd_i         vss          vss          sg13_lv_nmos w=1u    l=0.13u  ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xoff_tail    tail_gate    pd_i         vss          vss          sg13_lv_nmos w=1u    l=0.13u  ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xoff_bias    bias         pd_i         vss          vss          sg13_lv_nmos w=1u    l=0.13u  ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xoff_start   start        pd_i         vss          vss          sg13_lv_nmos w=1u    l=0.13u  ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* ------------------------------------------------------------------ fast charge
* While charge_i is high, a copy of the bias replica at four times its current drives bias,
* while the amplifiers short their bias resistors and clamp ifq at vss, so every Cif charges
* within the pulse. The copy shares the replica drain and density, so bias does not step
* when it drops out. Its gate is switched rather than its source to keep the ratio.
xboost       bias         boost_gate   vdd_bias     vdd          sg13_lv_pmos w=32u   l=0.5u   ng=16 as=10.88p ad=10.88p ps=74.88u pd=74.88u $ 190 uA at tt
xboost_on    boost_gate   charge_i     beta_p       vss          sg13_lv_nmos w=1u    l=0.13u  ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u    $ NMOS passes beta_p at ss
xboost_off   boost_gate   charge_i     vdd_bias     vdd          sg13_lv_pmos w=1u    l=0.13u  ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xboost_diode bias         bias         boost_source vss          sg13_lv_nmos w=20u   l=0.13u  ng=8  as=6.8p  ad=6.8p  ps=45.44u pd=45.44u
xboost_sw    boost_source charge_i     boost_res    vss          sg13_lv_nmos w=8u    l=0.13u  ng=2  as=2.72p ad=2.72p ps=17.36u pd=17.36u
xrboost      boost_res    vss                       vss          rppd         w=4u    l=24u    b=0                                           $ shortened for the switch drop

.ends if_reference
