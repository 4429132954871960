# Offsets cancelled by the loop

The comparator is chopped and the core's five unit devices are rotated, so that the tracked code settles on the
crossing free of the comparator's offset and of the core's own mismatch. The chopper (`tia-chopper`), the rotation
switches (`core-rotation`) and the controller (`controller`) each have a note of their own. This note gives what the
three do together: how the benches take gm·R, what the model predicts and what the runs show.

## How it works

- The controller toggles `chop` on every cycle and gives A's place to the next unit device every second cycle, so the
  ten states of chop phase and device repeat every 10 us.
- The chopper swaps the TIA's PMOS sources between `da` and `db` and crosses the cascode drains to the stage, so the
  loads, clamp, buffer and latch are swapped as well and only the cascodes stay unchopped. `cmp` is inverted in
  phase 1 and the controller undoes it.
- Each chop phase has a tracked code of its own, moved only by that phase's decisions. The DAC alternates between the
  two, and the outputs' filter takes their mean, in which the chopped offset cancels.
- Each tracked code sees the five devices in turn. A bang-bang code under a point that moves with the device settles
  near the median of the five points rather than their mean, so a part of the core's mismatch is left in the loop.

## How the benches take gm·R

`crossover` finds the decision point of each of the ten states in one ngspice run, holds each device's drain at the
mean of the ten points and takes its gm against its own VGS there. The figures are:

| Figure | Point | What it holds |
|---|---|---|
| `gmr_error_pct` | mean of the ten points | what chopping and rotation leave to first order |
| `gmr_loop_rule_error_pct` | the controller's rule run over the ten points on the DAC's code grid | the loop's quantisation and the median effect |
| `gmr_fixed_error_pct` | unit 0 in A's place, chop phase 0 | the pair as it was before |

`within_8pct`, which the specification's mismatch row counts, takes the worse of the first two. `powerup` takes gm·R of
unit 0 at the loop's mean VG, and without mismatch the five units give the same figure (`rotation_spread_lsb` under
2e-4 LSB).

## The model

The model bench measures, over 16 mismatch samples at its corner, the comparator's current offset in both chop phases
and each unit's VT shift at the decision point, and refers them to VG. From them `model.cancelled_offsets` predicts the
sigma of gm·R with unit 0 fixed, over the ten states, and in the loop, whose rule `enkib/tracking.py` holds for both the
model and the crossover bench. It draws 400 samples of the ten points and runs the rule over each.

## Results

Mismatch at slow, 1.08 V, over the 40 samples of the clean-clone sign-off run of 2026-12-25 at ee869e1 (crossover on
the extracted drawn cells), sigma of gm·R against typical 27 C:

| Figure | 0 C | 105 C |
|---|---|---|
| fixed pair, before (clean-clone run at 1bd11aa, without chopper or rotation) | 1.22% | 0.82% |
| fixed pair, unit 0 in chop phase 0 (`gmr_fixed_error_pct`) | 1.21% | 0.83% |
| mean of the ten states (`gmr_error_pct`) | 0.080% | 0.074% |
| the loop's rule over the ten states (`gmr_loop_rule_error_pct`) | 0.378% | 0.309% |

Every sample lies within 8% in every figure (largest 3.33%, fixed pair at 105 C). Over the 200 samples of
`make mismatch` (five seed sets of 40 on the circuits of ee869e1, 2026-12-25) the same three figures read 0.083%,
0.433% and 1.074% at 0 C and 0.071%, 0.338% and 0.723% at 105 C, against 1.09% and 0.72% for the fixed pair before
the chopper and rotation. The mean over the ten states takes
the offsets out to a sixteenth. What the loop keeps is its quantisation and what a bang-bang code leaves of the
rotation, near the 0.3% aimed at. One tracked code a chop phase and device would take the loop near the states' figure
(0.09 LSB in the study of the rule), at ten times slower tracking, which the 60 us ready row does not leave room for
today.

The model bench's predictions in the same run (16 samples at each corner's own temperature):

| Corner | Unit VT sigma | Chopped offset | Unchopped offset | Fixed | Ten states | Loop |
|---|---|---|---|---|---|---|
| typical | 0.290 mV | 0.71 LSB | 0.015 LSB | 1.00% | 0.016% | 0.40% |
| slow | 0.289 mV | 0.74 LSB | 0.018 LSB | 1.13% | 0.021% | 0.45% |
| fast | 0.293 mV | 0.68 LSB | 0.077 LSB | 0.75% | 0.062% | 0.31% |

At slow, 0 C the model gives 1.13% against 1.21% measured for the fixed pair and 0.45% against 0.38% for the loop. It
gives 0.021% for the mean of the ten states, a quarter of the 0.080% measured. The model keeps only first-order terms,
and we guess that the rest is second order (the units' gm differing at the mean point and the switches' own
mismatch), which has not been split by a run.

Without mismatch, in the same run:

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| `rotation_spread_lsb` (own row, at most 0.25) | 2.5e-5 | 5.0e-5 | 4.0e-5 |
| `chop_phase_shift` (own row, at most 0.02 LSB) | 0 | 0 | 0 |
| `chop_residue` (own row, at most 0.02 LSB) | 0.005 | 0.007 | 0.006 |
| `powerup` ripple, worst of four shifts | 0.523% | 0.482% | 0.538% |
| `powerup` rotation line (100 kHz), worst | 0.0004% | 0.0004% | 0.0005% |
| `powerup` chop line (500 kHz), worst | 0.003% | 0.003% | 0.204% |
| `powerup` ready | 48.0 us | 48.0 us | 48.0 us |
| `powerup` lock margin, least | 7.50 us | 5.07 us | 11.26 us |

`chop_phase_shift` reads 0 because the two crossings agree to the seven digits that pass between the deck's commands,
0.1 uV or 0.0003 LSB. Ripple rose from 0.21 to 0.25% before the chopper to 0.47 to 0.54%, because each tracked code
takes every second decision, so the DAC's pattern repeats every four cycles (312, 313, 313, 312 at typical), not every
two. The rotation and chop lines are small without mismatch, where the ten points coincide. At fast, window shift
0.75, the code of phase 0 dithers between 58 and 59 and that of phase 1 between 57 and 58 over the last 20 us, so the
DAC's pattern holds a 500 kHz part (0.2%) while its mean stays on 58. The crossing lies near a whole code there, and we
guess that a small difference between the phases (such as the opposite memory of the previous code in each) puts the
two codes either side of it. Ready moved from 46 to 47 us before to 48 us, because enable waits for both codes to
reverse.

The switches move the decision point only by a common drop, which VG carries. The chopper's switches moved it by at
most 0.006 LSB (`tia_dc`, the chopper note), and the rotation's by 0.75 mV at slow, common to A and B within 0.08 mV
(see the rotation note). The drop also reaches the outputs, whose replica now has a copy of A's switch.
