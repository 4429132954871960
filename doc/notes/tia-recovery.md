# Recovery of the comparator at the strobe

`benches/tia_recovery.sp` drives VG through 10 kOhm into the core, comparator and bias, with the latch of `design/enkib_latch.spice` on the outputs, clocked so that it decides 500 ns after each code change. It finds the crossing of its own corner with a DC sweep, then starts VG either 16 LSB on the other side of the crossing (well past the linear range of the clamp) or at the far end of the window, steps it to 1 LSB or half an LSB past the crossing, and reads `outp - outn` at the falling clock edge. The residue is the difference from the settled value, in LSB of output.

| figure | ss, 1.08 V, 0 C | ff, 1.08 V, 105 C | limit |
|---|---|---|---|
| crossing (mV) | 232.7 | 110.6 | |
| output for 1 LSB, settled (mV) | 20.4 | 15.7 | |
| residue_lsb, from 16 LSB | 3.10 | 1.21 | 0.02 |
| half_lsb_mv, from 16 LSB | -50.2 | -7.8 | 10 |
| residue_window_lsb, from the window end | 14.4 | 0.97 | |
| half_lsb_window_mv | -273 | 0.10 | |
| VG left at the strobe, from 16 LSB (LSB) | 1.01 | 0.05 | |
| wrong latch decisions of 8 | 6 | 3 | 0 |

Runs: `python3 -m enkib.sim benches/tia_recovery.sp --corner slow` and `--corner fast --vdd 1.08`. At typical the same bench gives a residue of 3.4 LSB and 6 wrong decisions of 8.

With a 20 fF stand-in in place of the latch (a scratch copy of the bench, same corners), the residue from 16 LSB is 1.0 LSB at slow and 0.62 LSB at fast, and half an LSB gives 6.6 and 3.2 mV of the right sign. From the far end of the window the slow corner still reads the wrong sign at half an LSB.

The latch input, about 285 fF on each side, is the first cause (see tia-latch-load). Behind it the drift of the bias after a step lifts the output common mode and disturbs VG (see tia-load-topology). The comparator does not meet the recovery budget.

## With the smaller latch input

The latch inputs were then cut from 20/1 um to 10/1 um, with 72 to 148 fF on each input (see latch-offset). The same
bench, `python3 -m enkib.sim benches/tia_recovery.sp --corner slow` and `--corner fast --vdd 1.08`, then gives:

| figure | ss, 1.08 V, 0 C | ff, 1.08 V, 105 C | limit |
|---|---|---|---|
| output for 1 LSB, settled (mV) | 20.4 | 15.7 | |
| residue_lsb, from 16 LSB | 1.10 | 0.74 | 0.02 |
| half_lsb_mv, from 16 LSB | -7.7 | 1.9 | 10 |
| residue_window_lsb, from the window end | 11.6 | 0.97 | |
| VG left at the strobe, from 16 LSB (LSB) | 0.77 | 0.04 | |
| wrong latch decisions of 8 | 6 | 4 | 0 |

Three changes have now been tried against this budget: the NMOS load taken at the clamp midpoint instead of a
mirror (see tia-load-topology), a 20 fF stand-in for the latch, and the smaller latch input. None meets 0.02 LSB from
a saturated start. The closed loop is not held back by it while tracking, where successive codes are one LSB apart
and the TIA stays in its linear range: every `powerup` run of the locked corners and shifts dithers between two
codes. The drift of the bias after a large step, which lifts the output common mode and disturbs VG through the
core's gate-drain capacitance, is the next cause to remove.

## Cause

The earlier guess, the drift of the bias after a large step, is not the first cause. The bench now also prints the
time constant of the TIA's differential output at the decision point, from an ac run with a differential test
current into the core drains and the latch in reset, as it is from each code change until the strobe. At slow
(`python3 -m enkib.sim benches/tia_recovery.sp --corner slow`, 2026-12-24) it gives `tau_output_ns` = 211 and
`transresistance_mohm` = 2.08, differential. The clamp's 1.04 MOhm a side works into about 200 fF of latch input,
kickback copies and wiring, a single pole near 755 kHz. From a start 16 LSB away, 0.02 LSB at the strobe 500 ns later
needs a time constant below about 74 ns, so the residue of 1.10 LSB follows from that pole alone.

