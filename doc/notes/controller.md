# Controller benches and flow

The controller (`rtl/enkib_ctrl.sv`) has two benches of its own, both command benches with no corners. `logic`
(`python3 -m enkib.logic`, or `make logic`) compiles and runs two Icarus testbenches and prints `failures` and
`unknown_outputs`. `flow` (`python3 scripts/flow.py`, or `make flow`) takes the same RTL file through the stock
OpenROAD flow on sg13g2_stdcell and times the routed block at the slow and the fast corner. Both work in
`$SIGNOFF_DIR`, or in `build/logic` and `build/flow` when run alone, and exit non-zero when a tool fails or a figure
is missing.

## Self-checking bench

`benches/enkib_ctrl_tb.sv` runs the RTL beside a reference model, `benches/enkib_ctrl_model.sv`, which was written
from the described behaviour rather than from the RTL. The model keeps a phase (held, search, tracking), a table of how
long each trial dwells (two cycles for bits 8, 7 and 6, one for the rest), the direction of the last tracking step and
the length of the run of outward decisions at an end. Both get the same `cmp`.

The comparator model lets VG follow the code with a time constant of 100 ns, the largest the filter may have, and
decides on the falling edge, 500 ns after the code changed, with `cmp` = 1 when VG lies above the crossing. A crossing
given in LSB sits between codes, so the search must end on the largest code not above it. Gaussian noise can be added
to VG from a fixed seed (12345).

Every cycle, at the falling edge, `code`, `lock` and `enable` are compared with the model, which gives three checks a
cycle. The cases add checks of their own, listed below. Each case states how many checks it will run, and any check
that did not run counts as a failure, as does a case that did not run. A bench that hangs prints no failure count, so
`logic` fails.

| Case | Crossings | Cycles each | Own checks |
|---|---|---|---|
| every crossing | -0.5 to 511.5 in steps of 1 LSB, -40.5 and 560.5 (515) | 42 | search result with enable low, enable from the first reversal with lock low for the wait, lock and enable after 24 tracking cycles (both low outside the window), tracking code |
| two-cycle trial levels | 0.9 LSB below and 1.1 LSB above 64, 128, 192, 256, 320, 384 and 448 (14) | 42 | as above |
| moving crossing | from 300.5, up 20 LSB at 1 LSB in 4 cycles, a step of 30 LSB down, down 20 LSB at 1 LSB in 2 cycles | 188 | code within 2 LSB on the slow ramp and 3 on the fast one, code after the step, lock and enable |
| reset while tracking | 150.5 | 58 | outputs 1 ns after the reset edge and at every cycle while it is held, search result after the release |
| reset during the search | 77.5 | 25 | search result after the second release |
| reset shorter than a cycle | 400.5 | 25 | outputs 1 ns after the reset edge, tracking code |
| both ends | 0.5 then -3 then 5.5, and 510.5 then 514 then 505.5 | 68 | lock high through three outward decisions and low at the fourth, enable high throughout, lock low for 16 cycles after leaving the end and high 30 cycles after |
| beside an end | 0.25 and 510.75 | 64 | lock high on every one of the last 40 cycles |
| crossing far away first | above 511 for 60 cycles from the release, then 250; above 511 through the search only, then 250; below 0 for 60 cycles, then 250 | 363, 317, 363 | lock low on every cycle on which the code lies more than 2 LSB from the crossing, enable low until the code has reached it, lock, enable and code at the end |
| comparator noise, sigma 0.5 LSB | 200.5, 0.3 and 510.7 | 3000, 1000, 1000 tracking cycles | code within 4 LSB of the crossing on every cycle |

The first of the far-away cases is the review's sequence in which the window reference is still low when reset is
released (row 14 of the design review). The second moves the crossing as the search ends, so that no decision is taken at
the end code and only the rule "after the search" keeps `lock` low.

`make logic` (2026-12-24, with the rules of the section on lock and enable) gave `failures = 0` over 543 cases and
108,660 checks. Under noise the code stayed within 2 LSB of the crossing in all three cases. With the crossing
at 0.3 LSB, `lock` fell once in 1000 cycles after four outward decisions in a row at code 0 and rose again after the
code left it, as the rule allows.

Hand-made variants of the RTL were run through the same bench in a scratch folder, outside the tree, before `enable`
moved to the first reversal: trials of bit 6
or bit 7 in one cycle (21,707 and 23,509 failures), no two-cycle trials (23,545), `lock` raised without a reversal
(2,314), `lock` dropped at the third or the fifth outward decision (25 and 5), `enable` cleared with `lock` (57), the
end not clearing the reversal memory (13), reset to code 0 (3,272), the search's polarity inverted (27,751) and a
one-stage synchroniser (24,091).

## Lock and enable

