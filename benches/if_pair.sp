I/Q pair of IF amplifiers on one reference: gain of each and their difference
* ------------------------------------------------------------------
* if_pair.sp   gain tracking of two IF amplifiers at 100 MHz
* ------------------------------------------------------------------

* ------------------------------------------------------------------ supply and controls
vdd          vdd      0        {vdd}
ven          en_src   0        {vdd}
ren          en_src   en_i     100
vpd          pd_src   0        0
rpd          pd_src   pd_i     100
vch          ch_src   0        0
rch          ch_src   charge_i 100
vchn         chn_src  0        {vdd}
rchn         chn_src  charge_n 100

* ------------------------------------------------------------------ reference and clock bias load
xref         tail_gate beta_p  vdd_bias bias     clk_bias en_i     pd_i     charge_i vdd 0 if_reference
rclk         clk_bias 0        20k

* ------------------------------------------------------------------ I and Q amplifiers
* Each input pin is driven by its own antiphase source. The gain is read across the pins,
* so the 100 ohm of the ring's output resistance does not enter it.
vip_i        sip_i    0        dc 0 ac 0.5
vin_i        sin_i    0        dc 0 ac 0.5 180
rip_i        sip_i    ifq_p_i  100
rin_i        sin_i    ifq_n_i  100
xamp_i       ifq_p_i  ifq_n_i  if_p_i   if_n_i   tail_gate beta_p  vdd_bias bias     charge_i charge_n vdd 0 if_amp
cload_p_i    if_p_i   0        300f
cload_n_i    if_n_i   0        300f

vip_q        sip_q    0        dc 0 ac 0.5
vin_q        sin_q    0        dc 0 ac 0.5 180
rip_q        sip_q    ifq_p_q  100
rin_q        sin_q    ifq_n_q  100
xamp_q       ifq_p_q  ifq_n_q  if_p_q   if_n_q   tail_gate beta_p  vdd_bias bias     charge_i charge_n vdd 0 if_amp
cload_p_q    if_p_q   0        300f
cload_n_q    if_n_q   0        300f

.control
set num_threads=1
ac lin 1 100meg 100meg

* gains at 100 MHz
* A dead reference or a stuck input gives a gain far below 0 dB, so each figure is
* printed only above it.
let gain_i_db = real(db((v(if_p_i) - v(if_n_i))/(v(ifq_p_i) - v(ifq_n_i))))
let gain_q_db = real(db((v(if_p_q) - v(if_n_q))/(v(ifq_p_q) - v(ifq_n_q))))
if gain_i_db > 0
  print gain_i_db
else
  echo "gain_i_db not measured: no gain in the I amplifier"
end
if gain_q_db > 0
  print gain_q_db
else
  echo "gain_q_db not measured: no gain in the Q amplifier"
end

* gain difference
if gain_i_db > 0 & gain_q_db > 0
  let gain_difference_db = abs(gain_i_db - gain_q_db)
  print gain_difference_db
else
  echo "gain_difference_db not measured"
end
.endc

.end
