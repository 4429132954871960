# ENKIB datasheet

ENKIB is a self-calibrating constant-gm bias generator for IHP SG13G2. It delivers four cascoded currents of about
10 uA, two sinking and two sourcing, whose gm·R holds within ±5% of its typical 27 C value over 1.08 to 1.32 V,
0 to 105 C and the process corners. It serves the analog macros of a processor: clocking, thermal sensors and I/O
references.

## Operation

The core is a beta-multiplier pair without its PMOS mirror loop. A unit NMOS (MA) and four copies of it (MB) with an
rppd resistor R in their common source share one gate voltage VG. Where both carry the same current, gm·R of MA is set
by the width ratio K = 4 and the inversion level alone. Each unit device (W 100 um, L 2 um) sits in an isolated p-well
of its own with MB's body on its source, so the slope factor drops out and gm·R tends to 1.0 in square law and ln 4 in
weak inversion. The crossing lies near an inversion coefficient of 0.11 at typical. A loop finds that point:

- A folded-cascode transresistance stage, whose bottom devices are the core pair, turns the difference of the two
  currents into a voltage, and a clocked latch decides its sign on the falling edge of `clk`.
- A 9-bit SAR controller moves an R-2R DAC between `vwin_lo` and `vwin_hi`. The DAC drives VG through an RC filter
  whose time constant stays under 100 ns, so each decision sees the present code only.
- After reset the controller runs a binary search of twelve cycles (the trials of bits 8, 7 and 6 take two cycles
  each) and then tracks in one-LSB steps. `enable` rises once tracking has reversed in both chop phases, and `lock`
  rises at a reversal at least 17 decisions later, when the outputs have settled.
- The comparator is chopped and the five unit devices are rotated. The controller swaps the comparator's source and
  stage pairs on every other decision and undoes the swap in its decision, and it gives MA's place to each unit device
  in turn, so the pattern repeats every ten cycles. Each chop phase has a tracked code of its own, and the outputs'
  filter takes their mean, in which the comparator's offset cancels, while the rotation averages the core's own
  mismatch.
- Four cascoded mirrors take VG through their own filter of about 1.5 us, which smooths the tracking dither. They stay
  off, each pulled to its consumer's rail, until `enable` rises, then rise once to the locked current. A search that
  finds no crossing sees no reversal, so the outputs stay off until tracking reaches one.

The window (5 to 205 mV, 0.391 mV a code) holds VG at every code, so the core's state is defined from the first
code and no start-up circuit is needed. Every bias current inside the IP is derived from VG.

The core pair with its resistor and the comparator's matched PMOS sources and NMOS loads are drawn in common centroid.
The other blocks are schematics with junction areas and estimated wire loads. The controller is SystemVerilog, run
through Verilator in the whole-circuit benches and as the kit's standard cells in the supply bench.

## Pins

| Pin | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.08 to 1.32 V, 0 to 105 C |
| `vwin_hi`, `vwin_lo` | analog in | DAC window, 0.205 and 0.005 V. The ladder draws a current that changes with the code, from none at code 0 to its most at the codes of alternating bits (170 and 341), so each reference must hold 10 ohm or less at that current (see the DNL curves) |
| `clk` | digital in | 1 MHz. The code changes on the rising edge, and the latch decides on the falling edge |
| `rst_n` | digital in | asserted asynchronously, released through a synchroniser in the controller, which starts the search. The window must be valid before `rst_n` rises. The code holds 511 during reset, and the outputs are off from reset until the first reversal of tracking. Ready counts from the start of a 10 us supply ramp, with `rst_n` released 2.25 us after the ramp ends and 1 ohm in each window reference. A later release delays ready by as much |
| `lock` | digital out | tracking has settled (without mismatch, every output within 1.5% of its final value). Rises at a reversal of tracking at least 17 decisions after `enable`, and again after leaving an end code, at a reversal at least 17 decisions after the first reversal there. Falls after four outward decisions in a row at code 0 or 511, which leaves the outputs on |
| `code[8:0]` | digital out | DAC code, a readout of process and temperature |
| `isnk0`, `isnk1` | analog out | sinking, about 10 uA each at typical, for a consumer's PMOS diode. Pulled to `vdd` until `enable` rises |
| `isrc0`, `isrc1` | analog out | sourcing, about 10 uA each at typical, for a consumer's NMOS diode. Pulled to `vss` until `enable` rises |

`cmp` is the latch's decision, an internal net between the comparator and the controller. Its timing is the
controller's and is given with the other digital pins below, from the stock OpenROAD flow at its slow and fast
corners.

<!-- BEGIN GENERATED timing -->
*Generated by `scripts/datasheet.py` from the sign-off run of 2026-12-25 at commit ee869e1, kit IHP SG13G2, changelog entry Unreleased of 2024-10-14. Verdicts: enkib OPEN, enkib_analog not run yet, enkib_core PASS.*

| Pin | Figure | ns |
|---|---|---|
| `cmp` | setup before the rising edge of `clk` | 2.65 |
| `cmp` | hold after the rising edge of `clk` | 0.0145 |
| `rst_n` | setup of the release before the rising edge of `clk` | 0.725 |
| `rst_n` | hold of the release after the rising edge of `clk` | −0.0964 |
| `code[8:0]` | rising edge of `clk` to output, most | 2.09 |
| `code[8:0]` | rising edge of `clk` to output, least | 0.476 |
| `lock` | rising edge of `clk` to output, most | 0.885 |
| `lock` | rising edge of `clk` to output, least | 0.332 |

