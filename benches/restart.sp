IF amplifier reference restart
* ------------------------------------------------------------------
* restart.sp   beta multiplier restart from the zero-current state
* ------------------------------------------------------------------

.option reltol=1e-4 method=gear

* ------------------------------------------------------------------ supply and enable
* Supply and enable are static from the start, so no edge can start the reference.
vdd          vdd      0        {vdd}
ven          en_src   0        {vdd}
ren          en_src   en       100

* ------------------------------------------------------------------ blocks
xpd          en       en_i     pd_i     charge_i charge_n g_p g_n vdd 0 power_down
xref         tail_gate beta_p  vdd_bias bias     clk_bias en_i     pd_i     charge_i vdd 0 if_reference
xamp         ifq_p    ifq_n    if_p     if_n     tail_gate beta_p  vdd_bias bias     charge_i charge_n vdd 0 if_amp
* quad gate and IF node loads
cgate_p      g_p      0        0.5p
cgate_n      g_n      0        0.5p
rcm_p        ifq_p    0        20k
rcm_n        ifq_n    0        20k
cload_p      if_p     0        300f
cload_n      if_n     0        300f

* ------------------------------------------------------------------ zero-current hold
* Bench switches hold both mirror gates off until 300 ns and then let go.
vhold        hold     0        pwl(0 1 300n 1 301n 0)
shold_n      xref.beta_n 0     hold     0        hold_switch
shold_p      beta_p   vdd      hold     0        hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12

* ------------------------------------------------------------------ tail current sense
* The tail is read through a one-finger copy held at the tail gate and drain voltages,
* because a bench cannot break a net inside the cell. The tail has 140 such fingers.
etail_drain  copy_force 0      xamp.tail 0       1
vtail_sense  copy_force copy_drain 0
xtail_copy   copy_drain tail_gate 0 0 sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
set num_threads=1
save i(vtail_sense)
tran 0.2n 700n

let tail_a = 140*i(vtail_sense)
meas tran tail_end avg tail_a from=650n to=700n
let tail_ua = tail_end*1e6
print tail_ua

* restart time to within 10 percent
* A dead reference leaves under 1 uA of leakage, so the time is taken only above 100 uA.
let settle = -1
if tail_end > 100e-6
  let band = abs(tail_a - tail_end) - 0.1*tail_end
  meas tran settle when band=0 cross=last from=301n
end
if settle > 301e-9
  let restart_ns = (settle - 301e-9)*1e9
  print restart_ns
else
  echo "restart_ns not measured: the tail did not restart after release"
end
.endc

.end
