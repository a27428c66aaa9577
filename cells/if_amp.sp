* ------------------------------------------------------------------
* if_amp.sp   constant-gm differential IF amplifier
* ------------------------------------------------------------------

.subckt if_amp ifq_p ifq_n if_p if_n tail_gate beta_p vdd_bias bias charge_i charge_n vdd vss

* ------------------------------------------------------------------ input coupling and bias
* Cif against 60 fF to 85 fF of amplifier input costs 0.4 dB to 0.7 dB
xcif_p       ifa_p        ifq_p                                  cap_cmim     w=27u   l=27u
xcif_n       ifa_n        ifq_n                                  cap_cmim     w=27u   l=27u
* 21 kohm keeps the Cif high-pass corner under 10 MHz at ff
xrbias_p     bias         ifa_p                     vss          rhigh        w=0.5u  l=7u     b=0
xrbias_n     bias         ifa_n                     vss          rhigh        w=0.5u  l=7u     b=0

* ------------------------------------------------------------------ degenerated pair
* The degeneration is 0.5 um long, the kit's shortest rppd, and 16.4 um wide for the same
* 12 ohm, because most of a short rppd is its contact ends.
xpair_p      if_n         ifa_p        source_p     vss          sg13_lv_nmos w=40u   l=0.13u  ng=16 as=13.6p ad=13.6p ps=90.88u pd=90.88u   $ 10 uA/um at tt
xpair_n      if_p         ifa_n        source_n     vss          sg13_lv_nmos w=40u   l=0.13u  ng=16 as=13.6p ad=13.6p ps=90.88u pd=90.88u   $ 10 uA/um at tt
xrdeg_p      source_p     tail                      vss          rppd         w=16.4u l=0.5u   b=0                                           $ about 12 ohm, light degeneration
xrdeg_n      source_n     tail                      vss          rppd         w=16.4u l=0.5u   b=0                                           $ about 12 ohm, light degeneration

* ------------------------------------------------------------------ loads
* The loads are 2 um wide at the same resistance, because the kit draws their sheet and
* width mismatch over the area, and the gains of an I/Q pair must track within 0.1 dB.
xrload_p     vdd          if_p                      vss          rppd         w=2u    l=11u    b=0                                           $ 1.46 kohm, pole near 480 MHz with 300 fF
xrload_n     vdd          if_n                      vss          rppd         w=2u    l=11u    b=0                                           $ 1.46 kohm, pole near 480 MHz with 300 fF
* Bleed sources carry about 30 percent of the pair current, so the load drop stays near
* 0.6 V at ff, where the constant-gm tail rises to 1.2 mA and would push the pair into triode.
xbleed_p     if_p         beta_p       vdd_bias     vdd          sg13_lv_pmos w=20u   l=0.5u   ng=10 as=6.8p  ad=6.8p  ps=46.8u  pd=46.8u
xbleed_n     if_n         beta_p       vdd_bias     vdd          sg13_lv_pmos w=20u   l=0.5u   ng=10 as=6.8p  ad=6.8p  ps=46.8u  pd=46.8u

* ------------------------------------------------------------------ output filter
* The two antiphase MIMs across the outputs put the output pole near 250 MHz, so the RF
* that LO duty mismatch lets through the quad is held 6 to 7 dB lower at 2.4 GHz, for
* 0.4 dB to 1.1 dB of gain at 100 MHz. Two halves keep the bottom plates balanced.
xcfilt_p     if_p         if_n                                   cap_cmim     w=8.5u  l=8.5u
xcfilt_n     if_n         if_p                                   cap_cmim     w=8.5u  l=8.5u

* neutralization
* Cn stays below the pair Cgd (about 22 fF) at ss, where the MIM is large and Cgd small,
* so the input conductance never turns negative.
xcneut_p     ifa_p        if_p                                   cap_cmim     w=3.3u  l=3.3u
xcneut_n     ifa_n        if_n                                   cap_cmim     w=3.3u  l=3.3u

