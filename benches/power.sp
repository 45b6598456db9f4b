mimic-pump supply power at 160 MHz, near the lock skew
.param rsel={range_100u}
.param vstart={vdd} istart=10u tramp=10p
.param tper=6.25n tref=3n trst=1n rst0={vdd} skew=0
.include benches/frame.inc
.ic v(vctrl)=0.4 v(xdut.xlpf.nz)=0.4
.save i(vsupply) v(vdd)

* average over two whole cycles after one cycle of settling
.control
tran 5p 22n 0 5p
meas tran isupply avg i(vsupply) from=9.125n to=21.625n
meas tran vsupply avg v(vdd) from=9.125n to=21.625n
let supply_mw = -isupply * vsupply * 1e3
print supply_mw
.endc
.end
