IF amplifier tail current set by the reference, after release from power-down
* ------------------------------------------------------------------
* if_reference.sp   amplifier tail current through tail_gate
* ------------------------------------------------------------------

* The tail node of if_amp sits at 0.23 V at ss, 0.30 V at tt and 0.36 V
* at ff, read from a schematic transient of the amplifier on this
* reference with its inputs at 0 V. The corners differ in supply, so the
* supply picks the drain voltage.
.param vtail = {vdd < 1.14 ? 0.23 : (vdd > 1.26 ? 0.36 : 0.30)}

* ------------------------------------------------------------------ supply and controls
* Power-down until 100 ns, then enable. charge_i stays high for 40 ns
* after the release, near the pulse that power_down gives at tt.
vdd          vdd        0        {vdd}
ven          en_i       0        pwl(0 0      100n 0      101n {vdd})
vpd          pd_i       0        pwl(0 {vdd}  100n {vdd}  101n 0)
vch          charge_i   0        pwl(0 {vdd}  140n {vdd}  141n 0)

* ------------------------------------------------------------------ reference
xref         tail_gate  beta_p   vdd_bias bias     clk_bias en_i     pd_i     charge_i vdd 0 if_reference
rclk         clk_bias   0        20k

* ------------------------------------------------------------------ amplifier tail mirror
* The fourteen tail instances of if_amp, drains held at the amplifier's
* tail voltage through the sense source.
vtail_sense  tail       0        {vtail}
xtail_1      tail       tail_gate 0        0        sg13_lv_nmos w=20u l=0.3u ng=10 as=6.8p ad=6.8p ps=46.8u pd=46.8u
xtail_2      tail       tail_gate 0        0        sg13_lv_nmos w=20u l=0.3u ng=10 as=6.8p ad=6.8p ps=46.8u pd=46.8u
xtail_3      tail       tail_gate 0        0        sg13_lv_nmos w=20u l=0.3u ng=10 as=6.8p ad=6.8p ps=46.8u pd=46.8u
xtail_4      tail       tail_gate 0        0        sg13_lv_nmos w=20u l=0.3u ng=10 as=6.8p ad=6.8p ps=46.8u pd=46.8u
xtail_5      tail       tail_gate 0        0        sg13_lv_nmos w=20u l=0.3u ng=10 as=6.8p ad=6.8p ps=46.8u pd=46.8u
xtail_6      tail       tail_gate 0        0        sg13_lv_nmos w=20u l=0.3u ng=10 as=6.8p ad=6.8p ps=46.8u pd=46.8u
xtail_7      tail       tail_gate 0        0        sg13_lv_nmos w=20u l=0.3u ng=10 as=6.8p ad=6.8p ps=46.8u pd=46.8u
xtail_8      tail       tail_gate 0        0        sg13_lv_nmos w=20u l=0.3u ng=10 as=6.8p ad=6.8p ps=46.8u pd=46.8u
xtail_9      tail       tail_gate 0        0        sg13_lv_nmos w=20u l=0.3u ng=10 as=6.8p ad=6.8p ps=46.8u pd=46.8u
xtail_10     tail       tail_gate 0        0        sg13_lv_nmos w=20u l=0.3u ng=10 as=6.8p ad=6.8p ps=46.8u pd=46.8u
xtail_11     tail       tail_gate 0        0        sg13_lv_nmos w=20u l=0.3u ng=10 as=6.8p ad=6.8p ps=46.8u pd=46.8u
xtail_12     tail       tail_gate 0        0        sg13_lv_nmos w=20u l=0.3u ng=10 as=6.8p ad=6.8p ps=46.8u pd=46.8u
xtail_13     tail       tail_gate 0        0        sg13_lv_nmos w=20u l=0.3u ng=10 as=6.8p ad=6.8p ps=46.8u pd=46.8u
xtail_14     tail       tail_gate 0        0        sg13_lv_nmos w=20u l=0.3u ng=10 as=6.8p ad=6.8p ps=46.8u pd=46.8u

.option reltol=1e-4 method=gear
.save i(vtail_sense)

.control
set num_threads=1
tran 0.2n 600n

* The tail sinks current from the sense source, so its current is negative.
let tail_a = -i(vtail_sense)
let tail_end = -1
meas tran tail_end avg tail_a from=550n to=600n
if tail_end > 0
  let tail_ua = tail_end*1e6
  print tail_ua
else
  echo "tail_ua not measured: no tail current after the release"
end
.endc

.end