| Controller | ns |
|---|---|
| setup slack, slow and fast with 5% derate | 47.8 |
| hold slack, slow and fast with 5% derate | 0.0739 |
<!-- END GENERATED timing -->

## Specification rows

Each row of the specification is given with its limit, its typical value, the range over every corner and supply
(and window shift or temperature where the row sweeps them), 3 sigma where the run holds mismatch samples of the same
figure, and the worst value with its margin to the limit. The source column says what was simulated. In this design
"extracted drawn cells, other blocks schematic" means that the core and the comparator's matched pairs were
simulated from their extracted layout (capacitance only) and every other block from its schematic. Rows whose bench
was not in the run are marked so, never given a value. A stretch row is printed and gates nothing.

<!-- BEGIN GENERATED rows -->
*Generated by `scripts/datasheet.py` from the sign-off run of 2026-12-25 at commit ee869e1, kit IHP SG13G2, changelog entry Unreleased of 2024-10-14. Verdicts: enkib OPEN, enkib_analog not run yet, enkib_core PASS.*

| Row | Limit | Typical | Corners | 3 sigma | Worst | Margin | Source | Status |
|---|---|---|---|---|---|---|---|---|
| gm·R against its typical 27 C value, at the comparator decision point (`gmr_spread`) | ±5% | 0.00% | −1.82 to 0.762% | 0.241% at slow, 0 C, 1.08 V; 0.223% at slow, 105 C, 1.08 V | −1.82% at slow, 105 C, 1.08 V | 3.18% | extracted drawn cells, other blocks schematic | met |
| gm·R against its typical 27 C value, stretch bound (`gmr_spread_stretch`) | ±3% | 0.00% | −1.82 to 0.762% | 0.241% at slow, 0 C, 1.08 V; 0.223% at slow, 105 C, 1.08 V | −1.82% at slow, 105 C, 1.08 V | 1.18% | extracted drawn cells, other blocks schematic | met |
| share of 40 untrimmed mismatch samples within 8% of the typical 27 C gm·R (`gmr_mismatch`) | ≥ 0.975 | not run at typical | 1 | a share of the samples, see Mismatch | 1 at slow, 0 C, 1.08 V, mean of 40 samples | 0.0250 | extracted drawn cells, other blocks schematic | met |
| closed-loop gm·R against the typical 27 C value, typical corner (`gmr_loop_typical`) | ±5% | −0.238 to 0.515% | −0.238 to 0.515% | no samples | 0.515% at typical, window shift 0.5 | 4.49% | extracted drawn cells, other blocks schematic | met |
| closed-loop gm·R against the typical 27 C value (`gmr_loop`) | ±5% | −0.238 to 0.515% | −1.25 to 0.515% | no samples | −1.25% at fast, window shift 0 | 3.75% | extracted drawn cells, other blocks schematic | met |
| from the start of a 10 us supply ramp until lock is high and every output is within 1.5% of its final mean (`ready`) | ≤ 60 us | 48.0 us | 48.0 us | no samples | 48.0 us at typical, window shift 0 | 12.0 us | extracted drawn cells, other blocks schematic | met |
| output current ripple while tracking, peak to peak (`ripple`) | ≤ 1.5% | 0.519 to 0.523% | 0.470 to 0.538% | no samples | 0.538% at fast, window shift 0.75 | 0.962% | extracted drawn cells, other blocks schematic | met |
| time constant of the common gate after a one-LSB step, with its real load (`filter_tau`) | ≤ 100 ns | 24.6 ns | 22.5 to 28.0 ns | no samples | 28.0 ns at slow | 72.0 ns | extracted drawn cells, other blocks schematic | met |
| output current change from mid-rail drain to 0.4 V from its rail, worst output (`compliance`) | ≤ 1% | 0.389% | 0.389 to 0.449% | no samples | 0.449% at slow, 1.08 V | 0.551% | extracted drawn cells, other blocks schematic | met |
| supply current with comparator, bias and controller; delivered currents and window sources excluded (`supply_current`) | ≤ 90 uA | 39.4 uA | 39.4 uA | no samples | 39.4 uA at typical | 50.6 uA | extracted drawn cells, other blocks schematic | met |
| worst phase margin over the circuit's feedback loops, from each loop's gain (`stability`) | ≥ 45° | 66.4° | 66.4 to 68.0° | no samples | 66.4° at typical | 21.4° | extracted drawn cells, other blocks schematic | met |
| model against transistors on gm·R over 0 to 105 C, worst point (`model_agreement`) | ≤ 1% | 0.0976% | 0.0976 to 0.476% | no samples | 0.476% at slow | 0.524% | model | met |
| self-checking controller bench against its reference model, failed checks (`logic_bench`) | ≤ 0 | 0 | 0 | no samples | 0 at without corners (RTL simulation in Icarus, on which no process corner bears) | 0 | RTL in Icarus | met |
| outputs still unknown after reset in Icarus (`logic_reset`) | ≤ 0 | 0 | 0 | no samples | 0 at without corners (RTL simulation in Icarus, on which no process corner bears) | 0 | RTL in Icarus | met |
| routing and DRC violations after the stock flow (`logic_routed`) | ≤ 0 | 0 | 0 | no samples | 0 at without corners (the flow is run once and times the routed block at its own slow and fast corners) | 0 | routed standard cells | met |
| worst setup slack at the slow and fast corners with a 5% derate (`logic_setup_slack`) | ≥ 0 ns | 47.8 ns | 47.8 ns | no samples | 47.8 ns at without corners (the flow is run once and times the routed block at its own slow and fast corners) | 47.8 ns | routed standard cells | met |
| worst hold slack at the slow and fast corners with a 5% derate (`logic_hold_slack`) | ≥ 0 ns | 0.0739 ns | 0.0739 ns | no samples | 0.0739 ns at without corners (the flow is run once and times the routed block at its own slow and fast corners) | 0.0739 ns | routed standard cells | met |
| gm·R of the unit device of the extracted core at the comparator decision point, against its typical 27 C value (`core_gmr`) | ±5% | 0.00% | −1.07 to 0.00% | no samples | −1.07% at fast | 3.93% | extracted drawn cells, other blocks schematic | met |

