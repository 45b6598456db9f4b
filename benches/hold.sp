mimic-pump hold: VCTRL on its filter with RESET_B low, clocks idle
.param rsel={range_100u}
.param vstart={vdd} istart=10u tramp=10p
.param tper=6.25n tref=100u trst=1 rst0=0 skew=0 v0=0.3
.include benches/frame.inc

* loop filter and VCO input start at the test point
.ic v(vctrl)={v0} v(xdut.xlpf.nz)={v0}
.save v(vctrl)

* Cap the step at 200 ns. Nothing switches and VCTRL moves by a fraction of a mV, and
* a 100 ns cap gave the same drift_mv within 0.1 uV.
.control
foreach vw 0.30 0.50
  alterparam v0=$vw
  reset
  tran 200n 10u 0 200n
  write hold_{$vw}.raw v(vctrl)
end
.endc
.end
