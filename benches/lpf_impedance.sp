mp_lpf impedance: drawn filter against its schematic and against the named network
.include ../build/xschem/mp_lpf.spice

* AC current into each network, 100 Mohm source impedance
idrawn 0 vdrawn dc 0 ac 1
rdrawn vdrawn 0 100meg
xdut vdrawn 0 mp_lpf

ischematic 0 vschematic dc 0 ac 1
rschematic vschematic 0 100meg
xschematic vschematic 0 mp_lpf_schematic

* The named network (2 kohm, 20 pF, 2 pF) is an ideal reference outside the IP, not part of it.
inamed 0 vnamed dc 0 ac 1
rnamed vnamed 0 100meg
rzero vnamed nnamed 2k
cseries nnamed 0 20p
cshunt vnamed 0 2p

.control
ac dec 100 10k 1g

* remove the source resistance from each reading
let zdrawn = v(vdrawn) / (1 - v(vdrawn) / 100e6)
let zschematic = v(vschematic) / (1 - v(vschematic) / 100e6)
let znamed = v(vnamed) / (1 - v(vnamed) / 100e6)

let named_err = 100 * mag(zdrawn - znamed) / mag(znamed)
let layout_err = 100 * mag(zdrawn - zschematic) / mag(zschematic)
let named_err_pct = vecmax(named_err)
let layout_err_pct = vecmax(layout_err)
print named_err_pct
print layout_err_pct
.endc
.end
