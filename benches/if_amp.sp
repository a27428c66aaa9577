amp bench: IF amplifier alone on the schematic reference
* ----------------------------------------------------------------------
* if_amp.sp   IF amplifier gain at 100 MHz
* ----------------------------------------------------------------------
.include $ROOT/cells/if_reference.sp

* ----------------------------------------------------------------------
* supply and controls
* ----------------------------------------------------------------------
vdd     vdd      0        {vdd}
ven     en_src   0        {vdd}
ren     en_src   en_i     100
vpd     pd_src   0        0
rpd     pd_src   pd_i     100
vch     ch_src   0        0
rch     ch_src   charge_i 100
vchn    chn_src  0        {vdd}
rchn    chn_src  charge_n 100

* ----------------------------------------------------------------------
* reference and its clock bias load
* ----------------------------------------------------------------------
xref    tail_gate beta_p vdd_bias bias clk_bias en_i pd_i charge_i vdd 0   if_reference
rclk    clk_bias 0        20k

* ----------------------------------------------------------------------
* amplifier and its load
* ----------------------------------------------------------------------
* The gain is read across the pins, so the 100 ohm behind each source
* does not enter it.
vip     sip      0        dc 0 ac 0.5
vin     sin      0        dc 0 ac 0.5 180
rip     sip      ifq_p    100
rin     sin      ifq_n    100
xamp    ifq_p ifq_n if_p if_n tail_gate beta_p vdd_bias bias charge_i charge_n vdd 0   if_amp
cloadp  if_p     0        300f
cloadn  if_n     0        300f

.control
set num_threads=1

* output common mode
op
let out_cm_v = (v(if_p) + v(if_n)) / 2
print out_cm_v

* gain at 100 MHz
* A dead reference or a stuck input leaves no gain, so the figure is
* printed only above 0 dB.
ac lin 1 100meg 100meg
let gain_db = real(db((v(if_p) - v(if_n)) / (v(ifq_p) - v(ifq_n))))
if gain_db > 0
  print gain_db
else
  echo "gain_db not measured: no gain in the amplifier"
end
.endc

.end
