mimic-pump output current noise, both sources on (an estimate from .noise)
.param rsel={range_100u}

vsupply vdd 0 {vdd}
ibias vdd ibias 10u
vrange range_src 0 {rsel*vdd}
rrange range_src range 1k

* UP and DN both on, complements off, RESET_B high
xbias vdd 0 ibias vbn vbnc vbp vbpc mp_bias
xcore vdd 0 vbn vbnc vbp vbpc range vdd vdd 0 vdd 0 out x vgp vgp rep mp_core
xbuf vdd 0 vbp vctrl x x mp_ubuf

* output held at 0.40 V; its current read as a voltage (1 V per A, noiseless)
vctrl vctrl 0 dc 0.4 ac 1
vsense out vctrl 0
hsense nsense 0 vsense 1

.control
noise v(nsense) vctrl dec 10 1k 100meg
setplot noise1
write noise.raw onoise_spectrum
.endc
.end
