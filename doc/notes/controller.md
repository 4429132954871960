# Controller

The controller (`rtl/enkib_ctrl.sv`) searches for the crossing with a binary search, then tracks it one LSB a
decision. It also drives the comparator's chopper and the rotation of the five unit devices, so that the offsets of
the comparator and of the core cancel in the mean of the tracked code.

## Chopping and rotation

`chop` toggles on every rising edge from the release of reset. While it is 1 the TIA's source pair, load pair and the
latch's inputs are swapped, so `cmp` is inverted and the comparator's offset appears with the opposite sign. The
controller takes every decision as `cmp ^ chop`, with the `chop` of the cycle in which the latch decided. The latch
decides on the falling edge and the decision is taken on the next rising edge, so that is the registered `chop`
before it toggles.

`rotate` is one-hot and starts on device 0. It moves to the next device (k to k + 1 mod 5) on every edge at which
`chop` goes from 1 to 0, so the pattern repeats every ten cycles and every device sees both chop phases.

We keep one tracked code for each chop phase. `code` shows the code of the present phase, and each decision moves only
the code of the phase in which it was made, down when VG lies above the crossing and up otherwise, saturating at 0 and
511. Each code therefore settles about its own threshold, one at the crossing plus the comparator's offset and the
other at the crossing minus it, and the DAC alternates between the two. The outputs' gate filter of about 1.5 us takes
their mean, in which the comparator's offset cancels. Both codes run under the rotation, so each sees all five devices
and averages their offsets as a bang-bang loop does.

A single tracked code does not cancel an offset that alternates. With the threshold at c0 + o on one decision and at
c0 - o on the next, every code between them is stable (up, down, up, down), which leaves a dead band of ±o. Taking a
step only after two phases agree has the same dead band. A Python study of the bang-bang loop (1500 random cases,
comparator offset sigma 0.7 LSB, device offsets sigma 0.8 LSB) gave these sigmas of the mean code against the
offset-free crossing:

| Tracking | Sigma of the mean code (LSB) |
|---|---|
| one tracked code | 0.38 |
| one tracked code a chop phase | 0.20, independent of the comparator's offset |
| one tracked code a chop phase and device | 0.09, with tracking ten times slower |

We took one code a chop phase. Each code takes every second decision, so tracking slews at one LSB in two cycles,
half the rate of a single code. A step of 30 LSB takes 60 cycles, and the way down from code 511 to a crossing at 250
about 520 cycles.

The search is unchanged. Bit 8 is set first, the trials of bits 8, 7 and 6 take two cycles and the others one, twelve
cycles in all. `chop` and `rotate` already run during the search, and every trial decision is restored by `chop`. When
the search ends both codes load its result.

## Lock and enable

A reversal is a step of a code in the opposite direction to that code's previous step. A decision that would take a
code below 0 or above 511 is outward. It leaves the code where it is and clears that code's memory of its last step,
so the first step back from an end is not a reversal.

`enable` rises once both codes have reversed at least once since the search, and falls only at reset, so a search that
finds no crossing leaves the outputs off until tracking reaches one. A counter of `SETTLE_CYCLES` = 16 decisions
starts at the same decision, and `lock` first rises at a later reversal of either code once it has run out, which is at
least 17 decisions after `enable`. Four outward decisions in a row, of either code, drop `lock`, clear both reversal
flags and reload the counter. Tracking that leaves the end then needs both reversals and the wait again before `lock`
rises. The margin that the wait gives over the outputs' settling is in the note on lock and ready.

Note that a crossing closer to an end than the comparator's offset holds one code at that end. That code makes no step
and never reverses, so `enable` stays low, and the decisions alternate between outward and inward so `lock` is not
dropped either. In a scratch copy of the logic bench (2026-12-24) a crossing at 1.5 LSB with a chop offset of 3 LSB
left `enable` and `lock` low after 300 tracking cycles, with the mean code 0.75 LSB above the crossing, and a crossing
at 509.5 LSB did the same with the mean 0.75 LSB below it. The crossing lies near code 313 at typical (VG 127.1 mV),
far from both ends.

## Ports and registers

