ENKIB outputs, compliance of the four mirrors at the decision point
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
* start near the crossing, as for the outputs below
.nodeset v(da)={vdd-0.4} v(db)={vdd-0.4} v(outp)=0.38 v(outn)=0.38 v(sb)=0.05
.nodeset v(xcore.source0)=0 v(xcore.source1)=0.05 v(xcore.source2)=0.05 v(xcore.source3)=0.05 v(xcore.source4)=0.05
.nodeset v(vbp)={vdd-0.57} v(vbpc)={vdd-0.8} v(vbnc)=0.81

* OUTPUTS
* Newton from an all-zero start diverges in the self-biased cascodes and then
* trips the rppd body check, so every operating point starts near the answer
.nodeset v(xout.vpm)={vdd-0.38} v(xout.vpc)={vdd-0.46} v(xout.pa0)={vdd-0.1} v(xout.pa1)={vdd-0.1}
.nodeset v(xout.nq0)={vdd-0.1} v(xout.nq1)={vdd-0.1}
.nodeset v(xout.vgn)=0.41 v(xout.vcn)=0.38 v(xout.na0)=0.2 v(xout.ns0)=0.2 v(xout.ns1)=0.2
.options reltol=1e-4
vsupply vdd 0 {vdd}
vgate gate 0 0.15
rgate gate vg 100
* enabled, so the track switch is closed
xout vdd 0 vg vdd isnk0 isnk1 isrc0 isrc1 enkib_outputs

* OUTPUT DRAINS
vsnk0 dsnk0 0 {vdd/2}
rsnk0 dsnk0 isnk0 100
vsnk1 dsnk1 0 {vdd/2}
rsnk1 dsnk1 isnk1 100
vsrc0 dsrc0 0 {vdd/2}
rsrc0 isrc0 dsrc0 100
vsrc1 dsrc1 0 {vdd/2}
rsrc1 isrc1 dsrc1 100

.save v(outp) v(outn) i(vma) i(vsupply) i(vsnk0) i(vsnk1) i(vsrc0) i(vsrc1) v(vg) v(xout.vgf) v(vdd) v(isnk0) v(isnk1) v(isrc0) v(isrc1)

.control
* DECISION POINT
dc vcore 0 0.25 0.5m
let decision = v(outp) - v(outn)
meas dc vg_cross when decision=0 cross=1
meas dc ia_cross find i(vma) when decision=0 cross=1
set vg_cross = "$&vg_cross"
let value = ia_cross*1e6
set ia_cross_ua = "$&value"
alter vgate dc = $vg_cross

* MID-RAIL DRAINS
* The core sits at the same VG, so MA's current at its own drain voltage is the I_A of this operating point
alter vcore dc = $vg_cross
op
let value = i(vma)*1e6
set ia_ua = "$&value"
let value = v(vdd)
set supply = "$&value"
let value = v(vdd)/2
set mid = "$&value"
let value = v(vdd) - 0.4
set near_vdd = "$&value"
let value = -i(vsnk0)*1e6
set isnk0_ua = "$&value"
let value = -i(vsnk1)*1e6
set isnk1_ua = "$&value"
let value = i(vsrc0)*1e6
set isrc0_ua = "$&value"
let value = i(vsrc1)*1e6
set isrc1_ua = "$&value"
let value = -i(vsupply)*1e6 - $isrc0_ua - $isrc1_ua
set reference_ua = "$&value"
let value = (v(vg) - v(xout.vgf))*1e6
set filter_drop_uv = "$&value"

* DELIVERED CURRENT OVER ITS DESIGN MULTIPLE OF I_A
let value = $isnk0_ua/(2*$ia_ua)
set ratio_isnk0 = "$&value"
let value = $isnk1_ua/(2*$ia_ua)
set ratio_isnk1 = "$&value"
let value = $isrc0_ua/(2*$ia_ua)
set ratio_isrc0 = "$&value"
let value = $isrc1_ua/(2*$ia_ua)
set ratio_isrc1 = "$&value"
let errors = vector(4)
let errors[0] = abs($ratio_isnk0 - 1)
let errors[1] = abs($ratio_isnk1 - 1)
let errors[2] = abs($ratio_isrc0 - 1)
let errors[3] = abs($ratio_isrc1 - 1)
let value = 100*vecmax(errors)
set ratio_error_pct = "$&value"

