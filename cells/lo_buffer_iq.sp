* ------------------------------------------------------------------
* lo_buffer_iq.sp   LO divide-by-two and I/Q inverter chains
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* One phase behind the divider
* ------------------------------------------------------------------
* The divider gives 0.4 to 0.5 V peak to peak at ss, and an inverter
* self-biased at its trip point has a gain near one there, because both
* devices sit at threshold. Each gate of stage1 therefore has its own
* coupling capacitor. The NMOS is self-biased through xrf and the PMOS
* gate sits at vbp, so stage1 runs at the chain bias current at every
* corner. The taper is coupled and self-biased as well, so its input is
* centred on its own trip point whatever the DC level of stage1.
* The first stage is closed by tying fb to in, as in lo_phase.
*
* Under mismatch each phase's delay follows the length of its PMOS devices
* most, because the threshold of this kit changes steeply with length near
* 0.13 um. The kit draws length once per instance, so the PMOS devices are
* separate instances of the same total diffusion and gate area. A stage1
* PMOS at 0.2 um halves its share further but costs gain at ss, where the
* gate LO then fell 17 to 20 percent at 150 mV of LO.

.subckt lo_phase_iq div in fb drive vbp en_i pd_i vdd vss

* input coupling and gate bias
xcinn  in     div    cap_cmim w=8u  l=8u                                                               $ 0.1 pF to the NMOS gate
xcinp  gp     div    cap_cmim w=8u  l=8u                                                               $ 0.1 pF to the PMOS gate
xrbp   gp     vbp    vss  rhigh w=0.5u l=6.7u b=0                                                      $ 20 kohm, 2 ns with Cinp
xpark  in     pd_i   vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u     $ parks stage1 low in power-down

* stage1
xn1    stage1 in     vss  vss sg13_lv_nmos w=3u   l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u  pd=6.68u
xp1a   stage1 gp     vdd  vdd sg13_lv_pmos w=1.25u l=0.13u ng=2 as=0.425p ad=0.2375p ps=3.86u pd=2.01u  $ four units of the vbp diode, 50 uA
xp1b   stage1 gp     vdd  vdd sg13_lv_pmos w=1.25u l=0.13u ng=2 as=0.425p ad=0.2375p ps=3.86u pd=2.01u  $ four instances average the length draw
xp1c   stage1 gp     vdd  vdd sg13_lv_pmos w=1.25u l=0.13u ng=2 as=0.425p ad=0.2375p ps=3.86u pd=2.01u
xp1d   stage1 gp     vdd  vdd sg13_lv_pmos w=1.25u l=0.13u ng=2 as=0.425p ad=0.2375p ps=3.86u pd=2.01u
xrf    stage1 fb     vss  rhigh w=0.5u l=10u b=0                                                       $ 27 kohm

* taper coupling and self-bias
xctin  tin    stage1 cap_cmim w=12u l=12u                                                              $ 0.22 pF, keeps about 0.85 of the stage1 swing
xpre   tin    en_i   vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u     $ parks tin at vdd in power-down
xrft   drive  tin    vss  rhigh w=0.5u l=10u b=0                                                       $ 27 kohm

* taper
xn3    drive  tin    foot vss sg13_lv_nmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u     $ drives the lo_driver gates
xp3a   drive  tin    vdd  vdd sg13_lv_pmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u    $ four instances average the length draw
xp3b   drive  tin    vdd  vdd sg13_lv_pmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u    $ at the diffusion area of one 10 um device
xp3c   drive  tin    vdd  vdd sg13_lv_pmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u
xp3d   drive  tin    vdd  vdd sg13_lv_pmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u
xfoot  foot   en_i   vss  vss sg13_lv_nmos w=8u   l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u     $ lets drive rest at vdd in power-down

* estimated wire load
cwdiv  div    vss 3f                 $ divider to both Cin, 30 um
cwin   in     vss 2f
cwdrv  drive  vss 4f

.ends lo_phase_iq

* ------------------------------------------------------------------
* I/Q LO buffer
* ------------------------------------------------------------------

.subckt lo_buffer_iq lo_p lo_n lod_i_p lod_i_n lod_q_p lod_q_n clk_p clk_n ibias en_i pd_i vdd vss

* input coupling
xcinp      clk_p  lo_p   cap_cmim w=20u l=20u        $ 0.6 pF against about 0.15 pF at each clock node
xcinn      clk_n  lo_n   cap_cmim w=20u l=20u

* divider
xdiv       clk_p clk_n div_i_p div_i_n div_q_p div_q_n ibias tail_bias vdd vss    lo_divider

* chain bias, 25 uA from half of the divider's replica stack
xmbias     vbp    ibias  mb_t vss sg13_lv_nmos w=3u   l=0.25u ng=1 as=1.02p ad=1.02p ps=6.68u  pd=6.68u   $ half a clock unit
xmbias_t   mb_t   tail_bias vss vss sg13_lv_nmos w=3u l=1u    ng=1 as=1.02p ad=1.02p ps=6.68u  pd=6.68u   $ half a tail unit, at the replica's drain voltage
xpbias1    vbp    vbp    vdd  vdd sg13_lv_pmos w=1.25u l=0.13u ng=2 as=0.425p ad=0.2375p ps=3.86u pd=2.01u   $ two units of the stage1 PMOS
xpbias2    vbp    vbp    vdd  vdd sg13_lv_pmos w=1.25u l=0.13u ng=2 as=0.425p ad=0.2375p ps=3.86u pd=2.01u
xpoff      vbp    en_i   vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u   $ holds every stage1 PMOS off in power-down

* Each phase inverts three times up to lod, so lod_i_p is fed from div_i_n
* and follows div_i_p.
xphase_ip  div_i_n  in_ip  in_ip  drive_ip  vbp en_i pd_i vdd vss    lo_phase_iq
xphase_in  div_i_p  in_in  in_in  drive_in  vbp en_i pd_i vdd vss    lo_phase_iq
xphase_qp  div_q_n  in_qp  in_qp  drive_qp  vbp en_i pd_i vdd vss    lo_phase_iq
xphase_qn  div_q_p  in_qn  in_qn  drive_qn  vbp en_i pd_i vdd vss    lo_phase_iq

* final stages
xdriver_i  drive_ip drive_in lod_i_p lod_i_n en_i pd_i vdd vss    lo_driver
xdriver_q  drive_qp drive_qn lod_q_p lod_q_n en_i pd_i vdd vss    lo_driver

* estimated wire loads
cwckp      clk_p  vss  3f     $ Cin to the clock gates, 30 um
cwckn      clk_n  vss  3f
cwvbp      vbp    vss  10f    $ bias to the four phases, 100 um

.ends lo_buffer_iq