Rows with no figure in this run:

| Row | Limit | Comes from | Why |
|---|---|---|---|
| from the start of a 10 us supply ramp until lock is high and every output is within 1.5% of its final mean, extracted macro (`macro_ready`) | ≤ 60 us | transistors | configuration `enkib_analog` not run yet |

Planted faults in the same run:

- `ctrl_top_wrap` (enkib): pass, caught by spec:logic_bench: 3119 (at most 0) at typical
- `ctrl_chop_not_restored` (enkib): pass, caught by spec:logic_bench: 34218 (at most 0) at typical
- `sink_unit_missing` (enkib): pass, caught by spec:output_ratio: 19.3245 % (at most 2) at fast; 3 values from 19.066 to 19.325, 3 outside
- `bias_amplifier_length` (enkib): pass, caught by spec:stability: -19.2191 deg (at least 45) at fast; 3 values from -19.219 to 86.185, 2 outside
- `rotate_switch_narrow` (enkib): pass, caught by spec:rotation_spread: 6.03978 LSB (at most 0.25) at fast; 3 values from 4.0302 to 6.0398, 3 outside
- `filter_resistor_length` (enkib): pass, caught by spec:filter_tau: 1 of 3 runs gave no value: at fast, the measure c_settle found nothing, and other figures rest on it; see /work/clean6/build/signoff/enkib/faults/filter_resistor_length/run/spec/dac/fast/run.log
- `unit_drain_on_neighbour` (enkib_core): pass, caught by lvs:enkib_core: the port drain4 has no label on a drawn shape of the top cell
<!-- END GENERATED rows -->

Which blocks each bench simulated, from the netlist that the run folder holds:

<!-- BEGIN GENERATED netlists -->
*Generated by `scripts/datasheet.py` from the sign-off run of 2026-12-25 at commit ee869e1, kit IHP SG13G2, changelog entry Unreleased of 2024-10-14. Verdicts: enkib OPEN, enkib_analog not run yet, enkib_core PASS.*

| Bench | Extracted (capacitance only) | Schematic |
|---|---|---|
| `crossover` (enkib) | `enkib_core`, `enkib_tia_sources`, `enkib_tia_loads` | `enkib_rotate`, `enkib_bias`, `enkib_latch`, `enkib_filter`, `enkib_tia`, `enkib_core_wells`, `enkib_pair` |
| `dac` (enkib) | `enkib_core`, `enkib_tia_sources`, `enkib_tia_loads` | `enkib_dac`, `enkib_filter`, `enkib_bias`, `enkib_outputs`, `enkib_latch`, `enkib_rotate`, `enkib_core_wells`, `enkib_pair`, `enkib_tia` |
| `outputs` (enkib) | `enkib_core`, `enkib_tia_sources`, `enkib_tia_loads` | `enkib_bias`, `enkib_outputs`, `enkib_rotate`, `enkib_core_wells`, `enkib_pair`, `enkib_tia` |
| `powerup` (enkib) | `enkib_core`, `enkib_tia_sources`, `enkib_tia_loads` | `enkib_rotate`, `enkib_latch`, `enkib_bias`, `enkib_dac`, `enkib_filter`, `enkib_outputs`, `enkib_tia`, `enkib_core_wells`, `enkib_pair` |
| `stability` (enkib) | `enkib_core`, `enkib_tia_sources`, `enkib_tia_loads` | `enkib_rotate`, `enkib_bias`, `enkib_latch`, `enkib_filter`, `enkib_outputs`, `enkib_tia`, `enkib_core_wells`, `enkib_pair` |
| `supply` (enkib) | `enkib_core`, `enkib_tia_sources`, `enkib_tia_loads` | `enkib_rotate`, `enkib_latch`, `enkib_bias`, `enkib_dac`, `enkib_filter`, `enkib_outputs`, `enkib_tia`, `enkib_core_wells`, `enkib_pair` |
| `core` (enkib_core) | `enkib_core`, `enkib_tia_sources`, `enkib_tia_loads` | `enkib_rotate`, `enkib_bias`, `enkib_latch`, `enkib_filter`, `enkib_tia`, `enkib_core_wells`, `enkib_pair` |
<!-- END GENERATED netlists -->

## Figures at each corner

Corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 0 C, resistors and capacitors wcs) and fast (ff, 1.32 V,
105 C, resistors and capacitors bcs). gm of MA is taken with its drain held at its decision-point voltage.

### Decision point

<!-- BEGIN GENERATED decision -->
*Generated by `scripts/datasheet.py` from the sign-off run of 2026-12-25 at commit ee869e1, kit IHP SG13G2, changelog entry Unreleased of 2024-10-14. Verdicts: enkib OPEN, enkib_analog not run yet, enkib_core PASS.*

