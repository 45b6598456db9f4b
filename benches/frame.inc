* bench frame around mimic_pump
.include spice/mimic_pump.spice
.include build/spice/mp_pfd.spice

* supply and reference current, ramped only by the start-up bench
vsupply vdd 0 pwl(0 {vstart} {tramp} {vdd})
ibias vdd ibias pwl(0 {istart} {tramp} 10u)

* static pins through resistors
vrange range_src 0 {rsel*vdd}
rrange range_src range 1k
vreset reset_src 0 pwl(0 {rst0} {trst} {rst0} {trst+30p} {vdd})
rreset reset_src reset_b 1k

* 160 MHz clocks, 50 ohm, 30 ps edges; skew > 0: REF leads
vref ref_src 0 pulse(0 {vdd} {tref} 30p 30p {tper/2-30p} {tper})
rref ref_src ref 50
vfb fb_src 0 pulse(0 {vdd} {tref+skew} 30p 30p {tper/2-30p} {tper})
rfb fb_src fb 50

xdut vdd 0 ibias ref fb reset_b range vctrl mimic_pump

* Start both phase flip-flops clear when the operating point is taken with RESET_B high.
* Set the slave latch node (net5, which Q follows) rather than Q, since Q does not decide
* the latch and a mismatch draw can otherwise leave one flip-flop set.
.ic v(xdut.xpfd.xflop_up.net5)=0 v(xdut.xpfd.xflop_dn.net5)=0

* VCO fine-tune input and its wire to the macro
cvco vctrl 0 130f
