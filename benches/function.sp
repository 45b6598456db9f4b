mimic-pump function: charge per unit skew against the range current
.param rsel={range_100u}
.param vstart={vdd} istart=10u tramp=10p
.param tper=6.25n tref=3n trst=1n rst0={vdd} skew=1n v0=0.4
.include benches/frame.inc

* loop filter starts at the window point
.ic v(vctrl)={v0} v(xdut.xlpf.nz)={v0}
.save v(vctrl) @r.xdut.xlpf.xc1.r1[i] @r.xdut.xlpf.xc2.r1[i]

.control
foreach vw 0.30 0.40 0.50
  foreach sk 1n -1n
    alterparam v0=$vw
    alterparam skew=$sk
    reset
    tran 10p 26n 0 10p
    let ilpf = @r.xdut.xlpf.xc1.r1[i] + @r.xdut.xlpf.xc2.r1[i]
    write function_{$vw}_{$sk}.raw ilpf v(vctrl)
  end
end
.endc
.end