| Port | Direction | Meaning |
|---|---|---|
| `clk` | in | 1 MHz. Outputs change on the rising edge |
| `rst_n` | in | asynchronous assertion, release through a two-stage synchroniser |
| `cmp` | in | 1 when VG lies above the crossing, inverted while `chop` is 1 |
| `code[8:0]` | out | DAC code, the tracked code of the present chop phase. 511 through reset |
| `lock` | out | tracking has settled (without mismatch, every output within 1.5% of its final value) |
| `enable` | out | outputs on |
| `chop` | out | 1 swaps the TIA's source and load pairs and the latch's inputs. 0 through reset |
| `rotate[4:0]` | out | one-hot, `rotate[k]` puts unit device k in A's place. 5'b00001 through reset |

The d_cosim wrapper (`rtl/enkib_ctrl_cosim.v`) takes `{cmp, rst_n, clk}` and gives
`{rotate, chop, enable, lock, code}`, 17 bits with `code` in bits 8 to 0, `lock` in 9, `enable` in 10, `chop` in 11
and `rotate` in 16 to 12.

| Register | Bits | Reset | Purpose |
|---|---|---|---|
| `reset_sync` | 2 | 0 | reset synchroniser |
| `chop` | 1 | 0 | chop phase |
| `rotate` | 5 | 00001 | device in A's place |
| `track[0]`, `track[1]` | 2 x 9 | 511 | tracked code of chop phase 0 and 1, both loaded by the search |
| `started`, `searching`, `settling`, `trial_bit` | 1, 1, 1, 4 | 0, 1, 0, 8 | search sequence |
| `moved`, `last_down` | 2 x 1 each | 0 | last step of each code since the search or an outward decision |
| `reversed` | 2 x 1 | 0 | each code has reversed since the search or an end |
| `outward` | 3 | 0 | outward decisions in a row |
| `counting`, `settle` | 1, 5 | 0, 16 | wait before lock |
| `lock`, `enable` | 1, 1 | 0 | outputs |

That is 50 flip-flops, against 31 before chopping and rotation.

## Supply current

The controller's own cells draw about twice the current they drew before. The figures below come from scratch copies
of the supply bench's controller deck (typical, 1.2 V, 27 C, netlist from `make ctrl`, 2026-12-24). The old deck's
`cmp` pattern toggles every cycle, which with chopping steps both codes the same way on every decision and drives them
to an end. For the chopped controller `cmp` therefore toggles every two cycles, so each code reverses on each of its
own decisions.

| Controller | Reset held through the run, 5 to 15 us | Tracking, 20 to 30 us |
|---|---|---|
| before chopping, 31 flip-flops, `cmp` period 2 us | 0.79 uA | 1.11 uA |
| chopped, 50 flip-flops, `cmp` period 4 us, buffers on `chop` and `rotate` as well | 1.05 uA | 2.29 uA |

The added current was not split among the cells. As a guess, most of it goes to the 19 added flip-flops, which are
clocked on every cycle, and to the logic behind `code`, which changes on every cycle as the two codes alternate.
Gating the clocks of the idle chop phase's code and of the search registers after the search would take part of it
back. That has not been tried.

## Self-checking bench

`benches/enkib_ctrl_tb.sv` runs the RTL beside a reference model, `benches/enkib_ctrl_model.sv`, which was written
from the described behaviour rather than from the RTL. The model keeps a phase (held, search, tracking), a table of how
long each trial dwells (two cycles for bits 8, 7 and 6, one for the rest), the chop phase and device as integers, and
for each chop phase its code, the direction of its last step and whether it has reversed, with the length of the run
of outward decisions at an end. Both get the same `cmp`.

The comparator model lets VG follow the code with a time constant of 100 ns, the largest the filter may have, and
decides on the falling edge, 500 ns after the code changed, that VG lies above the crossing. A chop offset is added to
VG with its sign flipped while `chop` is 1, and the offset of the device that `rotate` puts in A's place is added as
well. The decision is then inverted while `chop` is 1 and given as `cmp`. A crossing given in LSB sits between codes,
so the search must end on the largest code not above it. Gaussian noise can be added to VG from a fixed seed (12345).

