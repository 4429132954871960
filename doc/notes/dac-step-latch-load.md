# DAC step with the latch as load

`benches/dac.sp` used to step the code from 304 to 305 at every corner, with 10 fF in place of the latch on the TIA's
outputs. It now finds its corner's crossing code with a DC sweep over every code, holds the even code just below, so
that the one-LSB step moves d0 alone, and loads the TIA with the latch, clocked as in the loop: the clock rises with
each code change and falls 500 ns later.

With the latch in place the first reading of the time constant, the first time VG passes 63% of the step, gave
14.5 ns at typical, half the 29 ns of the old deck. The waveform showed why: the latch's reset at the same rising edge
kicks VG down by 0.6 mV, about 1.7 LSB, through the TIA and the core's gate-drain capacitance. VG then overshoots the
new level by 0.65 mV at 20 ns and crosses 63% on the way up long before it settles. Every later clock edge kicks VG by
about 0.2 LSB, which has gone within 100 ns.

Fix: the time constant is read as the last time before the strobe that VG lies outside 1/e of the step from its
final value. For a clean first-order step that is its time constant, and with the kick it is the time after which the
step has settled as far as one time constant would take it. The deck also prints the kick as `kick_lsb`.

Runs: `python3 -m enkib.sim benches/dac.sp --corner C`, 2026-12-24.

| Corner | step code | `tau_ns` | `kick_lsb` | `settle_lsb` at the strobe | carry settling (ns) |
|---|---|---|---|---|---|
| typical | 294 | 66.1 | 2.01 | 0.0023 | 56.6 |
| slow | 434 | 28.7 | 1.21 | 0.0029 | 52.8 |
| fast | 74 | 65.0 | 1.51 | 0.0017 | 95.7 |

Every corner holds the specification's 100 ns, and VG lies within 0.003 LSB of its final value at the strobe.

## Time constant with the latch in reset

The reading above still held the kick. The clean deck's `tau_ns` was 70.5 ns at typical and 68.9 ns at fast but
31.6 ns at slow, where the RC is largest, so the figure followed the kick and not the filter. The time constant of
the filter is now taken with the latch held in reset, and the kick is measured on its own:

- The clock is high at DC. With the code held it falls at 0.5 us and rises at 1 us, and VG is read against its
  settled value before the first edge. `vg_kick_lsb` is the largest deviation after the rising edge, in LSB, and
  `vg_kick_strobe_lsb` is what is left of it at 1.5 us, where the strobe would fall.
- The clock then stays high, and the one-LSB step comes at 2 us. `tau_ns`, `lsb_mv` and `settle_lsb` are read from
  it as before, with the final value still at 4.4 to 4.5 us (2.4 us after the step).
- From 4.5 us the clock runs as in the loop, so the carry figures are taken as before.
- `kick_lsb` is dropped. With the latch in reset it read 0.001 LSB, the wrong-way swing of a clean step.

The model's bench reads the same deck and cuts it at 4.5 us, and its patterns still match. The time constant in
the model's settling term is now the filter's own.

Runs: `signoff sim signoff/enkib.toml dac --corner C`, before the change (commit 9d81460) and after, 2026-12-24.

| Corner | `tau_ns` before | `tau_ns` after | `vg_kick_lsb` | `vg_kick_strobe_lsb` | `settle_lsb` before / after | carry settling (ns) |
|---|---|---|---|---|---|---|
| typical | 70.459 | 29.737 | 2.483 | 0.0017 | 0.0154 / 0.0132 | 77.2 |
| slow | 31.612 | 32.617 | 1.439 | 0.0017 | 0.0154 / 0.0134 | 61.1 |
| fast | 68.911 | 28.387 | 2.004 | 0.0011 | 0.0147 / 0.0125 | 88.1 |

Every corner holds the specification's 100 ns and the 80 ns budget at typical. The reset's kick is 1.4 to 2.5 LSB
a few ns after the edge and has fallen below 0.002 LSB by the strobe, inside the 0.02 LSB that a decision can bear.
The carry figures did not change (`glitch_carry_lsb` 2.62, 2.91 and 3.54 at slow, typical and fast, as before).

`python3 scripts/decks.py benches/dac.sp` (the one deck at typical, as `make decks` runs it, with the deck's own
tighter tolerances) printed all ten figures as numbers, among them `tau_ns` 28.6, `vg_kick_lsb` 2.27 and
`vg_kick_strobe_lsb` 0.0011. `signoff sim signoff/enkib.toml model --corner typical -j 1` then gave
`model.gmr_disagreement_pct` 0.363, inside 1%. The model was not run at slow or fast.
