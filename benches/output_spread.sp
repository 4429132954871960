ENKIB outputs, each output's current and its ratio to I_A at the decision point, for mismatch samples
.include $ROOT/design/enkib_core.spice
.include $ROOT/design/enkib_core_wells.spice
.include $ROOT/design/enkib_rotate.spice
.include $ROOT/design/enkib_pair.spice
.include $ROOT/design/enkib_tia.spice
.include $ROOT/design/enkib_tia_sources.spice
.include $ROOT/design/enkib_tia_loads.spice
.include $ROOT/design/enkib_bias.spice
.include $ROOT/design/enkib_outputs.spice

* COMPARATOR FOR THE DECISION POINT
vcomp vddc 0 {vdd}
vcore vgc 0 0.17
xcore vgc dacore dbcore sb 0 vddc vddc 0 0 0 0 enkib_pair
vma da dacore 0
vmb db dbcore 0
xtia vddc 0 da db vbp vbpc vbnc 0 outp outn enkib_tia
xbias vddc 0 vgc vbp vbpc vbnc enkib_bias
.nodeset v(da)={vdd-0.4} v(db)={vdd-0.4} v(outp)=0.38 v(outn)=0.38 v(sb)=0.05
.nodeset v(xcore.source0)=0 v(xcore.source1)=0.05 v(xcore.source2)=0.05 v(xcore.source3)=0.05 v(xcore.source4)=0.05
.nodeset v(vbp)={vdd-0.57} v(vbpc)={vdd-0.8} v(vbnc)=0.81

* OUTPUTS
* started near the answer, as in the outputs bench, because Newton diverges in the self-biased cascodes
.nodeset v(xout.vpm)={vdd-0.38} v(xout.vpc)={vdd-0.46} v(xout.pa0)={vdd-0.1} v(xout.pa1)={vdd-0.1}
.nodeset v(xout.nq0)={vdd-0.1} v(xout.nq1)={vdd-0.1}
.nodeset v(xout.vgn)=0.41 v(xout.vcn)=0.38 v(xout.na0)=0.2 v(xout.ns0)=0.2 v(xout.ns1)=0.2
.options reltol=1e-4
vsupply vdd 0 {vdd}
vgate gate 0 0.15
rgate gate vg 100
xout vdd 0 vg vdd isnk0 isnk1 isrc0 isrc1 enkib_outputs

* OUTPUT DRAINS AT MID-RAIL
vsnk0 isnk0 0 {vdd/2}
vsnk1 isnk1 0 {vdd/2}
vsrc0 isrc0 0 {vdd/2}
vsrc1 isrc1 0 {vdd/2}

.save v(outp) v(outn) i(vma) i(vsnk0) i(vsnk1) i(vsrc0) i(vsrc1)

.control
* DECISION POINT
* Each sample finds its own crossing, so the core's and the comparator's offsets move VG and I_A together and
* drop out of the ratio. The ratio keeps the replica's mismatch against MA.
dc vcore 0 0.25 0.5m
let decision = v(outp) - v(outn)
meas dc vg_cross when decision=0 cross=1
set vg_cross = "$&vg_cross"
alter vgate dc = $vg_cross
alter vcore dc = $vg_cross

* CURRENTS AND RATIOS
op
let value = i(vma)*1e6
set ia_ua = "$&value"
let value = -i(vsnk0)*1e6
set isnk0_ua = "$&value"
let value = -i(vsnk1)*1e6
set isnk1_ua = "$&value"
let value = i(vsrc0)*1e6
set isrc0_ua = "$&value"
let value = i(vsrc1)*1e6
set isrc1_ua = "$&value"
let value = $isnk0_ua/(2*$ia_ua)
set ratio_isnk0 = "$&value"
let value = $isnk1_ua/(2*$ia_ua)
set ratio_isnk1 = "$&value"
let value = $isrc0_ua/(2*$ia_ua)
set ratio_isrc0 = "$&value"
let value = $isrc1_ua/(2*$ia_ua)
set ratio_isrc1 = "$&value"

echo "vg_cross = $vg_cross"
echo "ia_ua = $ia_ua"
echo "isnk0_ua = $isnk0_ua"
echo "isnk1_ua = $isnk1_ua"
echo "isrc0_ua = $isrc0_ua"
echo "isrc1_ua = $isrc1_ua"
echo "ratio_isnk0 = $ratio_isnk0"
echo "ratio_isnk1 = $ratio_isnk1"
echo "ratio_isrc0 = $ratio_isrc0"
echo "ratio_isrc1 = $ratio_isrc1"
.endc
.end