| Corner | VG at the decision point (mV) | I_A (uA) | gm·R | Window margin (LSB) |
|---|---|---|---|---|
| typical (27 C, 1.2 V) | 127.9 | 4.87 | 1.309 | 197 |
| slow (0 C, 1.08 V) | 187.4 | 4.00 | 1.305 | 45.1 |
| fast (105 C, 1.32 V) | 28.05 | 6.88 | 1.295 | 59.0 |
<!-- END GENERATED decision -->

### Mismatch

Untrimmed samples of the crossover bench, one draw a device instance (one a finger in the drawn cells).

gm·R is taken over the ten states of chop phase and unit device: each state's decision point is found in one run,
and gm·R is the mean of the five units' gm at the mean of the ten points times R. The table below gives that figure.
The same run also gives gm·R at the loop's mean code by the controller's rule over the ten points, which holds the
loop's quantisation and what its bang-bang codes leave of the rotation, and with unit 0 fixed in MA's place as the
core was before. Over the 40 samples of the run below, at slow and 1.08 V, their sigmas are 0.378% and 1.21% at 0 C
and 0.309% and 0.83% at 105 C (doc/notes/offset-cancellation.md). Before the chopper and rotation, the clean-clone
sign-off run of 2026-12-24 at 1bd11aa gave 1.22% and 0.82%.

A sigma from 40 samples is uncertain by about 11%, so `make mismatch` (`scripts/mismatch.py`, outside CI) runs the
same bench at slow and 1.08 V over five further seed sets of 40 (`signoff sim --seed 1` to `5`). Its run of 2026-12-25, on the circuits of commit ee869e1 (drawn and extracted as in the sign-off run), gave the
figures below. Every one of the 400 samples lies within 8% of the typical 27 C value in every figure. The table that
follows them is the sign-off run's own 40 samples at each temperature, and its 3 sigma comes from those 40 alone.

| Figure | Temperature | Samples | Mean | Sigma | 3 sigma | Sigma of each set of 40 |
|---|---|---|---|---|---|---|
| mean of the ten states | 0 C | 200 | −0.30% | 0.083% | 0.25% | 0.065 to 0.093% |
| mean of the ten states | 105 C | 200 | −1.81% | 0.071% | 0.21% | 0.058 to 0.079% |
| loop's mean code | 0 C | 200 | −0.20% | 0.433% | 1.30% | 0.403 to 0.437% |
| loop's mean code | 105 C | 200 | −1.71% | 0.338% | 1.01% | 0.284 to 0.370% |
| unit 0 fixed, chop phase 0 | 0 C | 200 | −0.37% | 1.074% | 3.22% | 1.040 to 1.121% |
| unit 0 fixed, chop phase 0 | 105 C | 200 | −1.86% | 0.723% | 2.17% | 0.698 to 0.755% |

Before the chopper and rotation (commit 14fe58b, 2026-12-24) the same run gave 1.09% and 0.72% sigma with means of
+0.11% and −1.58%, the figures that unit 0 fixed still gives.

<!-- BEGIN GENERATED mismatch -->
*Generated by `scripts/datasheet.py` from the sign-off run of 2026-12-25 at commit ee869e1, kit IHP SG13G2, changelog entry Unreleased of 2024-10-14. Verdicts: enkib OPEN, enkib_analog not run yet, enkib_core PASS.*

| Point | Samples | Mean gm·R error | Sigma | 3 sigma | Worst sample | Within 8% | VG sigma (mV) |
|---|---|---|---|---|---|---|---|
| slow, 0 C, 1.08 V | 40 | −0.304% | 0.0805% | 0.241% | −0.457% | 40 of 40 | 0.148 |
| slow, 105 C, 1.08 V | 40 | −1.82% | 0.0744% | 0.223% | −1.96% | 40 of 40 | 0.168 |
<!-- END GENERATED mismatch -->

### Power-up and tracking

