DAC and filter step response at VG, at the corner's own crossing code, with comparator, latch and outputs as load
.include $ROOT/design/enkib_dac.spice
.include $ROOT/design/enkib_filter.spice
.include $ROOT/design/enkib_core.spice
.include $ROOT/design/enkib_core_wells.spice
.include $ROOT/design/enkib_rotate.spice
.include $ROOT/design/enkib_pair.spice
.include $ROOT/design/enkib_tia.spice
.include $ROOT/design/enkib_tia_sources.spice
.include $ROOT/design/enkib_tia_loads.spice
.include $ROOT/design/enkib_bias.spice
.include $ROOT/design/enkib_latch.spice
.include $ROOT/design/enkib_outputs.spice

.include $ROOT/benches/window.spice
.param rwin=1 rbit=1k edge=0.3n

* SUPPLY AND WINDOW
Vdd vdd 0 {vdd}
Vhi whi 0 {vwin_hi}
Rhi whi vwin_hi {rwin}
Vlo wlo 0 {vwin_lo}
Rlo wlo vwin_lo {rwin}

* CODE
* Vcode holds the code. The DC sweep runs it over the window to find this corner's crossing; the transient then
* holds it at the even code just below, so the one-LSB step at 2 us moves d0 alone. At 4.5 us every bit goes to
* 255, and at 12 us to 256, the worst carry. The outputs' gate filter takes part of the large step to 255 with its
* own 1.5 us, so the carry waits five of those. The three gates are ramps with real edges, so every bit moves
* with the edge of a PWL source even though the code arithmetic is in B sources.
Vcode code 0 0
Vstep step 0 pwl(0 0 2u 0 {2u+edge} 1)
Vcarry carry 0 pwl(0 0 4.5u 0 {4.5u+edge} 1)
Vlast last 0 pwl(0 0 12u 0 {12u+edge} 1)
.func bit(k) {floor((v(code)+0.5)/pow(2,k)) - 2*floor((v(code)+0.5)/pow(2,k+1))}
Bd0 s0 0 V = vdd*((bit(0) + v(step))*(1 - v(carry)) + v(carry) - v(last))
Bd1 s1 0 V = vdd*(bit(1)*(1 - v(carry)) + v(carry) - v(last))
Bd2 s2 0 V = vdd*(bit(2)*(1 - v(carry)) + v(carry) - v(last))
Bd3 s3 0 V = vdd*(bit(3)*(1 - v(carry)) + v(carry) - v(last))
Bd4 s4 0 V = vdd*(bit(4)*(1 - v(carry)) + v(carry) - v(last))
Bd5 s5 0 V = vdd*(bit(5)*(1 - v(carry)) + v(carry) - v(last))
Bd6 s6 0 V = vdd*(bit(6)*(1 - v(carry)) + v(carry) - v(last))
Bd7 s7 0 V = vdd*(bit(7)*(1 - v(carry)) + v(carry) - v(last))
Bd8 s8 0 V = vdd*(bit(8)*(1 - v(carry)) + v(last))
Rd0 s0 d0 {rbit}
Rd1 s1 d1 {rbit}
Rd2 s2 d2 {rbit}
Rd3 s3 d3 {rbit}
Rd4 s4 d4 {rbit}
Rd5 s5 d5 {rbit}
Rd6 s6 d6 {rbit}
Rd7 s7 d7 {rbit}
Rd8 s8 d8 {rbit}

* DAC, FILTER AND VG LOAD
Xdac vdd 0 vwin_hi vwin_lo d0 d1 d2 d3 d4 d5 d6 d7 d8 dac enkib_dac
Xfilter dac vg 0 enkib_filter
Xcore vg da db sb 0 vdd vdd 0 0 0 0 enkib_pair
Xtia vdd 0 da db vbp vbpc vbnc 0 outp outn enkib_tia
Xbias vdd 0 vg vbp vbpc vbnc enkib_bias
XCWVG vg 0 cparasitic c=40f

* OUTPUTS, ENABLED, INTO DIODE LOADS
* Their gate filter draws part of every step from VG with its own time constant of about 1.5 us.
Xout vdd 0 vg vdd isnk0 isnk1 isrc0 isrc1 enkib_outputs
XLOADSNK0 isnk0 isnk0 vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=12.5u pd=11.1u
XLOADSNK1 isnk1 isnk1 vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=12.5u pd=11.1u
XLOADSRC0 isrc0 isrc0 0 0 sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
XLOADSRC1 isrc1 isrc1 0 0 sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u