The loop shows the same memory. In the `powerup` run at typical, window shift 0 (`python3 -m enkib.powerup --corner
typical --set window_shift=0`, 2026-12-24), the bit-5 trial at code 288, six codes below the crossing, is decided as
above it after the trial at 320. The search ends at 287 and tracking climbs eight cycles to 295 before lock rises at
36 us. While tracking, the code then cycles 293, 294, 295, 294, which is three codes, not two.

The redesign (a preamplifier of low input capacitance ahead of the latch, or a lower transresistance with a tighter
clamp) changes the comparator's architecture, so it waits until the specification stands. The locked loop rows are
met with the comparator as it is.

## Attempt 4: a shorter clamp

Three changes came before this one: the NMOS load at the clamp midpoint, a 20 fF stand-in for the latch, and the
smaller latch input. The fourth cut each of the six clamp devices XMKP1 to XMKN3 in `design/enkib_tia.spice` from
9 um to 3 um long, a third of the stack's length, to lower the transresistance and with it the output pole. The
bias and its clamp replica were left as they are, so `vbnc` did not move. Runs:
`python3 -m enkib.sim benches/tia_recovery.sp --corner slow` and `--corner fast --vdd 1.08`, 2026-12-24.

| figure | ss, 1.08 V, 0 C, before | ss, after | ff, 1.08 V, 105 C, before | ff, after | limit |
|---|---|---|---|---|---|
| `transresistance_mohm`, differential | 2.08 | 1.36 | | 0.92 | |
| `tau_output_ns` | 211 | 130 | | 94.6 | |
| output for 1 LSB, settled (mV) | 20.4 | 13.4 | 15.7 | 9.9 | |
| `residue_lsb`, from 16 LSB | 1.10 | 0.58 | 0.74 | 0.31 | 0.02 |
| `half_lsb_mv`, from 16 LSB | -7.7 | 0.99 | 1.9 | 3.19 | 10 |
| `residue_window_lsb`, from the window end | 11.6 | 6.21 | 0.97 | 0.95 | |
| wrong latch decisions of 8 | 6 | 6 | 4 | 3 | 0 |

The "before" figures at slow are those of the sections above. The fast corner's time constant was not run before.

The transresistance fell by a third, not by the factor of three in length. The rest of the output conductance (our
guess: the load stack and the cascodes, not split by a run) then sets more of it. The output pole moved from 211 to
130 ns at slow, still well above the 74 ns that a start 16 LSB away needs, and the residue halved without coming
near 0.02 LSB. The output for 1 LSB shrank in step with the transresistance, so the same change cuts the latch's
input signal. It does not meet, and the circuit was left as it was. The `crossover` bench was not run with it.

A transresistance low enough for 74 ns would leave about 7 mV for 1 LSB at slow. We expect that an equalising
switch across the outputs, released before the strobe, would need a timing signal that the latch's clock does not
give, since the clock falls at the strobe itself. That is a guess, and it was not tried.

## Attempt 5: a buffer ahead of the latch

The fifth change leaves the first stage as it was and puts a buffer between it and the latch, inside
`design/enkib_tia.spice` with the block's ports unchanged. The clamp now works into nets of its own (`stagep`,
`stagen`), and a PMOS pair (6/1 um) on a tail taken from `vbp` (5/9 um, an eighth of a source, 1.2 uA at typical)
drives `outp` and `outn` through NMOS diode loads (3/6 um). The pair crosses over, so the comparator keeps its sign.
The latch's 72 to 148 fF now sit on the diode loads instead of the clamp's megohm. The gain from the first stage to
the latch is 1.3 to 1.4.

