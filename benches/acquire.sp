mimic-pump acquisition from a discharged filter, REF leading FB by 2 ns
.param rsel={range_100u}
.param vstart={vdd} istart=10u tramp=10p
.param tper=6.25n tref=3n trst=1n rst0={vdd} skew=2n
.include benches/frame.inc
.ic v(vctrl)=0 v(xdut.xlpf.nz)=0
.save v(vctrl)

* Cap the step at 200 ps, not finer: the clock edges set the step within each cycle,
* and twice this cap moves reach_us by far less than 1 %.
.control
stop when v(vctrl) > 0.32
tran 200p 4.5u 0 200p
write acquire.raw v(vctrl)
.endc
.end