* EACH DRAIN 0.4 V FROM ITS RAIL
alter vsnk0 dc = 0.4
op
let value = 100*abs(-i(vsnk0)*1e6 - $isnk0_ua)/$isnk0_ua
set shift_snk0_pct = "$&value"
alter vsnk0 dc = $mid
alter vsnk1 dc = 0.4
op
let value = 100*abs(-i(vsnk1)*1e6 - $isnk1_ua)/$isnk1_ua
set shift_snk1_pct = "$&value"
alter vsnk1 dc = $mid
alter vsrc0 dc = $near_vdd
op
let value = 100*abs(i(vsrc0)*1e6 - $isrc0_ua)/$isrc0_ua
set shift_src0_pct = "$&value"
alter vsrc0 dc = $mid
alter vsrc1 dc = $near_vdd
op
let value = 100*abs(i(vsrc1)*1e6 - $isrc1_ua)/$isrc1_ua
set shift_src1_pct = "$&value"
alter vsrc1 dc = $mid
let shifts = vector(4)
let shifts[0] = $shift_snk0_pct
let shifts[1] = $shift_snk1_pct
let shifts[2] = $shift_src0_pct
let shifts[3] = $shift_src1_pct
let value = vecmax(shifts)
set compliance_pct = "$&value"

* HEADROOM AT A 1 PERCENT DROP
dc vsnk0 $mid 0 -2m
let ratio = -i(vsnk0)*1e6/$isnk0_ua
meas dc knee_snk0 find v(isnk0) when ratio=0.99 cross=1
let value = knee_snk0*1e3
set headroom_snk0_mv = "$&value"
dc vsrc0 $mid $supply 2m
let ratio = i(vsrc0)*1e6/$isrc0_ua
meas dc knee_src0 find v(isrc0) when ratio=0.99 cross=1
let value = ($supply - knee_src0)*1e3
set headroom_src0_mv = "$&value"

echo "vg_cross = $vg_cross"
echo "ia_cross_ua = $ia_cross_ua"
echo "ia_ua = $ia_ua"
echo "isnk0_ua = $isnk0_ua"
echo "isnk1_ua = $isnk1_ua"
echo "isrc0_ua = $isrc0_ua"
echo "isrc1_ua = $isrc1_ua"
echo "shift_snk0_pct = $shift_snk0_pct"
echo "shift_snk1_pct = $shift_snk1_pct"
echo "shift_src0_pct = $shift_src0_pct"
echo "shift_src1_pct = $shift_src1_pct"
echo "compliance_pct = $compliance_pct"
echo "headroom_snk0_mv = $headroom_snk0_mv"
echo "headroom_src0_mv = $headroom_src0_mv"
echo "reference_ua = $reference_ua"
echo "filter_drop_uv = $filter_drop_uv"
echo "ratio_isnk0 = $ratio_isnk0"
echo "ratio_isnk1 = $ratio_isnk1"
echo "ratio_isrc0 = $ratio_isrc0"
echo "ratio_isrc1 = $ratio_isrc1"
echo "ratio_error_pct = $ratio_error_pct"

* CURRENT AGAINST DRAIN VOLTAGE
* Each drain is swept over the whole supply with the others at mid-rail, one raw file an output.
* This comes after the figures are printed, so nothing above depends on it.
dc vsnk0 0 $supply 10m
write drain_isnk0.raw v(isnk0) i(vsnk0)
dc vsnk1 0 $supply 10m
write drain_isnk1.raw v(isnk1) i(vsnk1)
dc vsrc0 0 $supply 10m
write drain_isrc0.raw v(isrc0) i(vsrc0)
dc vsrc1 0 $supply 10m
write drain_isrc1.raw v(isrc1) i(vsrc1)
.endc
.end