The latch input sits at 0.27 V at typical, 0.30 V at slow and 0.21 V at ff, 1.08 V, 105 C at the crossing
(`benches/tia_dc.sp`, `latch_cm_v`). The latch was characterised from 0.3 V up, so a scratch copy of
`benches/latch.sp` with 0.2 V in place of 0.3 V was run at typical, slow and fast 1.08 V: no wrong decision of 16,
and 13, 48 and 19 ns of delay.

The bench needed two changes first. With the weak-inversion core the crossing at ff, 1.08 V, 105 C lies at 30.8 mV,
below the 50 mV at which the coarse sweep started, so the bench found no crossing there. The sweep now starts at
5 mV, the low end of the window. The bench also gained a tracking step (cases 8 and 9): VG starts half an LSB on
one side of the crossing and steps to half an LSB on the other, as the locked loop does. `residue_track_lsb` is the
worse of the two.

Runs: `python3 -m enkib.sim benches/tia_recovery.sp --corner slow` and `--corner fast --vdd 1.08`, 2026-12-24, on
the weak-inversion core. "Before" is the comparator without the buffer, run with the same bench.

| figure | ss, 1.08 V, 0 C, before | after | ff, 1.08 V, 105 C, before | after | limit |
|---|---|---|---|---|---|
| `tau_output_ns` | 214 | 98.4 | 164 | 80.2 | |
| `transresistance_mohm`, to the latch input | 2.10 | 2.75 | 1.49 | 2.12 | |
| `lsb_mv`, output for 1 LSB, settled | 30.0 | 39.0 | 24.5 | 34.6 | |
| `residue_lsb`, from 16 LSB | 0.84 | 0.52 | 0.79 | 0.76 | 0.02 |
| `half_lsb_mv`, from 16 LSB | 0.67 | 9.77 | 2.50 | 4.19 | 10 |
| `residue_track_lsb`, one tracking step | 0.113 | 0.031 | 0.076 | 0.026 | |
| `residue_window_lsb`, from the window end | 7.6 | 7.4 | 0.99 | 1.01 | |
| `vg_left_lsb`, from 16 LSB | 0.23 | 0.96 | 0.04 | 0.04 | |
| wrong latch decisions of 10 | 6 | 4 | 3 | 2 | 0 |

At typical (`--corner typical`) the same bench gives `residue_lsb` 0.80 before and 0.68 after, `residue_track_lsb`
0.102 and 0.032, and 6 and 4 wrong decisions of 10. Every decision from 16 LSB and from the tracking step is now
right at all three corners, and the remaining wrong decisions all come from the ends of the window.

The tracking step separates memory from the rest. Memory reads low after a start below the crossing and high after
a start above it, so it is half the difference of the two errors. What the two errors share is an offset of the
strobed value against the DC sweep with the same sign either way, which no earlier decision can cause.

| tracking step, in LSB | ss, before | ss, after | ff, before | ff, after |
|---|---|---|---|---|
| memory, half the difference | 0.100 | 0.0002 | 0.058 | 0.0079 |
| common part, half the sum | 0.012 | 0.031 | 0.018 | 0.019 |

The same bench with the clock held high, so that the latch never decides (a scratch copy at slow with an earlier cut
of the buffer), gave the same errors to within 0.01 mV, so the common part does not come from the latch.

### The loop

