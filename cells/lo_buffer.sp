* ------------------------------------------------------------------
* lo_buffer.sp   self-biased differential LO inverter chain
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* One phase ahead of the driver
* ------------------------------------------------------------------
* The first stage is closed by tying fb to in. The selfbias testbench
* breaks the loop between these two nodes.

.subckt lo_phase lo in fb drive en_i vdd vss

* input coupling
xcin   in    lo    cap_cmim w=24u l=24u                                                                    $ 0.87 pF, keeps 75 to 88 percent of the LO at in against the wide stage1
xpre   in    en_i  vdd  vdd sg13_lv_pmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u          $ parks in at vdd in power-down, so the stage wakes from above its trip point

* Self-biased first stage. At ss and -40 C both devices sit near threshold
* at the trip point, so its gain at 2.5 GHz is set by its current against
* its own drain and the next gate. Four times the width of the first cut
* raises that gain at ss from 1.7 to 3.3, so that 150 mV on the LO source
* still swings stage2 through the taper's trip point (design note "LO drive
* range").
xn1    stage1 in   foot vss sg13_lv_nmos w=24u l=0.2u  ng=4 as=6.36p  ad=4.56p ps=38.12u pd=25.52u       $ above minimum length for gain at ss, four times the first cut
xp1    stage1 in   vdd  vdd sg13_lv_pmos w=48u l=0.2u  ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u       $ above minimum length for gain at ss, four times the first cut
xfoot  foot  en_i  vss  vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p  ad=4.56p ps=38.12u pd=25.52u       $ cuts the trip-point current in power-down, wide so it drops little
xrf    stage1 fb   vss  rppd w=0.5u l=50u b=0                                                               $ 26 kohm, halved against the larger Cin to keep the wake time

* Skewed second stage. Its NMOS is short and its PMOS long, so its trip point
* sits 20 to 40 mV above the first stage over the corners. With no LO the first
* stage rests at its own trip point, so stage2 rests high and lod rests at vdd.
* The short NMOS keeps the skew flat over corners where a width ratio alone
* would shrink it at ss.
xn2    stage2 stage1 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u  pd=9.68u       $ short for a higher threshold, sets the skew
xp2    stage2 stage1 vdd vdd sg13_lv_pmos w=12u  l=0.2u  ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u      $ 1.5 times the first cut, swings through the taper's trip at ss

* taper
xn3    drive stage2 vss vss sg13_lv_nmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u  pd=7.68u         $ drives the lo_driver gates
xp3    drive stage2 vdd vdd sg13_lv_pmos w=9.5u l=0.13u ng=1 as=3.23p ad=3.23p ps=19.68u pd=19.68u        $ ratio 2.7 restores the duty lost in stage2

* estimated wire load
cwin   in    vss 4f                 $ the longer route to the larger Cin
cwdrv  drive vss 4f

.ends lo_phase

* ------------------------------------------------------------------
* LO buffer
* ------------------------------------------------------------------

.subckt lo_buffer lo_p lo_n lod_p lod_n en_i pd_i vdd vss

* input phases
xphase_p lo_p in_p in_p drive_p en_i vdd vss lo_phase
xphase_n lo_n in_n in_n drive_n en_i vdd vss lo_phase

* final stage
xdriver  drive_p drive_n lod_p lod_n en_i pd_i vdd vss lo_driver

.ends lo_buffer