Ready and lock times, lock's margin over the outputs' 1.5% band, ripple and the peak output current over its final
mean are the worst over the four window shifts (0, ¼, ½ and ¾ LSB). The currents are those at window shift 0. The peak stays near 1 because the outputs are
held off until tracking has reversed in both chop phases. The track switch then closes, and the discharged output filter pulls
VG down by 1 to 8 LSB at the next strobe (`vg_switch_pull_lsb`, the code's own step taken out), which the loop tracks
out before `lock` rises at least 17 decisions later. `vg_switch_step_lsb`, the largest move of VG within 500 ns of
the switch closing, also holds that tracking step and the latch's reset kick. The outputs enter their 1.5% band at
least 5.07 us before `lock` rises at every corner and shift (`lock_margin_us` of `powerup` in the sign-off run below).
Ready counts from the start of a 10 us supply ramp, with `rst_n` released 2.25 us after the ramp ends and 1 ohm in each
window reference. A later release delays ready by as much.
The ripple holds the rotation's own line at 100 kHz and the chopper's at 500 kHz (`ripple_rotation_line_pct`,
`ripple_chop_line_pct`), both under 0.001% at every corner and shift without mismatch but 0.2% for the chopper at
fast, window shift ¾ (doc/notes/offset-cancellation.md). `powerup` runs without mismatch. The rotation line grows with
the unit devices' mismatch, and whole-circuit runs with mismatch samples have shown it above the 1.5% ripple row
(*Limitations*).

Before the chopper and the rotation, a window that came up 30 us after the start gave the following. The search
runs on a dead window and ends at code 511 without a reversal. The outputs stay off while tracking walks down to the crossing, and then peak at 1.0015 times their final
current, with ready at 248 us (`python3 -m enkib.powerup --corner typical --set window_delay_us=30 --set stop_us=600`,
2026-12-24). With an earlier core and window, outputs that followed the reset code through their filter peaked at
6.4 times their locked current at fast (note *Reset from power-on and the outputs' first rise*, 2026-12-24).

<!-- BEGIN GENERATED powerup -->
*Generated by `scripts/datasheet.py` from the sign-off run of 2026-12-25 at commit ee869e1, kit IHP SG13G2, changelog entry Unreleased of 2024-10-14. Verdicts: enkib OPEN, enkib_analog not run yet, enkib_core PASS.*

| Corner | Ready (us) | Lock (us) | Lock margin (us) | Ripple (%) | Peak over final | isnk0 / isnk1 / isrc0 / isrc1 (uA) |
|---|---|---|---|---|---|---|
| typical | 48.0 | 48.0 | 7.50 | 0.523 | 1.003 | 9.81 / 9.81 / 9.75 / 9.75 |
| slow | 48.0 | 48.0 | 5.07 | 0.482 | 1.002 | 8.01 / 8.01 / 7.99 / 7.99 |
| fast | 48.0 | 48.0 | 11.3 | 0.538 | 1.004 | 13.8 / 13.8 / 13.7 / 13.7 |
<!-- END GENERATED powerup -->

### Feedback loops

Phase margin and unity-gain frequency of each loop, from its loop gain with the loop broken.

<!-- BEGIN GENERATED loops -->
*Generated by `scripts/datasheet.py` from the sign-off run of 2026-12-25 at commit ee869e1, kit IHP SG13G2, changelog entry Unreleased of 2024-10-14. Verdicts: enkib OPEN, enkib_analog not run yet, enkib_core PASS.*

| Loop | typical | slow | fast |
|---|---|---|---|
| TIA common mode | 68.6° at 0.78 MHz | 66.6° at 0.71 MHz | 70.4° at 0.80 MHz |
| bias amplifier | 66.4° at 4.5 MHz | 67.3° at 3.7 MHz | 68.0° at 5.0 MHz |
| sourcing reference of the outputs | 89.4° at 0.76 MHz | 89.6° at 0.73 MHz | 89.5° at 0.80 MHz |
| sinking reference of the outputs | 86.4° at 0.74 MHz | 86.4° at 0.72 MHz | 86.4° at 0.67 MHz |
<!-- END GENERATED loops -->

### Outputs

At 1.08 V with VG at the decision point, each output's change from a mid-rail drain to 0.4 V from its rail, and the
headroom at which it has dropped by 1%.

<!-- BEGIN GENERATED outputs -->
*Generated by `scripts/datasheet.py` from the sign-off run of 2026-12-25 at commit ee869e1, kit IHP SG13G2, changelog entry Unreleased of 2024-10-14. Verdicts: enkib OPEN, enkib_analog not run yet, enkib_core PASS.*

| Corner | I_A (uA) | isnk0 / isnk1 / isrc0 / isrc1 (uA) | Worst change at 0.4 V (%) | Sink headroom at 1% (mV) | Source headroom at 1% (mV) |
|---|---|---|---|---|---|
| typical, 1.2 V | 4.87 | 9.79 / 9.79 / 9.73 / 9.73 | 0.525 | 278 | 157 |
| typical, 1.08 V | 4.87 | 9.76 / 9.76 / 9.72 / 9.72 | 0.389 | 264 | 155 |
| slow, 1.08 V | 4.00 | 8.05 / 8.05 / 8.01 / 8.01 | 0.449 | 263 | 143 |
| slow, 1.08 V | 4.00 | 8.05 / 8.05 / 8.01 / 8.01 | 0.449 | 263 | 143 |
| fast, 1.32 V | 6.88 | 13.8 / 13.8 / 13.7 / 13.7 | 0.680 | 353 | 193 |
| fast, 1.08 V | 6.88 | 13.7 / 13.7 / 13.7 / 13.7 | 0.412 | 333 | 190 |
<!-- END GENERATED outputs -->

### DAC and gate filter

<!-- BEGIN GENERATED dac -->
*Generated by `scripts/datasheet.py` from the sign-off run of 2026-12-25 at commit ee869e1, kit IHP SG13G2, changelog entry Unreleased of 2024-10-14. Verdicts: enkib OPEN, enkib_analog not run yet, enkib_core PASS.*

| Corner | Step at code | LSB (mV) | VG time constant (ns) | Left at the strobe (LSB) |
|---|---|---|---|---|
| typical | 314 | 0.390 | 24.6 | 0.0133 |
| slow | 466 | 0.383 | 28.0 | 0.0211 |
| fast | 58.0 | 0.396 | 22.5 | 0.0119 |
<!-- END GENERATED dac -->

### Supply current

The supply current holds the comparator, bias, DAC drivers and the controller as standard cells. The delivered
currents and the window references are excluded.

<!-- BEGIN GENERATED supply -->
*Generated by `scripts/datasheet.py` from the sign-off run of 2026-12-25 at commit ee869e1, kit IHP SG13G2, changelog entry Unreleased of 2024-10-14. Verdicts: enkib OPEN, enkib_analog not run yet, enkib_core PASS.*

| Corner | Supply current (uA) | Analog (uA) | Controller (uA) | Sourced, excluded (uA) |
|---|---|---|---|---|
| typical | 39.4 | 37.2 | 2.29 | 19.5 |
<!-- END GENERATED supply -->

### Model

The model fits n, I_spec, VT0 and R(T) to device sweeps and solves the crossing itself. Its noise figure is an
estimate from `.noise`, because ngspice has no periodic noise analysis and its devices are silent in transient.

<!-- BEGIN GENERATED model -->
*Generated by `scripts/datasheet.py` from the sign-off run of 2026-12-25 at commit ee869e1, kit IHP SG13G2, changelog entry Unreleased of 2024-10-14. Verdicts: enkib OPEN, enkib_analog not run yet, enkib_core PASS.*

| Figure | typical | slow | fast |
|---|---|---|---|
| `gmr_model_0c` | 1.316 | 1.311 | 1.320 |
| `gmr_transistors_0c` | 1.315 | 1.305 | 1.319 |
| `gmr_disagreement_0c_pct` | 0.08010 | 0.4756 | 0.08493 |
| `vg_model_0c_mv` | 148.8 | 186.5 | 114.3 |
| `n_0c` | 1.116 | 1.118 | 1.114 |
| `m_0c` | 1.074 | 1.067 | 1.079 |
| `source_gain_0c` | 1.015 | 1.018 | 1.012 |
| `ispec_0c_ua` | 44.72 | 40.39 | 50.42 |
| `vt0_0c_mv` | 211.2 | 248.7 | 177.2 |
| `r_0c_kohm` | 9.107 | 10.01 | 8.200 |
| `drain_0c_v` | 0.7730 | 0.6100 | 0.9400 |
| `gmr_local_extraction_0c` | 1.316 | 1.312 | 1.319 |
| `gmr_local_extraction_disagreement_0c_pct` | 0.1095 | 0.5457 | 0.006222 |
| `gmr_model_27c` | 1.310 | 1.306 | 1.314 |
| `gmr_transistors_27c` | 1.309 | 1.301 | 1.313 |
| `gmr_disagreement_27c_pct` | 0.08993 | 0.4069 | 0.1084 |
| `vg_model_27c_mv` | 127.1 | 164.7 | 92.86 |
| `n_27c` | 1.119 | 1.121 | 1.117 |
| `m_27c` | 1.068 | 1.061 | 1.073 |
| `source_gain_27c` | 1.016 | 1.019 | 1.013 |
| `ispec_27c_ua` | 44.20 | 40.18 | 49.63 |
| `vt0_27c_mv` | 192.0 | 229.7 | 158.2 |
| `r_27c_kohm` | 9.145 | 10.06 | 8.234 |
| `drain_27c_v` | 0.7805 | 0.6175 | 0.9472 |
| `gmr_local_extraction_27c` | 1.311 | 1.307 | 1.313 |
| `gmr_local_extraction_disagreement_27c_pct` | 0.1171 | 0.4748 | 0.01158 |
| `gmr_model_105c` | 1.293 | 1.289 | 1.297 |
| `gmr_transistors_105c` | 1.292 | 1.285 | 1.295 |
| `gmr_disagreement_105c_pct` | 0.09758 | 0.3019 | 0.1673 |
| `vg_model_105c_mv` | 60.23 | 97.33 | 26.82 |
| `n_105c` | 1.133 | 1.134 | 1.131 |
| `m_105c` | 1.056 | 1.050 | 1.063 |
| `source_gain_105c` | 1.018 | 1.022 | 1.015 |
| `ispec_105c_ua` | 41.51 | 38.24 | 46.24 |
| `vt0_105c_mv` | 129.3 | 167.1 | 95.98 |
| `r_105c_kohm` | 9.286 | 10.21 | 8.359 |
| `drain_105c_v` | 0.8097 | 0.6468 | 0.9758 |
| `gmr_local_extraction_105c` | 1.294 | 1.290 | 1.295 |
| `gmr_local_extraction_disagreement_105c_pct` | 0.1139 | 0.3742 | 0.01398 |
| `gmr_disagreement_pct` | 0.09758 | 0.4756 | 0.1673 |
| `gmr_local_extraction_disagreement_pct` | 0.1171 | 0.5457 | 0.01398 |
| `drift_ut_pct` | −0.8774 | −0.8724 | −0.8742 |
| `drift_n_pct` | −0.04106 | −0.04049 | −0.04140 |
| `drift_ispec_pct` | −0.2254 | −0.1763 | −0.2534 |
| `drift_r_pct` | 0.05320 | 0.05303 | 0.05264 |
| `drift_m_pct` | 0.03803 | 0.03541 | 0.03401 |
| `drift_gain_pct` | −0.2135 | −0.2552 | −0.1820 |
| `drift_total_pct` | −1.288 | −1.270 | −1.292 |
| `ic_27` | 0.1103 | 0.1093 | 0.1097 |
| `ic_105` | 0.1480 | 0.1446 | 0.1486 |
| `gmr_drift_body_on_vss_pct` | −2.108 | −2.046 | −2.153 |
| `ic_27_body_on_vss` | 0.09956 | 0.09892 | 0.09891 |
| `gmr_drift_ic010_pct` | −1.221 | −1.212 | −1.226 |
| `ispec_factor_ic010` | 1.098 | 1.089 | 1.092 |
| `gmr_drift_ic005_pct` | −0.8168 | −0.8286 | −0.8073 |
| `ispec_factor_ic005` | 2.143 | 2.126 | 2.132 |
| `spread_quantisation_pct` | 0.5249 | 0.5775 | 0.4001 |
| `spread_settling_pct` | 1.576e-09 | 1.973e-08 | 1.865e-10 |
| `spread_offset_pct` | 2.248 | 2.593 | 1.658 |
| `spread_noise_pct` | 0.3716 | 0.3938 | 0.3262 |
| `spread_gmr_pct` | 3.145 | 3.564 | 2.384 |
| `unit_vt_sigma_mv` | 0.2903 | 0.2892 | 0.2925 |
| `offset_chopped_sigma_lsb` | 0.7086 | 0.7391 | 0.6758 |
| `offset_unchopped_sigma_lsb` | 0.01515 | 0.01751 | 0.07687 |
| `offset_assignment_sigma_lsb` | 1.344 | 1.361 | 1.340 |
| `sigma_fixed_pct` | 0.9995 | 1.132 | 0.7459 |
| `sigma_states_pct` | 0.01610 | 0.02046 | 0.06224 |
| `sigma_loop_pct` | 0.3988 | 0.4450 | 0.3112 |
| `lsb_mv` | 0.3897 | 0.3831 | 0.3955 |
| `filter_tau_ns` | 24.61 | 27.96 | 22.54 |
| `comparator_offset_sigma_na` | 22.25 | 21.03 | 23.39 |
| `comparator_noise_na_rms` | 3.678 | 3.195 | 4.603 |
| `comparator_rppd_noise_share` | 0.09322 | 0.09176 | 0.09320 |
| `output_noise_snk0_na_rms` | 8.772 | 7.634 | 10.46 |
| `output_noise_snk1_na_rms` | 8.772 | 7.634 | 10.46 |
| `output_noise_src0_na_rms` | 9.900 | 8.669 | 12.02 |
| `output_noise_src1_na_rms` | 9.900 | 8.669 | 12.02 |
| `output_noise_na_rms` | 9.900 | 8.669 | 12.02 |
| `rppd_noise_share` | 0.4072 | 0.3680 | 0.4268 |
<!-- END GENERATED model -->

### Controller

<!-- BEGIN GENERATED logic -->
*Generated by `scripts/datasheet.py` from the sign-off run of 2026-12-25 at commit ee869e1, kit IHP SG13G2, changelog entry Unreleased of 2024-10-14. Verdicts: enkib OPEN, enkib_analog not run yet, enkib_core PASS.*

| Figure | typical |
|---|---|
| `failures` | 0 |
| `unknown_outputs` | 0 |
<!-- END GENERATED logic -->

## Area

The three drawn cells are measured on their GDS. The other analog blocks are not drawn yet, so their area is an
estimate from the device area in their schematics. The controller's area comes from the flow.

<!-- BEGIN GENERATED area -->
*Generated by `scripts/datasheet.py` from the sign-off run of 2026-12-25 at commit ee869e1, kit IHP SG13G2, changelog entry Unreleased of 2024-10-14. Verdicts: enkib OPEN, enkib_analog not run yet, enkib_core PASS.*

| Block | Size (um) | Area (um²) | Source |
|---|---|---|---|
| `enkib_core` | 110.92 × 33.03 | 3664 | drawn, bounding box of the GDS |
| `enkib_tia_sources` | 109.60 × 15.20 | 1666 | drawn, bounding box of the GDS |
| `enkib_tia_loads` | 127.86 × 11.31 | 1446 | drawn, bounding box of the GDS |
| `enkib_tia` | not drawn | 484 | estimated, 194 um² of devices × 2.50 |
| `enkib_latch` | not drawn | 404 | estimated, 161 um² of devices × 2.50 |
| `enkib_bias` | not drawn | 1669 | estimated, 667 um² of devices × 2.50 |
| `enkib_dac` | not drawn | 55718 | estimated, 22261 um² of devices × 2.50 |
| `enkib_filter` | not drawn | 1826 | estimated, 730 um² of devices × 2.50 |
| `enkib_outputs` | not drawn | 23949 | estimated, 9568 um² of devices × 2.50 |
| `enkib_ctrl` | placed by the flow | 18746 | flow core area, 426 cells of 6102 um², die 29945 um² |

The factor 2.50 is the drawn cells' area over their own device area, dummies and taps included. It is applied to the schematic blocks as a rough estimate, which a large resistor or capacitor array may not follow. The analog blocks come to about 90800 um² and the whole IP to about 109600 um², before the blocks are placed together.
<!-- END GENERATED area -->

## Curves

<!-- BEGIN GENERATED curves -->
*Generated by `scripts/datasheet.py` from the sign-off run of 2026-12-25 at commit ee869e1, kit IHP SG13G2, changelog entry Unreleased of 2024-10-14. Verdicts: enkib OPEN, enkib_analog not run yet, enkib_core PASS.*

![gmr temperature](datasheet_gmr_temperature.png)

gm·R of MA at the decision point against temperature, at each corner and supply, against the typical 27 C value. From `crossover` of the sign-off run of 2026-12-25 at commit ee869e1.

![mismatch histogram](datasheet_mismatch.png)

gm·R over the mismatch samples at slow and 1.08 V, against the typical 27 C value. From `crossover` of the sign-off run of 2026-12-25 at commit ee869e1.

![powerup](powerup_typical.png)

VG, lock and the four outputs at power-up, typical corner, window shift 0. From `powerup` of the sign-off run of 2026-12-25 at commit ee869e1, drawn by `scripts/plot_powerup.py`.

![drain current](datasheet_drain_current.png)

Each output current against its own drain voltage at 1.08 V, with the others at mid-rail. The vertical lines lie 0.4 V from each rail. From `outputs` of the sign-off run of 2026-12-25 at commit ee869e1.

![noise](datasheet_output_noise.png)

Output current noise density, an estimate from `.noise` (ngspice has no periodic noise analysis). From `model` of the sign-off run of 2026-12-25 at commit ee869e1.
<!-- END GENERATED curves -->

### DAC linearity

The ladder draws a current from each window reference that changes with the code, so the references' source
resistance turns into DNL. The curves below are from `make dnl` (`scripts/dnl_source.py`), which runs
`benches/dac_dnl.sp` over all 512 codes at DC, with the filter and core as load and mismatch left out.

With 1 ohm in each reference the worst DNL is 0.05 LSB at slow and 0.11 LSB at fast. At 10 ohm it is 0.27 and
0.44 LSB, inside the ±0.5 LSB budget, and beyond that it grows about in proportion to the resistance. The DNL is
largest toward both ends of the code range and smallest near mid-scale.

| Source resistance (ohm) | 1 | 10 | 30 | 100 |
|---|---|---|---|---|
| Worst DNL at slow (LSB) | 0.05 | 0.27 | 0.82 | 2.73 |
| Worst DNL at fast (LSB) | 0.11 | 0.44 | 1.18 | 3.74 |

![DNL against code](dnl_code.png)

DNL against code at slow and fast with 10 ohm in each window reference, from `make dnl` on 2026-12-24.

![DNL against source resistance](dnl_source.png)

Worst DNL against the source resistance of each window reference, from the same runs.

Mismatch was not run together with the source resistance. Ten mismatch samples at slow with 1 ohm gave at most
0.21 LSB (doc/notes/dac-linearity.md).

### Output spread over mismatch

Rows of our own hold each output over 2 I_A (`output_ratio`, ±2% at every corner) and its sigma over mean across
40 samples at slow and typical (`output_spread_*`, at most 1%). In the sign-off run below `output_ratio` reads 0.30
to 0.53%, with a copy of the rotation's source switch in the output replica, and the spread reads 1.64 to 1.68% at
slow. The output spread bench holds unit 0 in MA's place and the chop at 0, so it keeps MA's share, which the loop
now averages, and the replica's own share remains (doc/notes/outputs-spread-budget.md). The spread rows stand in the
pending list. The section below is the spread of an earlier circuit, before the references were enlarged, and
`make spread` has not been rerun since.

No locked row runs the outputs with mismatch. `make spread` (`scripts/spread.py`) runs the circuit of
`benches/outputs.sp` at slow over fixed seeds, at a few values of VG with every drain at mid-rail, and reads I_A of
the core at the same VG beside each output current.

The sinking outputs spread about twice as much as the sourcing ones. At VG = 0.23 V (I_A = 3.8 uA, close to the
slow decision point) one sigma is 3.5% for each sink and 1.6% for each source, over 100 samples. The two outputs of
each kind move together, with a correlation of 0.87 for the sinks and 0.93 for the sources, so most of the spread
lies in their shared reference and not in each output's own mirror. We guess that the single 4/2 um device that sets
the sinks' gate voltage (`XMN0`) carries most of it. No run has isolated it yet.

| VG (V) | I_A (uA) | Sink mean (uA) | Sink sigma (%) | Source mean (uA) | Source sigma (%) |
|---|---|---|---|---|---|
| 0.19 | 1.19 | 2.44 | 4.34 | 2.41 | 1.69 |
| 0.21 | 2.23 | 4.45 | 3.93 | 4.41 | 1.63 |
| 0.23 | 3.80 | 7.68 | 3.51 | 7.64 | 1.56 |
| 0.25 | 6.28 | 12.5 | 3.12 | 12.5 | 1.47 |

The sink and source columns are `isnk0` and `isrc0`. `isnk1` and `isrc1` agree with them within 0.05 points of sigma.

![Output spread](output_spread.png)

Sigma of each output current over 100 mismatch samples against I_A at slow, from `make spread` on 2026-12-24
(seeds 1 to 100, schematic netlists, about one minute on two cores).

## Limitations

- Each window reference must have a source resistance of 10 ohm or less. At 30 ohm the DNL exceeds its ±0.5 LSB
  budget at both corners.
- From a start 16 LSB away the comparator leaves 0.54 LSB at the strobe at slow and 0.75 LSB at fast, 1.08 V, against
  a budget of 0.02 LSB (`benches/tia_recovery.sp`, 2026-12-24). One tracking step leaves 0.046 and 0.030 LSB, and the
  loop tracks two codes in each chop phase at every corner and shift. The recovery row stays on the pending list.
- The loop takes the mean of the ten states only as far as its bang-bang codes allow: 0.31 to 0.38% sigma of gm·R at
  slow, against 0.07 to 0.08% for the mean of the ten decision points.
- The outputs' spread over mismatch, 1.64 to 1.68% at slow, exceeds the 1% rows of our own.
- The supply current, 39.4 uA at typical, is within the specification's 90 uA but above the 20 uA aimed at for the
  chopped and rotated loop.
- The rotation and chopper switches are schematics, and the isolated wells' junctions are placed beside the drawn core
  because extraction leaves them out.
- Output current noise is an estimate from `.noise`.
- The rotation leaves a 100 kHz line on the outputs that grows with the unit devices' mismatch, and no bench of the
  project runs the whole circuit with mismatch. Whole-circuit runs made outside the project's benches and reported in
  the issue *Documents: lock and ripple on a part with mismatch, the window references' current, and the reset release
  behind the ready time* (shipped controller, 100 us each, mismatch seeds 1, 2, 3 and 32 at slow and 1 and 2 at
  typical and fast) read 1.37 to 2.77% ripple peak to peak, above the 1.5% row in six of the eight, against 0.42 to
  0.55% without mismatch. At slow, seed 32, an output left its 1.5% band after `lock` rose. gm·R at the loop's mean
  stayed within −0.91 to +0.36% of its typical value in those runs.
