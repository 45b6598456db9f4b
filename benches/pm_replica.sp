mimic-pump replica loop gain and phase margin in the macro
.param rsel={range_100u}

* supply, reference current and range pin
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
vrange range_src 0 {rsel*vdd}
rrange range_src range 1k

* the macro's analog blocks, wired as in mimic_pump but for the gate bus
xbias vdd 0 ibias vbn vbnc vbp vbpc mp_bias
xcore vdd 0 vbn vbnc vbp vbpc range reset_b up upb dn dnb vctrl x vgpa vgp rep mp_core
xbuf vdd 0 vbp vctrl x x mp_ubuf
xlpf vctrl 0 mp_lpf

* VCO fine-tune input
cvco vctrl 0 130f

* idle steering: both main sources on X
vreset reset_b 0 {vdd}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}

* VCTRL's DC level
* 1 Gohm is over ten times the filter's impedance at the lowest swept frequency, so VCTRL
* floats on its filter in the AC runs. The core leaks up to a few nA into VCTRL when hot,
* which would lift it by tens of mV here, so the control block trims vset for that leak.
vset vset 0 0.4
rset vset vctrl 1g

* loop break at the gate bus, zero DC in both injections
vinj vgp vgpa dc 0 ac 1
iinj 0 vgp dc 0 ac 0

.control
foreach point 0.30 0.40 0.50
  * find the vset that puts VCTRL at the point, from the leak with VCTRL held
  alter vset dc = $point
  alter rset resistance = 1e-3
  op
  let setting = $point - 1e9 * i(vset)
  set setting = $&setting
  alter rset resistance = 1e9
  alter vset dc = $setting
  op
  let rep_offset = 1000 * (v(rep) - v(vctrl))
  echo "# VCTRL $point V: operating point $&v(vctrl) V (vset $setting V), REP - VCTRL $&rep_offset mV"

  * voltage injection, then current injection
  alter vinj ac = 1
  alter iinj ac = 0
  ac dec 40 100 1e9
  set voltage_plot = $curplot
  alter vinj ac = 0
  alter iinj ac = 1
  ac dec 40 100 1e9

  * Middlebrook's double injection gives the loop gain at every frequency;
  * the voltage ratio alone reads high above 10 MHz, where the bus is no
  * longer a light load on the amplifier output.
  let tv = -{$voltage_plot}.v(vgpa) / {$voltage_plot}.v(vgp)
  let ti = i(vinj) / (1 - i(vinj))
  let loop = (tv * ti - 1) / (tv + ti + 2)
  write pm_replica_{$point}.raw loop
end
.endc
.end
