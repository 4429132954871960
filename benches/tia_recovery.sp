TIA recovery from a full opposite decision, read at the strobe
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
Vg vgs 0 dc 0.17 pwl(0 0.17 1u 0.17)
Rg vgs vg 10k
XCWVG vg 0 cparasitic c=40f

* CORE, WITH AMMETERS ON THE DRAINS
Xcore vg dacore dbcore sb 0 vddt vddt 0 0 0 0 enkib_pair
Vma da dacore 0
Vmb db dbcore 0
* differential test current for the output time constant, zero but in the ac run
Itest da db dc 0 ac 1

* COMPARATOR AND BIAS
Xtia vddt 0 da db vbp vbpc vbnc chop outp outn enkib_tia
Xbias vddb 0 vg vbp vbpc vbnc enkib_bias

* LATCH, CLOCKED AS IN THE LOOP
* The clock is high from each code change and falls 500 ns later, at 0.5, 1.5 and 2.5 us; its
* value for the sweeps is high, so the latch is held in reset there.
Vclock clks 0 pulse({vdd} 0 500n 2n 2n 498n 1u)
Rclock clks clk 1k

* CHOP, TOGGLED WITH EVERY RISING CLOCK EDGE
* High for the sweeps, the ac run and the strobed cycle of every step but the last, which is
* strobed low. The outputs are read as (outp - outn)(1 - 2 chop) and the decision as cmp ^ chop.
Vchop chops 0 dc {vdd} pwl(0 {vdd} 1u {vdd} 1.002u 0 2u 0 2.002u {vdd} 3u {vdd})
Rchop chops chop 1k
Vlatch vddl 0 {vdd}
Xlatch vddl 0 outp outn clk cmp enkib_latch
XCWP outp 0 cparasitic c=5f
XCWN outn 0 cparasitic c=5f
Ccmp cmp 0 10f
XLOADN cmpb cmp 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XLOADP cmpb cmp vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Without the smaller gmin the run stops with "timestep too small" on vg at ff, 105 C, 1.08 V with res wcs.
.options method=gear reltol=1e-4 gmin=1e-14
.control
save v(vddt) v(chop) v(outp) v(outn) v(vg) v(vbp) v(vbpc) v(vbnc) v(xtia.cm) v(cmp)

* DECISION POINT OF THIS CORNER
* The settled outputs one and half an LSB either side come from the fine sweep, which follows one
* solution from below; a fresh operating point there can land on a starved state instead.
dc Vg 0.005 0.30 0.0005
let diff = v(outp) - v(outn)
meas dc vcoarse when diff=0 cross=1
let lo = vcoarse - 0.002
let hi = vcoarse + 0.002
dc Vg $&lo $&hi 0.00001
let polarity = 1 - 2*(v(chop)[0] gt 0.6)
let diff = (v(outp) - v(outn))*polarity
let vhigh = v(vddt)[0]
set high = "$&vhigh"
meas dc vcross when diff=0 cross=1
let lsbv = 0.3906e-3
let at0 = vcross + lsbv
let at1 = vcross - lsbv
let at2 = vcross + lsbv/2
let at3 = vcross - lsbv/2
meas dc level0 find diff at=$&at0
meas dc level1 find diff at=$&at1
meas dc level2 find diff at=$&at2
meas dc level3 find diff at=$&at3
set value = "$&vcross"
set value0 = "$&level0"
set value1 = "$&level1"
set value2 = "$&level2"
set value3 = "$&level3"

* RESULTS ARE KEPT IN A PLOT OF THEIR OWN
set curplot = new
set keep = $curplot
let vx = $value
let lsbv = 0.3906e-3
let starts = vector(12)
let targets = vector(12)
let settled = vector(12)
let strobed = vector(12)
let vgleft = vector(12)
let decision = vector(12)
let phase = vector(12)*0 + 1
let shift = vector(4)
let shift[0] = lsbv
let shift[1] = -lsbv
let shift[2] = lsbv/2
let shift[3] = -lsbv/2
let level = vector(4)
let level[0] = $value0
let level[1] = $value1
let level[2] = $value2
let level[3] = $value3