* LATCH
* The clock is high at DC, so the latch is in reset during the sweep. With the code held it falls at 0.5 us and
* rises at 1 us, which gives the reset's own kick on VG. It then stays high through the one-LSB step, because the
* kick of a reset at the step's edge is larger than the step and would be read as its time constant. From 4.5 us
* it is clocked as in the loop, rising with each code change and falling 500 ns later.
Vclock clks 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0 1u 0 1.002u {vdd} 4.5u {vdd} 4.502u 0 5u 0 5.002u {vdd} 5.5u {vdd}
+ r=4.5u)
Rclock clks clk 1k
Xlatch vdd 0 outp outn clk cmp enkib_latch
XCWP outp 0 cparasitic c=5f
XCWN outn 0 cparasitic c=5f
XCWCMP cmp 0 cparasitic c=10f

* The wells' junction diodes stall the first operating point at slow, so the comparator starts near its answer
.nodeset v(da)={vdd-0.4} v(db)={vdd-0.4} v(outp)=0.38 v(outn)=0.38 v(sb)=0.05
.nodeset v(xcore.source0)=0 v(xcore.source1)=0.05 v(xcore.source2)=0.05 v(xcore.source3)=0.05 v(xcore.source4)=0.05
.nodeset v(vbp)={vdd-0.57} v(vbpc)={vdd-0.8} v(vbnc)=0.81
.options method=gear reltol=1e-5 vntol=1n abstol=1e-14
.save v(vg) v(outp) v(outn)

.control

* CROSSING CODE OF THIS CORNER
dc Vcode 0 511 1
let diff = v(outp) - v(outn)
* the last rise, because near the window's low end both currents are off and the outputs can cross on nothing
meas dc crossing when diff=0 rise=last
let code_even = 2*floor(crossing/2)
set stepcode = "$&code_even"
alter Vcode dc = $&code_even
tran 1n 15.5u 0 2n
let step_code = $stepcode

* ONE LSB, D0 ONLY, LATCH IN RESET
* The final value is taken 2.4 us after the step, past the slow part that the outputs' gate filter draws from VG.
* The time constant is the last time before the strobe that VG lies outside 1/e of the step from its final value,
* which for a clean first-order step is its time constant and does not come early if the step rings.
meas tran v_low avg v(vg) from=1.9u to=2u
meas tran v_high avg v(vg) from=4.4u to=4.5u
meas tran v_strobe find v(vg) at=2.5u
let step = v_high - v_low
let error = abs(v(vg) - v_high)/step
meas tran t_band when error=0.36788 cross=last from=2u to=2.5u
let tau_ns = (t_band - 2.00015u)*1e9
let lsb_mv = step*1e3
let settle_lsb = abs(v_strobe - v_high)/step

* LATCH RESET WITH THE CODE HELD
* VG is settled at its DC value until the clock falls at 0.5 us. The kick is read against that value after the
* rising edge at 1 us, and what is left of it at the strobe 500 ns later.
meas tran v_rest avg v(vg) from=0.4u to=0.5u
meas tran v_reset_strobe find v(vg) at=1.5u
let deviation = abs(v(vg) - v_rest)
meas tran deviation_max max deviation from=1u to=1.5u
let vg_kick_lsb = deviation_max/step
let vg_kick_strobe_lsb = abs(v_reset_strobe - v_rest)/step

* WORST CARRY, 255 TO 256
* The carry glitch swings both ways, so the carry is judged by its settling time into
* 0.1 LSB of the final value instead of a time constant.
meas tran c_low avg v(vg) from=11.9u to=12u
meas tran c_high avg v(vg) from=15.4u to=15.5u
meas tran c_strobe find v(vg) at=12.5u
meas tran c_max max v(vg) from=12u to=12.5u
meas tran c_min min v(vg) from=12u to=12.5u
let c_step = c_high - c_low
let over = c_max - c_high
let under = c_low - c_min
let glitch_carry_lsb = (over*(over gt under) + under*(over le under))/c_step
let c_residual = abs(v(vg) - c_high)/c_step
meas tran c_settle when c_residual=0.1 cross=last from=12u to=12.5u
let settle_carry_ns = (c_settle - 12.00015u)*1e9
let lsb_carry_mv = c_step*1e3
let settle_carry_lsb = abs(c_strobe - c_high)/c_step

print step_code tau_ns lsb_mv settle_lsb
print vg_kick_lsb vg_kick_strobe_lsb
print settle_carry_ns lsb_carry_mv settle_carry_lsb glitch_carry_lsb
.endc
.end
