mimic-pump unity-gain buffer loop gain and phase margin in the macro, in each pump state
.param rsel={range_100u}

* supply, reference current and range pin
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
vrange range_src 0 {rsel*vdd}
rrange range_src range 1k

* the macro's analog blocks, wired as in mimic_pump
xbias vdd 0 ibias vbn vbnc vbp vbpc mp_bias
xcore vdd 0 vbn vbnc vbp vbpc range reset_b up upb dn dnb vctrl x vgp vgp rep mp_core
xbuf vdd 0 vbp vctrl x bufout mp_ubuf
xlpf vctrl 0 mp_lpf

* VCO fine-tune input
cvco vctrl 0 130f

* pump state: the control block sets each pair of steering levels; idle to start
vreset reset_b 0 {vdd}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}

* VCTRL's DC level through a choke, which carries a steered pump current (100 uA at most)
* and leaves the filter as the loop sees it: 1 MH on the filter's capacitance resonates
* below 100 Hz, and from 10 kHz its impedance is over 60 Gohm.
vset vset 0 0.4
lset vset vctrl 1e6

* loop break at the buffer's output pin, zero DC in both injections
* The break is not at INM: X also reaches INP through C12, R1 and the filter, and with that
* path left closed around the buffer the return ratio at INM starts at 180 deg.
vinj x bufout dc 0 ac 1
iinj 0 x dc 0 ac 0

.control
* the supply as the corner sets it, for the steering levels
op
let supply = v(vdd)
set supply = $&supply
* each pump state by its UP and DN levels (UPB and DNB their complements): up0_dn0 is idle,
* both main sources parked on X; up1_dn0 UP alone on; up0_dn1 DN alone on; up1_dn1 both on
foreach upon 0 1
  foreach dnon 0 1
    let level = $supply * $upon
    alter vup dc = $&level
    let level = $supply * (1 - $upon)
    alter vupb dc = $&level
    let level = $supply * $dnon
    alter vdn dc = $&level
    let level = $supply * (1 - $dnon)
    alter vdnb dc = $&level
    foreach point 0.30 0.40 0.50
      alter vset dc = $point
      op
      let x_offset = 1000 * (v(x) - v(vctrl))
      let pump = 1e6 * i(vset)
      echo "# UP $upon DN $dnon, VCTRL $point V: operating point $&v(vctrl) V, X - VCTRL $&x_offset mV, current into VCTRL $&pump uA"

      * voltage injection, then current injection
      alter vinj ac = 1
      alter iinj ac = 0
      ac dec 40 1e4 1e10
      set voltage_plot = $curplot
      alter vinj ac = 0
      alter iinj ac = 1
      ac dec 40 1e4 1e10

      * Middlebrook's double injection, exact with the real X load
      let tv = -{$voltage_plot}.v(bufout) / {$voltage_plot}.v(x)
      let ti = i(vinj) / (1 - i(vinj))
      let loop = (tv * ti - 1) / (tv + ti + 2)
      write pm_buffer_up{$upon}_dn{$dnon}_{$point}.raw loop
    end
  end
end
.endc
.end
