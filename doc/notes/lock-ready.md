# Lock that means the outputs are valid

Until this change the controller raised `enable` with the first lock, so the track switch closed only then and the
discharged 6 pF output filter pulled VG down by 8 to 11 LSB after `lock` was already high. `lock` rose 9 to 12 us
before the outputs were within 1.5% of their final value.

Now `enable` rises when the search ends, which closes the track switch and releases the outputs, and `lock` first
rises at a reversal of tracking no earlier than `SETTLE_CYCLES` decisions later. `powerup` prints `enable_us`,
`vg_switch_step_lsb` (the largest move of VG within 500 ns of the switch closing, in LSB) and `lock_to_ready_us`
(ready less the last rise of lock), which the row `lock_means_ready` holds at 0.

## First cut: ten decisions

With `SETTLE_CYCLES` = 10, `python3 -m enkib.powerup --corner C --set window_shift=0` (2026-12-24) gave:

| Corner | enable (us) | VG step at the switch (LSB) | lock (us) | ready (us) | lock to ready (us) |
|---|---|---|---|---|---|
| typical | 27.0 | −10.0 | 38.0 | 38.0 | 0 |
| slow | 27.0 | −13.9 | 38.0 | 38.7 | 0.73 |
| fast | 27.0 | −5.8 | 38.0 | 38.0 | 0 |

At slow the outputs were still outside their 1.5% band 0.73 us after lock rose. The pull at slow is the largest,
because VG and with it the charge that the filter takes are largest there, and the loop climbs back one LSB a
decision while the filter charges with its 1.5 us.

## Fix: twelve decisions

With `SETTLE_CYCLES` = 12 the same bench at slow gave lock and ready both at 40.0 us at window shift 0 and 0.5 (VG
step −13.9 and −12.9 LSB), so lock to ready is 0. After the outputs' references were enlarged, the same bench at
window shift 0 gave lock and ready both at 40.0 us at typical, slow and fast, with VG steps of −10.1, −14.0 and
−5.8 LSB and ripple of 0.48, 0.19 and 0.16%. The sign-off run holds every corner at the four window shifts.

Ready is now about 40 us at every corner, within the 60 us row but above the 35 us that we aimed at. Precharging
the output filter while the search runs would remove most of the pull and the wait, and is not built yet.
