ENKIB latch, decisions, delay and kickback at common modes 0.3 and 0.7 V
.include $ROOT/design/enkib_latch.spice

vsupply vdd 0 {vdd}

* CLOCK, HIGH IN THE FIRST HALF, DECISIONS ON THE FALLING EDGE AT 0.5 US + K US
vclock clks 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
rclock clks clk 1k

* INPUTS
* common mode 0.3 V for cycles 0 to 9, 0.7 V from cycle 10; each input is set 100 ns
* after the previous decision and is steady through the next falling edge
vcm cm 0 pwl(0 0.3 9.6u 0.3 9.602u 0.7)
vhalfp srcp cm pwl(0 -5m 1.6u -5m 1.602u 5m 2.6u 5m 2.602u -5m 3.6u -5m 3.602u 1m
+ 4.6u 1m 4.602u -1m 5.6u -1m 5.602u 5m 6.6u 5m 6.602u -5m 7.6u -5m 7.602u 1m 8.6u 1m 8.602u -1m
+ 9.6u -1m 9.602u -5m 12.6u -5m 12.602u 5m 13.6u 5m 13.602u -5m 14.6u -5m 14.602u 1m 15.6u 1m
+ 15.602u -1m 16.6u -1m 16.602u 5m 17.6u 5m 17.602u -5m 18.6u -5m 18.602u 1m 19.6u 1m 19.602u -1m)
vhalfn cm srcn pwl(0 -5m 1.6u -5m 1.602u 5m 2.6u 5m 2.602u -5m 3.6u -5m 3.602u 1m
+ 4.6u 1m 4.602u -1m 5.6u -1m 5.602u 5m 6.6u 5m 6.602u -5m 7.6u -5m 7.602u 1m 8.6u 1m 8.602u -1m
+ 9.6u -1m 9.602u -5m 12.6u -5m 12.602u 5m 13.6u 5m 13.602u -5m 14.6u -5m 14.602u 1m 15.6u 1m
+ 15.602u -1m 16.6u -1m 16.602u 5m 17.6u 5m 17.602u -5m 18.6u -5m 18.602u 1m 19.6u 1m 19.602u -1m)

* TIA OUTPUT IMPEDANCE, AMMETERS AT THE LATCH PINS
rsrcp srcp nodep 2meg
csrcp nodep 0 40f
vkickp nodep inp 0
rsrcn srcn noden 2meg
csrcn noden 0 40f
vkickn noden inn 0

xlatch vdd 0 inp inn clk cmp enkib_latch

* CMP LOAD, WIRE AND ONE INVERTER
ccmp cmp 0 10f
xloadn cmpb cmp 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xloadp cmpb cmp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.options method=gear reltol=1e-4
.save v(clks) v(clk) v(cmp) v(inp) v(srcp) i(vkickp) i(vkickn) i(vsupply)

.control
tran 0.2n 21.2u 0 1n

* cycles 2 to 9 and 13 to 20 are counted, the others settle the common mode
let expected = vector(21)*0
let expected[2] = 1
let expected[4] = 1
let expected[6] = 1
let expected[8] = 1
let expected[13] = 1
let expected[15] = 1
let expected[17] = 1
let expected[19] = 1
let counted = vector(21)*0 + 1
let counted[0] = 0
let counted[1] = 0
let counted[10] = 0
let counted[11] = 0
let counted[12] = 0
let small = vector(21)*0
let small[4] = 1
let small[5] = 1
let small[8] = 1
let small[9] = 1
let small[15] = 1
let small[16] = 1
let small[19] = 1
let small[20] = 1

meas tran supply find v(clks) at=0.25u
let half = supply/2
let kick = abs(v(inp) - v(srcp))
let wrong = 0
let previous = 0
let delay_max = 0
let delay_max_2mv = 0
let delay_max_10mv = 0
let kick_max = 0
let kick_peak = 0
let charge_max = 0
let charge_diff_max = 0

let k = 0
while k lt 21
  let edge = 0.5e-6 + k*1e-6
  let sample = edge + 0.4e-6
  let before = edge - 5e-9
  let after = edge + 95e-9
  let settled = edge + 30e-9
  let fallnumber = k + 1
  meas tran decided find v(cmp) at=$&sample
  let decision = decided gt half
  if counted[k] gt 0
    if decision ne expected[k]
      let wrong = wrong + 1
    end
    * cmp moves only when the decision differs from the last one
    if decision ne previous
      meas tran delay trig v(clk) val=$&half fall=$&fallnumber targ v(cmp) val=$&half td=$&edge cross=1
      if delay gt delay_max
        let delay_max = delay
      end
      if small[k] gt 0
        if delay gt delay_max_2mv
          let delay_max_2mv = delay
        end
      else
        if delay gt delay_max_10mv
          let delay_max_10mv = delay
        end
      end
    end
  end
  let previous = decision
  meas tran kpeak max kick from=$&before to=$&after
  if kpeak gt kick_peak
    let kick_peak = kpeak
  end
  meas tran kleft find kick at=$&settled
  if kleft gt kick_max
    let kick_max = kleft
  end
  meas tran qp integ i(vkickp) from=$&before to=$&settled
  meas tran qn integ i(vkickn) from=$&before to=$&settled
  if abs(qp) gt charge_max
    let charge_max = abs(qp)
  end
  if abs(qp - qn) gt charge_diff_max
    let charge_diff_max = abs(qp - qn)
  end
  let k = k + 1
end

* RESET EDGES WITH STEADY INPUTS, AT 1.0 AND 12.0 US
meas tran kreset1 find kick at=1.03u
meas tran kreset2 find kick at=12.03u
meas tran qreset1 integ i(vkickp) from=0.995u to=1.03u
meas tran qreset2 integ i(vkickp) from=11.995u to=12.03u
let kick_reset = kreset1
if kreset2 gt kick_reset
  let kick_reset = kreset2
end
let charge_reset = abs(qreset1)
if abs(qreset2) gt charge_reset
  let charge_reset = abs(qreset2)
end

* SUPPLY CURRENT
meas tran iavg avg i(vsupply) from=1u to=21u
meas tran ihold avg i(vsupply) from=20.8u to=20.95u

let wrong_decisions = wrong
let delay_ns = delay_max*1e9
let delay_2mv_ns = delay_max_2mv*1e9
let delay_10mv_ns = delay_max_10mv*1e9
let kickback_mv = kick_max*1e3
let kickback_peak_mv = kick_peak*1e3
let kickback_reset_mv = kick_reset*1e3
let kickback_fc = charge_max*1e15
let kickback_diff_fc = charge_diff_max*1e15
let kickback_reset_fc = charge_reset*1e15
let idd_avg_ua = -iavg*1e6
let idd_hold_na = -ihold*1e9
print wrong_decisions delay_ns delay_10mv_ns delay_2mv_ns kickback_fc kickback_diff_fc kickback_mv kickback_peak_mv
print kickback_reset_fc kickback_reset_mv idd_avg_ua idd_hold_na
.endc
.end