`enable` rises at the first reversal of tracking after the search and falls only at reset, so a search that finds no
crossing leaves the outputs off until tracking reaches one. A counter of `SETTLE_CYCLES` = 16 decisions starts at that
reversal, and `lock` first rises at a later reversal once it has run out, which is at least 17 decisions after
`enable`. When lock drops at a window end the counter is reloaded and stopped, and it starts again at the first
reversal after the end. The margin that this gives over the outputs' settling is in the note on lock and ready.

The model holds the same rules. Each crossing of the first case checks that `enable` is low when the search ends,
that it rises at the first reversal and that `lock` stays low for the wait after it, and that neither rises for a
crossing outside the window. The end cases check that `lock` stays low for 16 decisions after tracking leaves the
end, and the far-crossing cases check that `enable` stays low until the code reaches the crossing.

`make logic` (2026-12-24) gave `failures = 0` over 543 cases and 108,660 checks, and `unknown_outputs = 0`. In
scratch copies, the RTL with `enable` rising at the end of the search gave 3,969 failures, and the RTL without the
reload at a window end gave 71.

## Reset test

`benches/enkib_ctrl_reset_tb.sv` is run four-state. Every input starts unknown, and the clock gives three rising
edges before `rst_n` falls, 100 ns after a falling edge, with `cmp` unknown. The outputs are sampled 1 ns after the reset
edge and at four falling edges while reset is held. Reset is then released, `cmp` follows the code against a crossing
at 300.5, and the outputs are sampled at 200 falling edges, through the search, the first lock and tracking. This is
done twice, so 410 samples of `code`, `lock` and `enable` are taken. Each unknown output counts once a sample, and a
sample that was not taken counts as three.

`python3 -m enkib.logic` (2026-12-24) gave `unknown_outputs = 0`. A scratch variant with `last_down` and `enable` left
out of the reset gave 21.

Icarus, like Verilator under d_cosim, applies an asynchronous reset at an edge. The test therefore starts `rst_n`
unknown and gives it a falling edge. In a scratch run with `rst_n` low from time 0 the outputs were unknown at 100 ns
and reset after the first rising edge at 500 ns.

## Planted fault

`tests/faults/ctrl_top_wrap.patch` leaves the top code out of the end test, so tracking above code 511 wraps to code 0.
On a patched copy of the tree `python3 -m enkib.logic` gave `failures = 3416`, and `signoff run --only faults` on a
temporary configuration that held only this fault (2026-12-24) reported it caught by `spec:logic_bench`, 3416 against
at most 0.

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
800 um window. A block of 136 um cannot meet them alone, and they are met on the chip with its fill, so the bench prints
them as `chip_density_items` and leaves them out of `violations`. With `USE_FILL=1` the TopMetal items went and 13
were left (a scratch run of the same configuration).

Figures from `make flow` in `build/flow` (2026-12-24), with `enable` at the first reversal and the wait of 16
decisions. The whole bench took 1 min 37 s on two cores.

| Figure | Slow | Fast | Reported |
|---|---|---|---|
| violations | | | 0 |
| setup slack (ns) | 48.77 | 49.42 | 48.77 |
| hold slack (ns) | 0.346 | 0.085 | 0.085 |
| `cmp` setup, hold (ns) | 2.642, -0.152 | 1.146, -0.002 | 2.642, -0.002 |
| `rst_n` setup, hold (ns) | 0.744, -0.402 | 0.370, -0.109 | 0.744, -0.109 |
| clock to `code`, maximum and minimum (ns) | 1.130, 0.826 | 0.475, 0.347 | 1.130, 0.347 |
| clock to `lock`, maximum and minimum (ns) | 0.832, 0.739 | 0.352, 0.313 | 0.832, 0.313 |
| clock to `enable`, maximum and minimum (ns) | 0.814, 0.727 | 0.345, 0.309 | 0.814, 0.309 |

| Layout | Value |
|---|---|
| cells, fill left out | 263, of which 31 flip-flops |
| cell area | 3728.6 um² |
| core area | 11278.3 um² |
| die area | 20236 um² |

Before this change (249 cells, 25 flip-flops) the same bench gave setup slack 48.77 ns and hold slack 0.094 ns, and
`python3 scripts/flow.py` agreed with `signoff sim signoff/enkib.toml flow -j 2` to every digit printed.

The setup slack is set by the outputs' 50 ns budget, against clock-to-output paths of about 1 ns. In the run before
this change the worst hold slack at fast was a flip-flop feeding itself through one gate (`outward[2]`). In this run
the flow's own minimum-delay report (`6_finish.rpt`, without the derate) names the removal check from the
synchroniser's output to `started`, with 0.1 ns of clock uncertainty in its requirement. The path behind the derated
0.085 ns was not printed.