`powerup` at typical, with the codes read from VG half a microsecond after each rising clock edge over the last
20 us (a scratch script on the run's raw file), 2026-12-24:

| window shift | codes before | codes after | `ripple_pct` before | after | `ready_us` after | `gmr_error_pct` after |
|---|---|---|---|---|---|---|
| 0 | 2 | 2 | 0.297 | 0.291 | 40.0 | -0.004 |
| 0.25 | 2 | 2 | 0.297 | 0.291 | 40.0 | 0.258 |
| 0.5 | 3 (0, 1, 2, 1) | 2 | 0.698 | 0.291 | 40.0 | 0.515 |
| 0.75 | 2 | 2 | 0.285 | 0.279 | 40.0 | -0.257 |

On the weak-inversion core the three-code cycle no longer shows at shift 0, but it does at shift 0.5, where ripple
was 0.70%. With the buffer every shift tracks two codes. At slow, window shift 0 (`python3 -m enkib.powerup --corner
slow`), both track two codes, with `ripple_pct` 0.264 before and 0.261 after and `ready_us` 40.0.

### What is left

The saturated start still misses 0.02 LSB by a factor of 25 to 40. Scratch copies of the bench with the bias nodes
held by ideal sources at their settled values, run on an earlier cut of the buffer, show where it comes from.

- At fast, with `vbp`, `vbpc` and `vbnc` held, the output from 16 LSB settles to 0.002 LSB by the strobe. Holding
  `vbp` alone gives the same, and holding `vbnc` alone changes nothing. After the step `vbp` lags the core by about
  150 ns, so the sources carry the old current. The output creeps for a microsecond while the core's differential
  current has already settled. Our reading, not split by a run: the excess common-mode current charges the load
  gates (about 560 um2) through the clamp halves, and a weak-inversion triode half carrying that current has a much
  lower differential resistance, so the transresistance sags until the common mode has settled. The common part of
  the tracking step would come from the same sag.
- At slow, VG itself is left 0.96 LSB off at the strobe. In a probe of the slow case without the latch, `da` and
  `db` rose by 100 to 140 mV and came back over about 700 ns, and `vbpc` swung between 134 and 176 mV. We take the
  cause to be the cascodes leaving saturation while one side of the first stage sits clamped near 0.6 V, and the
  drain swing reaching VG through the core's gate-drain capacitance. This is a guess from the waveforms.
- A scratch copy of the bias with XMRP and XMPD twice as wide, which doubles the current of the `vbp` diode and
  costs about 6 uA, gave `residue_lsb` 0.69 at fast and 0.43 at slow, with VG left 3.8 LSB at slow behind the
  larger gate of XMRP. A faster `vbp` bought with current does not reach the budget.

Both causes sit in the bias and the first stage's large-signal range, not at the latch, and the buffer removes
neither. The next step is a bias whose `vbp` follows VG within a few tens of nanoseconds, or a load gate that is
not charged through the clamp.

### Convergence

Two cuts of the buffer broke `crossover`'s held-drain sweep at slow ("Transient op failed, timestep too small",
through `python3 -m enkib.stability --corner slow`): the pair's wells on its tail, and diode loads of 2/8 um. The
wells now sit on vdd, which costs about 50 mV of the tail's headroom, and the loads are 3/6 um. With them the
crossover runs at typical and fast and the stability run at slow all find their points. The cause inside ngspice was
not found, so another change to the buffer can bring the failure back.

### Cost

- Supply at typical (`python3 -m enkib.supply --corner typical`): 43.08 uA before, 44.33 uA after, 0.17 uA under the
  44.5 uA held for this IP. The TIA with the core draws 20.33 uA against 19.10 before (`benches/tia_dc.sp`,
  `idd_tia_ua`), 0.33 uA over its 20 uA budget. The bias is unchanged at 6.90 uA.
- Stability at slow (`python3 -m enkib.stability --corner slow`): the `cm` loop's margin rose from 52.5 to 69.3
  degrees now that the latch no longer loads the clamp, and the `bias` loop's fell from 73.5 to 66.2 degrees. The
  worst loop is now `bias` at every corner: 64.7 degrees at typical and 66.2 at fast (`--corner typical` and
  `--corner fast`, not run before the change). The buffer closes no loop of its own.
- Headroom at slow: the buffer's tail keeps 44 mV of saturation margin (`buffer_tail_margin_mv`), 183 mV at typical.
- Offset: the pair (6 um2 a device) and its loads (18 um2) give about 0.9 mV each by the kit's constants, about
  1.1 mV of sigma at the buffer input with the loads divided by the gain. This is a hand estimate, not a run. On
  the first stage's 2.1 MOhm at slow it is about 0.5 nA, or 4% of an LSB. The mismatch run was not made here.
