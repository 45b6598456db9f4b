mimic-pump start-up: supply ramp with RESET_B low, then released
.param rsel={range_100u}
.param vstart=0 istart=0 tramp=1u
.param tper=6.25n tref=100u trst=1.5u rst0=0 skew=0 v0=0.3
.include benches/frame.inc

* VCTRL held through the VCO input's source impedance; clocks idle
vhold hold_src 0 {v0}
rhold hold_src vctrl 10k

.save v(vctrl) v(xdut.rep) v(xdut.x) v(xdut.vgp) v(xdut.vbp) v(reset_b)
.control
foreach vw 0.30 0.50
  alterparam v0=$vw
  reset
  tran 1n 7.5u 0 2n
  write startup_{$vw}.raw v(vctrl) v(xdut.rep) v(xdut.x) v(xdut.vgp) v(xdut.vbp) v(reset_b)
end
.endc
.end