Every cycle, at the falling edge, `code`, `lock`, `enable`, `chop` and `rotate` are compared with the model. Three
more checks a cycle do not use the model: `rotate` is one-hot, `chop` has toggled since the last cycle (or both are
still at their reset values during the two synchroniser cycles after a release), and once ten cycles have passed since
the release the last ten cycles held each of the ten pairs of chop phase and device exactly once. That gives eight
checks a cycle. The cases add checks of their own, listed below. Each case states how many checks it will run, and any
check that did not run counts as a failure, as does a case that did not run. A bench that hangs prints no failure
count, so `logic` fails.

| Case | Crossings | Cycles each | Own checks |
|---|---|---|---|
| every crossing | -0.5 to 511.5 in steps of 1 LSB, -40.5 and 560.5 (515) | 42 | search result with enable low, enable from the reversal of both codes with lock low for the wait, lock and enable after 24 tracking cycles (both low outside the window), tracking code |
| two-cycle trial levels | 0.9 LSB below and 1.1 LSB above 64, 128, 192, 256, 320, 384 and 448 (14) | 42 | as above |
| moving crossing | from 300.5, up 20 LSB at 1 LSB in 4 cycles, a step of 30 LSB down, down 20 LSB at 1 LSB in 2 cycles | 218 | code within 2 LSB on the slow ramp and 3 on the fast one, code 70 cycles after the step, lock and enable |
| reset while tracking | 150.5 | 90 | outputs 1 ns after the reset edge and at every cycle while it is held, search result after the release |
| reset during the search | 77.5 | 25 | search result after the second release |
| reset shorter than a cycle | 400.5 | 25 | outputs 1 ns after the reset edge, tracking code |
| both ends | 0.5 then -3 then 5.5, and 510.5 then 514 then 505.5 | 100 | lock high until the fourth outward decision in a row and low at it, enable high throughout, lock low for 16 cycles after leaving the end and high 36 cycles after |
| beside an end | 0.25 and 510.75 | 80 | lock high on every one of the last 40 cycles |
| crossing far away first | above 511 for 60 cycles from the release, then 250; above 511 through the search only, then 250; below 0 for 60 cycles, then 250 | 663, 617, 663 | lock low on every cycle on which the code lies more than 2 LSB from the crossing, enable low until the code has reached it, lock, enable and code at the end |
| comparator noise, sigma 0.5 LSB | 200.5, 0.3 and 510.7 | 3000, 1000, 1000 tracking cycles | code within 4 LSB of the crossing on every cycle |
| offsets | 13 cases, in the table below | 318 | mean code over the last 100 cycles within 0.5 LSB of the crossing with a chop offset alone and within 1 LSB with device offsets as well, or at the end code with no crossing in the window; lock and enable at the end |

The first of the far-away cases is the review's sequence in which the window reference is still low when reset is
released (row 14 of the design review). The second moves the crossing as the search ends, so that no decision is taken at
the end code and only the rule "after the search" keeps `lock` low.

The offset cases use three sets of device offsets, each summing to zero: A = (2, -2, 1, -0.5, -0.5),
B = (-1.5, 1.8, -2, 0.9, 0.8) and C = (1.5, 1.5, -1, -1, -1) LSB for devices 0 to 4. The tolerances of 0.5 and 1 LSB
were set before the first run. With no offset at all the mean code of a crossing at x is the integer part of x plus
0.5, so the quantisation alone can give up to 0.5 LSB.

| Crossing (LSB) | Chop offset (LSB) | Device offsets | Mean code | Error (LSB) |
|---|---|---|---|---|
| 250.6 | 3.0 | none | 250.500 | -0.100 |
| 250.6 | -3.0 | none | 250.500 | -0.100 |
| 8.3 | 2.5 | none | 8.000 | -0.300 |
| 503.4 | -2.2 | none | 503.500 | 0.100 |
| 131.7 | 1.3 | none | 132.000 | 0.300 |
| 377.2 | -0.6 | none | 377.000 | -0.200 |
| 250.6 | 3.0 | A | 251.100 | 0.500 |
| 9.8 | -2.0 | B | 9.400 | -0.400 |
| 501.3 | 1.6 | C | 501.200 | -0.100 |
| 131.7 | 0 | A | 132.100 | 0.400 |
| 377.2 | -0.6 | B | 376.400 | -0.800 |
| 560.5 | 3.0 | A | 511 | no crossing |
| -40.5 | -3.0 | B | 0 | no crossing |

