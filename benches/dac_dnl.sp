DAC linearity over every code at DC, DAC and filter loaded by the core
.include $ROOT/design/enkib_dac.spice
.include $ROOT/design/enkib_filter.spice
.include $ROOT/design/enkib_core.spice
.include $ROOT/design/enkib_core_wells.spice
.include $ROOT/design/enkib_rotate.spice
.include $ROOT/design/enkib_pair.spice

.include $ROOT/benches/window.spice
.param rwin=1 rbit=1k

* SUPPLY AND WINDOW
Vdd vdd 0 {vdd}
Vhi whi 0 {vwin_hi}
Rhi whi vwin_hi {rwin}
Vlo wlo 0 {vwin_lo}
Rlo wlo vwin_lo {rwin}

* CODE
* Vcode is swept over every code and each source takes its own bit of it. The half
* count added keeps floor() away from the integer edges.
Vcode code 0 0
Bd0 s0 0 V = vdd*(floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))
Bd1 s1 0 V = vdd*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
Bd2 s2 0 V = vdd*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
Bd3 s3 0 V = vdd*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
Bd4 s4 0 V = vdd*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
Bd5 s5 0 V = vdd*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
Bd6 s6 0 V = vdd*(floor((v(code)+0.5)/64) - 2*floor((v(code)+0.5)/128))
Bd7 s7 0 V = vdd*(floor((v(code)+0.5)/128) - 2*floor((v(code)+0.5)/256))
Bd8 s8 0 V = vdd*(floor((v(code)+0.5)/256) - 2*floor((v(code)+0.5)/512))
Rd0 s0 d0 {rbit}
Rd1 s1 d1 {rbit}
Rd2 s2 d2 {rbit}
Rd3 s3 d3 {rbit}
Rd4 s4 d4 {rbit}
Rd5 s5 d5 {rbit}
Rd6 s6 d6 {rbit}
Rd7 s7 d7 {rbit}
Rd8 s8 d8 {rbit}

* DAC, FILTER AND CORE
* DC only, so the core drains are held at 0.5 V here instead of by the comparator.
Xdac vdd 0 vwin_hi vwin_lo d0 d1 d2 d3 d4 d5 d6 d7 d8 dac enkib_dac
Xfilter dac vg 0 enkib_filter
Xcore vg da db sb 0 vdd vdd 0 0 0 0 enkib_pair
Vda da 0 0.5
Vdb db 0 0.5

.options method=gear reltol=1e-6 vntol=1e-10
.save v(vg)
.dc Vcode 0 511 1

.control
run
* VG against code for the DNL curve, computed by scripts/curves.py with the same endpoint line
write vg_code.raw v(vg)
let out = v(vg)
let lsb = (out[511] - out[0])/511
let dnl = (out[1,511] - out[0,510])/lsb - 1
let inl = (out - out[0])/lsb - vector(512)
let dnl_max_lsb = vecmax(abs(dnl))
let inl_max_lsb = vecmax(abs(inl))
let lsb_mv = lsb*1e3
let zero_mv = out[0]*1e3
let full_mv = out[511]*1e3
print dnl_max_lsb inl_max_lsb
print lsb_mv zero_mv full_mv
.endc
.end
