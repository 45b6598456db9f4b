mimic-pump replica loop gain and phase margin
.param rsel={range_100u}

* supply, reference current and range pin
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
vrange range_src 0 {rsel*vdd}
rrange range_src range 1k

xbias vdd 0 ibias vbn vbnc vbp vbpc mp_bias
xcore vdd 0 vbn vbnc vbp vbpc range reset_b up upb dn dnb vctrl x vgpa vgp rep mp_core
xbuf vdd 0 vbp vctrl x x mp_ubuf

* idle steering: both main sources on X
vreset reset_b 0 {vdd}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vhold vctrl 0 0.4

* loop break at the gate bus, zero DC in both injections
vinj vgp vgpa dc 0 ac 1
iinj 0 vgp dc 0 ac 0

.control
op
let rep_minus_vctrl_mv = 1000 * (v(rep) - v(vctrl))
echo rep_minus_vctrl_mv = $&rep_minus_vctrl_mv

* voltage injection, then current injection
ac dec 40 100 1e9
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 100 1e9

* Middlebrook's double injection gives the loop gain at every frequency;
* the voltage ratio alone reads high above 10 MHz, where the bus is no
* longer a light load on the amplifier output.
let tv = -ac1.v(vgpa) / ac1.v(vgp)
let ti = i(vinj) / (1 - i(vinj))
let loop = (tv * ti - 1) / (tv + ti + 2)
write pm_replica.raw loop
.endc
.end
