mimic-pump start-up: supply ramp with RESET_B low, then released; and a reset during operation
.param rsel={range_100u}
* ramp=1 ramps the supply and the reference current from zero, ramp=0 holds them up
.param ramp=1 vstart={vdd*(1-ramp)} istart={10u*(1-ramp)} tramp=1u
.param tper=6.25n tref=100u trst=1.5u rst0=0 skew=0 v0=0.3 rsource=10k
.include benches/frame.inc

* VCTRL held through the VCO input's source impedance or left on its filter, clocks idle
vhold hold_src 0 {v0}
rhold hold_src vctrl {rsource}
.ic v(vctrl)={v0} v(xdut.xlpf.nz)={v0}

.save v(vctrl) v(xdut.rep) v(xdut.x) v(xdut.vgp) v(xdut.vbp) v(reset_b) v(vdd)

* Cap the step at 20 ns. No clock runs, the step control resolves the ramp and the release,
* and a 10 ns cap moved settle_us by at most 0.014 us over the runs (tt, extracted core).
* With 40 ns the bias start-up during the ramp stopped on a timestep too small at ss_cold.
.control
set tmax = 20n

* supply level of this corner, for the reset pin's levels
alterparam ramp=0
reset
op
let level = v(vdd)
set level = $&level

foreach vw 0.30 0.50
  alterparam v0=$vw

  * power-up: VCTRL held, RESET_B released 0.5 us after the ramp
  alterparam ramp=1
  alterparam rsource=10k
  alterparam trst=1.5u
  reset
  tran 1n 7.5u 0 $tmax
  write startup_held_{$vw}.raw v(vctrl) v(xdut.rep) v(xdut.x) v(xdut.vgp) v(xdut.vbp) v(reset_b)

  * Reset during operation: the supply up and the loop settled, VCTRL on its filter (the hold
  * path opened to 1e12 ohm), RESET_B low from 0.1 us for 1 us and for 10 us.
  alterparam ramp=0
  alterparam rsource=1e12
  foreach wait 1 10
    let release = 0.1u + $wait * 1u
    let rise = release + 30p
    let stop = release + 6u
    set release = $&release
    set rise = $&rise
    set stop = $&stop
    reset
    alter @vreset[pwl] = [ 0 $level 100n $level 100.03n 0 $release 0 $rise $level ]
    tran 1n $stop 0 $tmax
    write startup_filter_{$vw}_{$wait}u.raw v(vctrl) v(xdut.rep) v(xdut.x) v(xdut.vgp) v(xdut.vbp) v(reset_b)
  end
end
.endc
.end
