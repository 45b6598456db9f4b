mimic-pump start-up: supply ramp with RESET_B low, then released, then resets during operation
.param rsel={range_100u}
.param vstart=0 istart=0 tramp=1u
.param tper=6.25n tref=100u trst=1.5u rst0=0 skew=0 v0=0.3
.include benches/frame.inc

* VCTRL held at v0 through the VCO input's source impedance until 7.5 us, then on its filter
.model hold_switch sw vt=0.5 vh=0.1 ron=10k roff=1e12
vhold hold_src 0 {v0}
vhold_on hold_on 0 pwl(0 1 7.5u 1 7.501u 0)
shold hold_src vctrl hold_on 0 hold_switch
.ic v(vctrl)={v0} v(xdut.xlpf.nz)={v0}

* resets during operation: the bench pulls RESET_B low for 1 us from 7.6 us and for 10 us
* from 14.7 us, each 6 us before the next event
.model reset_switch sw vt=0.5 vh=0.1 ron=0.1 roff=1e12
vassert assert_on 0 pwl(0 0 7.6u 0 7.601u 1 8.6u 1 8.601u 0 14.7u 0 14.701u 1 24.7u 1 24.701u 0)
sassert reset_b 0 assert_on 0 reset_switch

.save v(vctrl) v(xdut.rep) v(xdut.x) v(xdut.vgp) v(xdut.vbp) v(reset_b)

* Cap the step at 10 ns. No clock runs, and the step control resolves the ramp and the releases.
* With 20 ns, the bias start-up during the supply ramp stopped on a timestep too small at
* ss_cold (0.41 us, VDD 0.47 V, trouble at IBIAS), and so did 40 ns on an earlier design.
.control
foreach vw 0.30 0.50
  alterparam v0=$vw
  reset
  tran 1n 30.7u 0 10n
  write startup_{$vw}.raw v(vctrl) v(xdut.rep) v(xdut.x) v(xdut.vgp) v(xdut.vbp) v(reset_b)
end
.endc
.end