`make logic` (2026-12-24) gave `failures = 0` over 556 cases and 298,303 checks, and `unknown_outputs = 0`. Under
noise the code stayed within 3 LSB of the crossing at 200.5 and within 2 LSB at both ends. With the crossing at
0.3 LSB, `lock` fell once in 1000 cycles after four outward decisions in a row at code 0 and rose again after the code
left it, as the rule allows.

Variants of the RTL were run through the same bench in scratch copies of the tree (2026-12-24).

| Variant | failures |
|---|---|
| decision restored with the next cycle's `chop` | 38,061 |
| decision stepping the other phase's code | 26,338 |
| rotation skipping device 4 | 51,448 |
| rotation advancing as `chop` goes from 0 to 1 | 15,917 |
| `chop` held for two cycles while device 0 is in A's place | 136,942 |
| `enable` at the first reversal of either code | 1,729 |
| an end that leaves the reversal flags set | 29 |
| no two-cycle trials | 28,245 |
| the reversal flags left out of the reset | 4,986 |

In the rotation variant the pattern check without the model failed as well as the comparison with it, and in the
variant with `chop` held the alternation check did.

## Reset test

`benches/enkib_ctrl_reset_tb.sv` is run four-state. Every input starts unknown, and the clock gives three rising
edges before `rst_n` falls, 100 ns after a falling edge, with `cmp` unknown. The outputs are sampled 1 ns after the reset
edge and at four falling edges while reset is held. Reset is then released, `cmp` follows the code against a crossing
at 300.5, inverted while `chop` is 1, and the outputs are sampled at 200 falling edges, through the search, the first
lock and tracking. This is done twice, so 410 samples of `code`, `lock`, `enable`, `chop` and `rotate` are taken. Each
unknown output counts once a sample, and a sample that was not taken counts as five.

`python3 -m enkib.logic` (2026-12-24) gave `unknown_outputs = 0`. Scratch variants with `chop` or `rotate` left out of
the reset gave 820 and 410.

Icarus, like Verilator under d_cosim, applies an asynchronous reset at an edge. The test therefore starts `rst_n`
unknown and gives it a falling edge. In a scratch run with `rst_n` low from time 0 the outputs were unknown at 100 ns
and reset after the first rising edge at 500 ns.

## Planted faults

`tests/faults/ctrl_top_wrap.patch` leaves the top code out of the end test, so tracking above code 511 wraps to code 0.
`tests/faults/ctrl_chop_not_restored.patch` takes the decision from `cmp` without `^ chop`, so every decision made
while `chop` is 1 is inverted. Both apply to the tree with `git apply --check`. On patched copies of the tree
`python3 -m enkib.logic` (2026-12-24) gave `failures = 3119` and `failures = 34218`. In the second, the mean code of
every offset case lay about 80 LSB from its crossing.

## Flow

