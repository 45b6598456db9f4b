mimic-pump unity-gain buffer loop gain and phase margin
.param rsel={range_100u}

* supply, reference current and range pin
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
vrange range_src 0 {rsel*vdd}
rrange range_src range 1k

xbias vdd 0 ibias vbn vbnc vbp vbpc mp_bias
xcore vdd 0 vbn vbnc vbp vbpc range reset_b up upb dn dnb vctrl x vgp vgp rep mp_core
xbuf vdd 0 vbp vctrl inm x mp_ubuf

* idle steering: both main sources on X
vreset reset_b 0 {vdd}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vhold vctrl 0 0.4

* loop break between X and the inverting input, zero DC in both injections
vinj inm x dc 0 ac 1
iinj 0 inm dc 0 ac 0

.control
op
let x_minus_vctrl_mv = 1000 * (v(x) - v(vctrl))
echo x_minus_vctrl_mv = $&x_minus_vctrl_mv

* voltage injection, then current injection
ac dec 40 1e3 1e10
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 1e3 1e10

* Middlebrook's double injection, exact with the real X load
let tv = -ac1.v(x) / ac1.v(inm)
let ti = i(vinj) / (1 - i(vinj))
let loop = (tv * ti - 1) / (tv + ti + 2)
write pm_buffer.raw loop
.endc
.end