* STEPS FROM 16 LSB ON THE OTHER SIDE, FROM THE FAR END OF THE WINDOW AND ACROSS ONE TRACKING STEP
let k = 0
while k < 8
  let n = k - 4*floor(k/4)
  let sign = 1 - 2*(n - 2*floor(n/2))
  let targets[k] = vx + shift[n]
  let settled[k] = level[n]
  let starts[k] = vx - sign*16*lsbv
  let k = k + 1
end
let starts[4] = 0.005
let starts[5] = 0.205
let starts[6] = 0.005
let starts[7] = 0.205
let targets[8] = vx + lsbv/2
let settled[8] = level[2]
let starts[8] = vx - lsbv/2
let targets[9] = vx - lsbv/2
let settled[9] = level[3]
let starts[9] = vx + lsbv/2

* CHOP ALONE, VG HELD AT THE CROSSING, STROBED IN EITHER PHASE
* The low phase is compared with the high phase's sweep, which tia_dc finds the same to 1e-3 LSB.
let starts[10] = vx
let targets[10] = vx
let settled[10] = 0
let settled[11] = 0
let starts[11] = vx
let targets[11] = vx
let phase[11] = 0

let k = 0
while k < 12
  let a = starts[k]
  let b = targets[k]
  alter @Vg[pwl] = [ 0 $&a 2u $&a 2.002u $&b 3u $&b ]
  if phase[k] > 0
    alter @Vchop[pwl] = [ 0 $high 1u $high 1.002u 0 2u 0 2.002u $high 3u $high ]
  else
    alter @Vchop[pwl] = [ 0 0 1u 0 1.002u $high 2u $high 2.002u 0 3u 0 ]
  end
  tran 1n 3u
  let d = (v(outp) - v(outn))*(1 - 2*(v(chop) gt 0.6))
  meas tran ds find d at=2.5u
  meas tran vgs find v(vg) at=2.5u
  meas tran decided find v(cmp) at=2.9u
  meas tran chopped find v(chop) at=2.9u
  set value = "$&ds"
  set gate = "$&vgs"
  set bit = "$&decided"
  set swapped = "$&chopped"
  setplot $keep
  let strobed[k] = $value
  let vgleft[k] = ($gate - b)/lsbv
  let decision[k] = abs(($bit gt 0.6) - ($swapped gt 0.6))
  let k = k + 1
end

* FIGURES
let lsb_mv = (level[0] - level[1])/2*1000
let residue = abs(strobed - settled)/(lsb_mv/1000)
let vg_cross_mv = vx*1000
let residue_lsb = max(residue[0], residue[1])
let residue_window_lsb = max(residue[4], residue[5])
let residue_track_lsb = max(residue[8], residue[9])
let chop_residue_lsb = max(residue[10], residue[11])
let half_lsb_mv = min(strobed[2], -strobed[3])*1000
let half_lsb_window_mv = min(strobed[6], -strobed[7])*1000
let vg_left_lsb = max(abs(vgleft[0]), abs(vgleft[1]))
let vg_left_window_lsb = max(abs(vgleft[4]), abs(vgleft[5]))
let expected = targets gt vx
let wrong = abs(decision - expected)
* the two cases at the crossing have no right answer
let wrong_decisions = mean(wrong)*length(wrong) - wrong[10] - wrong[11]
* OUTPUT TIME CONSTANT AT THE DECISION POINT
* The clock is high, so the latch is in reset as it is from each code change until the strobe.
alter Vg dc = $&vx
ac dec 50 1k 1g
let zdb = db(v(outp) - v(outn))
meas ac zlow find zdb at=1k
let corner_db = zlow - 3.0103
meas ac fcorner when zdb=$&corner_db fall=1
set corner = "$&fcorner"
set low = "$&zlow"
setplot $keep
let tau_output_ns = 1e9/(2*pi*$corner)
let transresistance_mohm = 10^($low/20)/1e6

print tau_output_ns transresistance_mohm
print vg_cross_mv lsb_mv residue_lsb half_lsb_mv residue_window_lsb residue_track_lsb chop_residue_lsb half_lsb_window_mv vg_left_lsb vg_left_window_lsb wrong_decisions
print starts targets strobed settled vgleft phase decision
.endc
.end
