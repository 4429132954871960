TIA chopper switches, decision point of the two phases and the charge left at the strobe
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

* COMMON GATE, THROUGH THE DAC AND FILTER RESISTANCE
Vg vgs 0 dc 0.17 pwl(0 0.17 3u 0.17)
Rg vgs vg 10k
XCWVG vg 0 cparasitic c=40f

* CORE
Xcore vg da db sb 0 vddt vddt 0 0 0 0 enkib_pair

* COMPARATOR AND BIAS
* chop low for the first sweeps, high for the second
Vchop chops 0 dc 0 pwl(0 0 3u 0)
Rchop chops chop 1k
Xtia vddt 0 da db vbp vbpc vbnc chop outp outn enkib_tia
Xbias vddb 0 vg vbp vbpc vbnc enkib_bias

* LATCH, CLOCKED AS IN THE LOOP
Vclock clks 0 pulse({vdd} 0 500n 2n 2n 498n 1u)
Rclock clks clk 1k
Vlatch vddl 0 {vdd}
Xlatch vddl 0 outp outn clk cmp enkib_latch
XCWP outp 0 cparasitic c=5f
XCWN outn 0 cparasitic c=5f
Ccmp cmp 0 10f

.options method=gear reltol=1e-4 gmin=1e-14
.control
save v(vddt) v(outp) v(outn) v(vg)
let lsbv = 0.3906e-3

* CROSSING WITH CHOP LOW
dc Vg 0.005 0.30 0.0005
let diff = v(outp) - v(outn)
meas dc coarse when diff=0 cross=1
let lo = coarse - 0.002
let hi = coarse + 0.002
let vhigh = v(vddt)[0]
set high = "$&vhigh"
set low = "$&lo"
set top = "$&hi"
dc Vg $low $top 0.00001
let diff = v(outp) - v(outn)
meas dc crosslow when diff=0 cross=1
set low_crossing = "$&crosslow"

* CROSSING WITH CHOP HIGH
* The outputs invert, so the output for one LSB is read here as a magnitude.
alter Vchop dc = $high
dc Vg $low $top 0.00001
let diff = v(outp) - v(outn)
meas dc crosshigh when diff=0 cross=1
let above = crosshigh + lsbv
let below = crosshigh - lsbv
meas dc levelabove find diff at=$&above
meas dc levelbelow find diff at=$&below
set high_crossing = "$&crosshigh"
let lsb_out = abs(levelabove - levelbelow)/2
set lsb_output = "$&lsb_out"

* CHOP ALONE, VG AT EACH PHASE'S CROSSING, STROBED AT 2.5 US IN EITHER PHASE
alter Vg dc = $high_crossing
alter @Vg[pwl] = [ 0 $high_crossing 3u $high_crossing ]
alter @Vchop[pwl] = [ 0 $high 1u $high 1.002u 0 2u 0 2.002u $high 3u $high ]
tran 1n 3u
let out = v(outp) - v(outn)
meas tran strobedhigh find out at=2.5u
set left_high = "$&strobedhigh"
alter Vchop dc = 0
alter Vg dc = $low_crossing
alter @Vg[pwl] = [ 0 $low_crossing 3u $low_crossing ]
alter @Vchop[pwl] = [ 0 0 1u 0 1.002u $high 2u $high 2.002u 0 3u 0 ]
tran 1n 3u
let out = v(outp) - v(outn)
meas tran strobedlow find out at=2.5u
set left_low = "$&strobedlow"

* FIGURES
set curplot = new
let vg_cross_mv = $low_crossing*1000
let chop_shift_lsb = ($high_crossing - $low_crossing)/0.3906e-3
let chop_error_lsb = abs(chop_shift_lsb)
let lsb_mv = $lsb_output*1000
let chop_residue_lsb = max(abs($left_high), abs($left_low))/$lsb_output
print vg_cross_mv chop_shift_lsb chop_error_lsb lsb_mv chop_residue_lsb
.endc
.end
