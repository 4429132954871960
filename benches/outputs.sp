ENKIB outputs, compliance of the four mirrors at the decision point
.include $ROOT/design/enkib_core.spice
.include $ROOT/design/enkib_outputs.spice

* CORE FOR THE DECISION POINT
vcore vgc 0 0.18
vda da 0 0.5
vdb db 0 0.5
xcore vgc da db sb 0 enkib_core

* OUTPUTS
vsupply vdd 0 {vdd}
vgate gate 0 0.18
rgate gate vg 100
xout vdd 0 vg isnk0 isnk1 isrc0 isrc1 enkib_outputs

* OUTPUT DRAINS
vsnk0 dsnk0 0 {vdd/2}
rsnk0 dsnk0 isnk0 100
vsnk1 dsnk1 0 {vdd/2}
rsnk1 dsnk1 isnk1 100
vsrc0 dsrc0 0 {vdd/2}
rsrc0 isrc0 dsrc0 100
vsrc1 dsrc1 0 {vdd/2}
rsrc1 isrc1 dsrc1 100

.save i(vda) i(vdb) i(vsupply) i(vsnk0) i(vsnk1) i(vsrc0) i(vsrc1) v(vg) v(xout.vgf) v(vdd)

.control
op
print v(xout.vgf)
dc vcore 0.05 0.30 0.5m
let imbalance = i(vdb) - i(vda)
meas dc vg_cross when imbalance=0
print vg_cross
.endc
.end
