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
