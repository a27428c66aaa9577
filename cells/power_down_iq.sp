* ------------------------------------------------------------------
* power_down_iq.sp   power-down of the I/Q pair
* ------------------------------------------------------------------

.subckt power_down_iq en en_i pd_i charge_i charge_n g_i_p g_i_n g_q_p g_q_n clk_p clk_n vdd vss

* enable buffers, I gate clamps and fast-charge pulse
xpd          en           en_i         pd_i         charge_i     charge_n     g_i_p        g_i_n        vdd          vss          power_down

* ------------------------------------------------------------------ Q gate clamps
xclamp_gqp   g_q_p        pd_i         vss          vss          sg13_lv_nmos w=1u    l=0.13u  ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u $ as the I clamps in power_down
xclamp_gqn   g_q_n        pd_i         vss          vss          sg13_lv_nmos w=1u    l=0.13u  ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u $ as the I clamps in power_down

* ------------------------------------------------------------------ divider clock clamps
* In power-down the divider's clock and tail bias are gone while the LO may still
* run into the input MIMs, so both clock gates are held at vss through a low
* impedance: otherwise every LO peak draws current through the latches and a
* clock gate swung below vss sees more than the supply across its oxide. At 20 um
* the gates still swung 0.2 V with 600 mV of LO, which drew 20 uA at ff and 85 C.
xclamp_ckp   clk_p        pd_i         vss          vss          sg13_lv_nmos w=80u   l=0.13u  ng=16 as=14.6p ad=13.6p ps=96.8u  pd=90u    $ about 8 ohm, the clock gates swing under 60 mV
xclamp_ckn   clk_n        pd_i         vss          vss          sg13_lv_nmos w=80u   l=0.13u  ng=16 as=14.6p ad=13.6p ps=96.8u  pd=90u    $ about 8 ohm, the clock gates swing under 60 mV

.ends power_down_iq