`scripts/flow.py` runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk` with `NUM_CORES=2` and `OR_SEED=1`,
then the flow's own `make drc`, then `flow/timing.tcl` once for each corner. Nothing of the flow is copied into the
tree, and the run folder holds all it writes.

| Setting | Value | Reason |
|---|---|---|
| `SYNTH_HDL_FRONTEND` | slang | the RTL is SystemVerilog |
| `CORNERS` | slow fast, with the platform's `SLOW_LIB_FILES` (1.08 V, 125 C) and `FAST_LIB_FILES` (1.32 V, -40 C) | the flow repairs both corners |
| `HOLD_SLACK_MARGIN` | 0.1 ns | |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 30%, 0.6 | |
| `MAKE_TRACKS` | 0.48 um in x and 0.42 um in y on Metal1 to Metal5 | detailed routing took 59 s, against 98 s with the platform's own tracks and layer adjustment (a scratch run of the same configuration, 2026-12-24) |
| `FASTROUTE_TCL` | layer adjustment 0.3 | as above |
| `CTS_CLUSTER_SIZE`, `CTS_BUF_DISTANCE` | 8, 100 um | the Liberty fanout limit of 8 also binds the clock tree |
| `FILL_CELLS` | sg13g2_fill_1, sg13g2_fill_2 | |

The SDC (`flow/constraint.sdc`) assumes the following.

| Constraint | Value | Reason |
|---|---|---|
| clock | 1000 ns, 0.1 ns uncertainty, 0.2 ns transition | 1 MHz bench clock |
| `cmp` | changes 0 to 100 ns after the falling edge | the latch decides on the falling edge and holds its decision |
| `rst_n` | changes 0 to 200 ns after the rising edge | asynchronous at the pin; timed as if a register of the chip on the same clock drove it |
| outputs | valid 0 to 50 ns after the rising edge (output delay 950 ns maximum, 0 minimum) | the DAC and the filter settle in the first half period |
| drive and load | sg13g2_buf_1 on the inputs, 12.5 fF on each output | one buffer input and 10 fF of wire, as in the supply bench |

Each corner is timed in its own OpenROAD session with that corner's Liberty alone, on `6_final.odb`, `6_final.sdc`
and the flow's `6_final.spef`, with propagated clocks and `set_timing_derate -late 1.05` and `-early 0.95` on every
delay. The setup time of an input pin is how long before the capturing rising edge the pin must be stable, and its
hold time how long after that edge it must stay (negative when it may change before the edge). Both are taken from the
worst path from the pin under the SDC's input delays, which includes recovery and removal for `rst_n`.

`violations` adds the last detailed-route DRC count of the route log (which must equal the entries of
`5_route_drc.rpt`), the antenna nets of the last `check_antennas` after routing, the items of the flow's KLayout deck
other than density rules, the flow's slew, capacitance, fanout, setup and hold counts in `6_report.json`, and the
same counts from each corner's own timing. A report that is missing or holds no count fails the bench.

The flow's KLayout deck lists 15 items on the routed block, all density rules of the whole chip: global density of
Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2, and the coverage of Activ and Metal1 to Metal5 in any
800 um window. A block of 173 um on a side cannot meet them alone, and they are met on the chip with its fill, so
the bench prints them as `chip_density_items` and leaves them out of `violations`. With `USE_FILL=1` the TopMetal items went and 13
were left (a scratch run of the same configuration).

Figures from `python3 scripts/flow.py` in a scratch folder (2026-12-24), with chopping, rotation and the two
tracked codes, beside those of the controller before them (`make flow` at the same date, with `enable` at the first
reversal and the wait of 16 decisions). The whole bench took 2 min 0 s on two cores.

| Figure | Before, slow | Before, fast | After, slow | After, fast |
|---|---|---|---|---|
| violations | 0 | | 0 | |
| setup slack (ns) | 48.77 | 49.42 | 47.81 | 49.03 |
| hold slack (ns) | 0.346 | 0.085 | 0.315 | 0.074 |
| `cmp` setup, hold (ns) | 2.642, -0.152 | 1.146, -0.002 | 2.653, -0.121 | 1.138, 0.014 |
| `rst_n` setup, hold (ns) | 0.744, -0.402 | 0.370, -0.109 | 0.725, -0.379 | 0.359, -0.096 |
| clock to `code`, maximum and minimum (ns) | 1.130, 0.826 | 0.475, 0.347 | 2.088, 1.131 | 0.873, 0.476 |
| clock to `lock`, maximum and minimum (ns) | 0.832, 0.739 | 0.352, 0.313 | 0.885, 0.783 | 0.374, 0.332 |
| clock to `enable`, maximum and minimum (ns) | 0.814, 0.727 | 0.345, 0.309 | 0.842, 0.751 | 0.357, 0.320 |

| Layout | Before | After |
|---|---|---|
| cells, fill left out | 263, of which 31 flip-flops | 426, of which 50 flip-flops |
| cell area | 3728.6 um² | 6101.8 um² |
| core area | 11278.3 um² | 18746.4 um² |
| die area | 20236 um² | 29944.6 um² |

The worst slacks are therefore 47.81 ns of setup at slow and 0.074 ns of hold at fast. The setup slack is set by the
outputs' 50 ns budget, against clock-to-output paths of about 2 ns. `code` now passes through the chop multiplexer
after its flip-flops, which added about 1 ns at slow. `chop` and `rotate` are held to the same output delay as the
other outputs, so they are inside the setup and hold slack, but `flow/timing.tcl` prints no clock-to-output figure of
their own. The path behind the worst derated hold slack was not printed.
