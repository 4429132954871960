TIA DC decision point and sign over the DAC window
.include $ROOT/design/enkib_core.spice
.include $ROOT/design/enkib_core_wells.spice
.include $ROOT/design/enkib_rotate.spice
.include $ROOT/design/enkib_pair.spice
.include $ROOT/design/enkib_tia.spice
.include $ROOT/design/enkib_tia_sources.spice
.include $ROOT/design/enkib_tia_loads.spice
.include $ROOT/design/enkib_bias.spice
.include $ROOT/design/enkib_latch.spice

* SUPPLIES
Vtia vddt 0 {vdd}
Vbias vddb 0 {vdd}

* COMMON GATE
Vg vgs 0 0.17
Rg vgs vg 10k

* CORE, WITH AMMETERS ON THE DRAINS
Xcore vg dacore dbcore sb 0 vddt vddt 0 0 0 0 enkib_pair
Vma da dacore 0
Vmb db dbcore 0

* COMPARATOR AND BIAS
* chop low for the first sweep, raised by alter for the second
Vchop chop 0 0
Xtia vddt 0 da db vbp vbpc vbnc chop outp outn enkib_tia
Xbias vddb 0 vg vbp vbpc vbnc enkib_bias

* LATCH, HELD IN RESET
Vclock clk 0 {vdd}
Vlatch vddl 0 {vdd}
Xlatch vddl 0 outp outn clk cmp enkib_latch
XCWP outp 0 cparasitic c=5f
XCWN outn 0 cparasitic c=5f
Ccmp cmp 0 10f

.options method=gear reltol=1e-4
.control
save v(vddt) v(outp) v(outn) v(xtia.stagep) v(xtia.stagen) v(sb) v(da) v(db) v(vbp) v(vbpc) v(vbnc) v(xtia.cm) i(Vma) i(Vmb) i(Vtia) i(Vbias)
dc Vg 0.0 0.25 0.0005
let diff = v(outp) - v(outn)
let ia = i(Vma)
let ib = i(Vmb)
let gm = deriv(ia)
let cm = (v(xtia.stagep) + v(xtia.stagen))/2
let latchcm = (v(outp) + v(outn))/2
meas dc vcross when diff=0 cross=1
set crossing = "$&vcross"
meas dc iacross find ia at=vcross
meas dc gmcross find gm at=vcross
meas dc sbcross find v(sb) at=vcross
meas dc ibcross find ib at=vcross
meas dc cmcross find cm at=vcross
meas dc dacross find v(da) at=vcross
meas dc dbcross find v(db) at=vcross
meas dc vbpcross find v(vbp) at=vcross
meas dc vbpccross find v(vbpc) at=vcross
meas dc vbnccross find v(vbnc) at=vcross
meas dc itia find i(Vtia) at=vcross
meas dc ibias find i(Vbias) at=vcross
meas dc difflo find diff at=0.005
meas dc diffhi find diff at=0.205
meas dc cmlo find cm at=0.005
meas dc cmhi find cm at=0.205
meas dc cmmax max cm from=0.005 to=0.205
meas dc cmmin min cm from=0.005 to=0.205
meas dc latchcmcross find latchcm at=vcross
meas dc latchcmmax max latchcm from=0.005 to=0.205
meas dc latchcmmin min latchcm from=0.005 to=0.205
let vg_cross_mv = vcross*1000
let ia_ua = iacross*1e6
let gmr = gmcross*sbcross/ibcross
let cm_v = cmcross
let da_v = dacross
let db_v = dbcross
let vbp_v = vbpcross
let vbpc_v = vbpccross
let vbnc_v = vbnccross
let idd_tia_ua = -itia*1e6
let idd_bias_ua = -ibias*1e6
let diff_lo_mv = difflo*1000
let diff_hi_mv = diffhi*1000
let cm_lo_v = cmlo
let cm_hi_v = cmhi
let cm_min_v = cmmin
let cm_max_v = cmmax
let latch_cm_v = latchcmcross
let latch_cm_min_v = latchcmmin
let latch_cm_max_v = latchcmmax
print vg_cross_mv ia_ua gmr cm_v da_v db_v vbp_v vbpc_v vbnc_v idd_tia_ua idd_bias_ua diff_lo_mv diff_hi_mv cm_lo_v cm_hi_v cm_min_v cm_max_v latch_cm_v latch_cm_min_v latch_cm_max_v
wrdata tia_dc.txt diff cm v(da) v(db) ia ib v(vbp) v(vbpc) v(vbnc)

* HEADROOM AT THE DECISION POINT
alter Vg dc = vcross
op
let src_margin_mv = (abs(@n.xtia.xsources.xmpa.nsg13_lv_pmos[vds]) - @n.xtia.xsources.xmpa.nsg13_lv_pmos[vdss])*1000
let cascode_margin_mv = (abs(@n.xtia.xmca.nsg13_lv_pmos[vds]) - @n.xtia.xmca.nsg13_lv_pmos[vdss])*1000
let core_margin_mv = (@n.xcore.xcore.xmu0.nsg13_lv_nmos[vds] - @n.xcore.xcore.xmu0.nsg13_lv_nmos[vdss])*1000
let load_margin_mv = (v(xtia.stagen) - @n.xtia.xloads.xmla1.nsg13_lv_nmos[vdss] - @n.xtia.xloads.xmla2.nsg13_lv_nmos[vds])*1000
let buffer_tail_margin_mv = (abs(@n.xtia.xmbt.nsg13_lv_pmos[vds]) - @n.xtia.xmbt.nsg13_lv_pmos[vdss])*1000
let source_switch_drop_mv = abs(@n.xtia.xmsaa.nsg13_lv_pmos[vds])*1000
let stage_switch_drop_mv = abs(@n.xtia.xmsan.nsg13_lv_nmos[vds])*1000
let leak_source = abs(@n.xtia.xmsab.nsg13_lv_pmos[ids]) + abs(@n.xtia.xmsba.nsg13_lv_pmos[ids])
let leak_stage = abs(@n.xtia.xmsap.nsg13_lv_nmos[ids]) + abs(@n.xtia.xmsbn.nsg13_lv_nmos[ids]) + abs(@n.xtia.xmtap.nsg13_lv_pmos[ids]) + abs(@n.xtia.xmtbn.nsg13_lv_pmos[ids])
let switch_leak_na = max(leak_source, leak_stage)*1e9
print src_margin_mv cascode_margin_mv core_margin_mv load_margin_mv buffer_tail_margin_mv source_switch_drop_mv stage_switch_drop_mv switch_leak_na

* SECOND CHOP PHASE
* Sources and stage nodes crossed. Without mismatch the shift is the switches' own error.
alter Vg dc = 0.17
let high = v(vddt)
alter Vchop dc = $&high
dc Vg 0.0 0.25 0.0005
let diff = v(outp) - v(outn)
meas dc vcrosschop when diff=0 cross=1
let vg_cross_chop_mv = vcrosschop*1000
let vg_cross_plain_mv = $crossing*1000
let chop_shift_lsb = (vcrosschop - $crossing)/0.3906e-3
let vg_cross_mean_mv = (vcrosschop + $crossing)/2*1000
print vg_cross_plain_mv vg_cross_chop_mv vg_cross_mean_mv chop_shift_lsb
.endc
.end
