mimic-pump static up/down mismatch with the control node held
.param rsel={range_100u}

* supply, reference current and range pin
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
vrange range_src 0 {rsel*vdd}
rrange range_src range 1k

xbias vdd 0 ibias vbn vbnc vbp vbpc mp_bias
xcore vdd 0 vbn vbnc vbp vbpc range reset_b up upb dn dnb out x vgp vgp rep mp_core
xbuf vdd 0 vbp out x x mp_ubuf

* static steering levels and the held control node
vreset reset_b 0 {vdd}
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 0
vdnb dnb 0 {vdd}
vhold out 0 0.4

.control
* sweep with the up source into OUT and the down source from X
dc vhold 0.3 0.5 0.01
let iup = i(vhold)
let level = v(vdd)[0]

* swap both pairs: down source from OUT, up source into X
alter vup dc = 0
alter vupb dc = $&level
alter vdn dc = $&level
alter vdnb dc = 0
dc vhold 0.3 0.5 0.01
let idn = -i(vhold)
let iup = dc1.iup

* drop the current type, so that the raw file names the vectors iup and idn
settype notype iup idn
write mismatch.raw iup idn

* signed mismatch at 0.40 V, the eleventh point
let mismatch = 100 * (iup - idn) / ((iup + idn) / 2)
let at040_pct = mismatch[10]
echo at040_pct = $&at040_pct
.endc
.end
