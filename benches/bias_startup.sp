mp_bias start-up: supply ramp with the 10 uA reference, bias lines loaded by the core and the buffer
.param tramp=1u
.include ../build/xschem/mp_bias.spice

* supply ramp, and the reference ramped with it from a 100 Mohm Norton source
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
iref vdd ibias pwl(0 0 {tramp} 10u)
rref vdd ibias 100meg

xbias vdd 0 ibias vbn vbnc vbp vbpc mp_bias

* gate loads as in the macro: the core (amplifier output on the gate bus) and the buffer
xcore vdd 0 vbn vbnc vbp vbpc range reset_b up upb dn dnb vctrl x vgp vgp rep mp_core
xbuf vdd 0 vbp vctrl x x mp_ubuf
xlpf vctrl 0 mp_lpf

* static pins through 1 kohm, following the supply: 100 uA range, out of reset, no pulses
vhigh high 0 pwl(0 0 {tramp} {vdd})
rrange high range 1k
rreset high reset_b 1k
rupb high upb 1k
rdnb high dnb 1k
rup 0 up 1k
rdn 0 dn 1k

* VCTRL held near mid-range through the VCO input's source impedance
vhold hold 0 pwl(0 0 {tramp} 0.4)
rhold hold vctrl 10k

.save v(vbn) v(vbnc) v(vbp) v(vbpc) v(vdd)

* Cap the step at 20 ns, which also bounds the error of the settling time read from the samples.
.control
tran 2n 20u 0 20n
let last = length(time) - 1
let settle = 0
foreach line vbn vbnc vbp vbpc
  let final = v($line)[last]
  let outside = abs(v($line) / final - 1) gt 0.01
  let leaves = vecmax(time * outside)
  if leaves > settle
    let settle = leaves
  end
  echo "$line ends at $&final V and last leaves its band at $&leaves s"
end
let settle_us = settle * 1e6
print settle_us
.endc
.end
