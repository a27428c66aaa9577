iq_bias_start bench: bias currents of the pair after a supply ramp
* ----------------------------------------------------------------------
* iq_bias_start.sp   reference start-up on the bias cells alone
* ----------------------------------------------------------------------
.option reltol=1e-4 method=gear

* ----------------------------------------------------------------------
* 1 us supply ramp with enable tied to the supply
* ----------------------------------------------------------------------
vdd          vdd      0        pwl(0 0 1u {vdd})
ren          vdd      en       100

* ----------------------------------------------------------------------
* bias cells and the amplifiers' tails, nothing toggles
* ----------------------------------------------------------------------
xpd          en       en_i     pd_i     charge_i charge_n g_p g_n vdd 0 power_down
xref         tail_gate beta_p  vdd_bias bias     clk_bias en_i     pd_i     charge_i vdd 0 if_reference
xamp_i       ifq_i_p  ifq_i_n  if_i_p   if_i_n   tail_gate beta_p  vdd_bias bias     charge_i charge_n vdd 0 if_amp
xamp_q       ifq_q_p  ifq_q_n  if_q_p   if_q_n   tail_gate beta_p  vdd_bias bias     charge_i charge_n vdd 0 if_amp
cgate_p      g_p      0        0.5p
cgate_n      g_n      0        0.5p
rcm_ip       ifq_i_p  0        20k
rcm_in       ifq_i_n  0        20k
rcm_qp       ifq_q_p  0        20k
rcm_qn       ifq_q_n  0        20k
cload_ip     if_i_p   0        300f
cload_in     if_i_n   0        300f
cload_qp     if_q_p   0        300f
cload_qn     if_q_n   0        300f

* ----------------------------------------------------------------------
* current senses
* ----------------------------------------------------------------------
* The tail is read through a one-finger copy held at the tail gate and
* drain voltages, because a bench cannot break a net inside the cell. The
* clock bias feeds a copy of the divider's replica stack (xrdrop, xrep_ck
* and xrep in lo_divider), so the divider itself, which would run free,
* stays out.
etail_drain  copy_force 0      xamp_i.tail 0     1
vtail_sense  copy_force copy_drain 0
xtail_copy   copy_drain tail_gate 0 0 sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vclk_sense   clk_bias clk_diode 0
xclk_drop    clk_diode clk_tb 0 rppd w=0.5u l=7.2u b=0
xclk_unit    clk_tb clk_diode clk_rt 0 sg13_lv_nmos w=6u l=0.25u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xclk_tail    clk_rt clk_tb 0 0 sg13_lv_nmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* Errors are taken 100 ns after the ramp against the mean of the last
* 100 ns, a microsecond later.
.control
set num_threads=1
save i(vtail_sense) i(vclk_sense)
tran 1n 2.1u 0 1n
meas tran tail_late  avg i(vtail_sense) from=1.095u to=1.105u
meas tran tail_final avg i(vtail_sense) from=2.0u   to=2.1u
meas tran clk_late   avg i(vclk_sense)  from=1.095u to=1.105u
meas tran clk_final  avg i(vclk_sense)  from=2.0u   to=2.1u
if tail_final < 1e-6 or clk_final < 1e-6
  echo "bias_error_pct not measured: a bias current did not start"
else
  let tail_error_pct = 100 * abs(tail_late - tail_final) / tail_final
  let clock_error_pct = 100 * abs(clk_late - clk_final) / clk_final
  let bias_error_pct = tail_error_pct
  if clock_error_pct > tail_error_pct
    let bias_error_pct = clock_error_pct
  end
  print tail_error_pct
  print clock_error_pct
  print bias_error_pct
end
.endc
.end