* ------------------------------------------------------------------ tail mirror
* The ratio is 140 to 16 rather than 128 to 16 because the tail runs at a lower Vds than its diode.
* The tail is fourteen instances, because the kit draws the length once per instance and one
* 70-finger tail gave 0.15 dB of I/Q gain sigma at ss. The tail and its diode were then doubled
* in width at the same ratio, so that their threshold draw over the area drops by the root of two.
xtail_1      tail         tail_gate    vss          vss          sg13_lv_nmos w=20u   l=0.3u   ng=10 as=6.8p  ad=6.8p  ps=46.8u  pd=46.8u   $ 0.8 mA at tt in all fourteen
xtail_2      tail         tail_gate    vss          vss          sg13_lv_nmos w=20u   l=0.3u   ng=10 as=6.8p  ad=6.8p  ps=46.8u  pd=46.8u
xtail_3      tail         tail_gate    vss          vss          sg13_lv_nmos w=20u   l=0.3u   ng=10 as=6.8p  ad=6.8p  ps=46.8u  pd=46.8u
xtail_4      tail         tail_gate    vss          vss          sg13_lv_nmos w=20u   l=0.3u   ng=10 as=6.8p  ad=6.8p  ps=46.8u  pd=46.8u
xtail_5      tail         tail_gate    vss          vss          sg13_lv_nmos w=20u   l=0.3u   ng=10 as=6.8p  ad=6.8p  ps=46.8u  pd=46.8u
xtail_6      tail         tail_gate    vss          vss          sg13_lv_nmos w=20u   l=0.3u   ng=10 as=6.8p  ad=6.8p  ps=46.8u  pd=46.8u
xtail_7      tail         tail_gate    vss          vss          sg13_lv_nmos w=20u   l=0.3u   ng=10 as=6.8p  ad=6.8p  ps=46.8u  pd=46.8u
xtail_8      tail         tail_gate    vss          vss          sg13_lv_nmos w=20u   l=0.3u   ng=10 as=6.8p  ad=6.8p  ps=46.8u  pd=46.8u
xtail_9      tail         tail_gate    vss          vss          sg13_lv_nmos w=20u   l=0.3u   ng=10 as=6.8p  ad=6.8p  ps=46.8u  pd=46.8u
xtail_10     tail         tail_gate    vss          vss          sg13_lv_nmos w=20u   l=0.3u   ng=10 as=6.8p  ad=6.8p  ps=46.8u  pd=46.8u
xtail_11     tail         tail_gate    vss          vss          sg13_lv_nmos w=20u   l=0.3u   ng=10 as=6.8p  ad=6.8p  ps=46.8u  pd=46.8u
xtail_12     tail         tail_gate    vss          vss          sg13_lv_nmos w=20u   l=0.3u   ng=10 as=6.8p  ad=6.8p  ps=46.8u  pd=46.8u
xtail_13     tail         tail_gate    vss          vss          sg13_lv_nmos w=20u   l=0.3u   ng=10 as=6.8p  ad=6.8p  ps=46.8u  pd=46.8u
xtail_14     tail         tail_gate    vss          vss          sg13_lv_nmos w=20u   l=0.3u   ng=10 as=6.8p  ad=6.8p  ps=46.8u  pd=46.8u

* ------------------------------------------------------------------ fast charge
* While charge_i is high, the reference boosts bias, the bypass switches short the bias
* resistors and the clamps hold ifq at vss, so both Cif charge within the pulse.
xbypass_p    ifa_p        charge_n     bias         vdd          sg13_lv_pmos w=6u    l=0.13u  ng=1  as=2.04p ad=2.04p ps=12.68u pd=12.68u
xbypass_n    ifa_n        charge_n     bias         vdd          sg13_lv_pmos w=6u    l=0.13u  ng=1  as=2.04p ad=2.04p ps=12.68u pd=12.68u
xclamp_p     ifq_p        charge_i     vss          vss          sg13_lv_nmos w=2u    l=0.13u  ng=1  as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xclamp_n     ifq_n        charge_i     vss          vss          sg13_lv_nmos w=2u    l=0.13u  ng=1  as=0.68p ad=0.68p ps=4.68u  pd=4.68u

.ends if_amp
