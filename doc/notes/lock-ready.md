# Lock that means the outputs are valid

The controller raises `enable` at the first reversal of tracking after the search. That closes the track switch and
releases the outputs, and the discharged output filter then pulls VG away by a few LSB, which the loop tracks out.
A counter of 16 decisions starts at the same reversal, and `lock` first rises at a reversal once it has run out, so at
least 17 decisions after `enable`. When `lock` drops at a window end, the counter is reloaded and waits for the first
reversal after the end before it runs again.

`powerup` prints these figures:

| Figure | Meaning |
|---|---|
| `enable_us` | last rise of `enable` |
| `lock_us` | last rise of `lock` |
| `band_us` | time from which every output stays within 1.5% of its mean over the last 20 us, with `lock` left out |
| `ready_us` | the same with `lock` high as well, the specification's ready time |
| `lock_margin_us` | `lock_us` less `band_us` |
| `lock_to_ready_us` | `ready_us` less `lock_us` |
| `vg_switch_pull_lsb` | VG at the strobe after `enable` less VG before its edge, with the code's own step taken out |
| `vg_switch_step_lsb` | largest move of VG within 500 ns of that edge |
| `tracking_codes` | codes visited at the strobes of the last 20 us |

The bench fails when `lock` is low at the end of the run. The row `lock_means_ready` holds `lock_to_ready_us` at 0
and the row `lock_margin` holds `lock_margin_us` at 2 us or more, both at every corner and window shift. Note that
`lock_to_ready_us` is 0 for any positive margin, because ready counts a low `lock` as out of band, so only
`lock_margin_us` shows how close the two are. `vg_switch_step_lsb` also holds the tracking step and the latch's reset
kick that come with the same clock edge, which is why the pull is read at the next strobe.

## Runs

`python3 -m enkib.powerup --corner C --set window_shift=S` (2026-12-24), W 100 um, L 2 um core, window 5 to 205 mV:

| Corner | Shift | enable (us) | band (us) | lock (us) | ready (us) | margin (us) | pull (LSB) | peak over final |
|---|---|---|---|---|---|---|---|---|
| typical | 0 | 29.0 | 38.55 | 46.0 | 46.0 | 7.46 | −5.05 | 1.0015 |
| typical | 0.25 | 29.0 | 38.55 | 46.0 | 46.0 | 7.46 | −5.05 | 1.0015 |
| typical | 0.5 | 29.0 | 38.81 | 47.0 | 47.0 | 8.20 | −5.05 | 1.0035 |
| typical | 0.75 | 29.0 | 38.42 | 46.0 | 46.0 | 7.58 | −5.06 | 1.0014 |
| slow | 0 | 30.0 | 41.46 | 47.0 | 47.0 | 5.54 | −7.64 | 1.0013 |
| slow | 0.25 | 30.0 | 42.31 | 47.0 | 47.0 | 4.69 | −7.65 | 1.0013 |
| slow | 0.5 | 30.0 | 42.49 | 47.0 | 47.0 | 4.51 | −7.65 | 1.0013 |
| slow | 0.75 | 30.0 | 42.69 | 48.0 | 48.0 | 5.31 | −7.65 | 1.0032 |
| fast | 0 | 29.0 | 34.43 | 46.0 | 46.0 | 11.57 | −0.94 | 1.0012 |
| fast | 0.25 | 29.0 | 34.56 | 46.0 | 46.0 | 11.45 | −0.95 | 1.0012 |
| fast | 0.5 | 29.0 | 34.43 | 46.0 | 46.0 | 11.57 | −1.01 | 1.0013 |
| fast | 0.75 | 29.0 | 34.43 | 46.0 | 46.0 | 11.57 | −1.01 | 1.0013 |

`lock_to_ready_us` was 0 in every run. At the two extreme crossings, 1.08 V and 105 C at window shift 0, the same
bench gave:

| Crossing | enable (us) | band (us) | lock (us) | ready (us) | margin (us) | pull (LSB) | peak over final |
|---|---|---|---|---|---|---|---|
| ss, res, cap and hbt bcs | 29.0 | 36.50 | 46.0 | 46.0 | 9.50 | −4.01 | 1.0012 |
| ff, res, cap and hbt wcs | 30.0 | 37.20 | 48.0 | 48.0 | 10.80 | −0.89 | 1.0022 |

The slow and cold crossing (ss, bcs, 1.08 V, 0 C) gave `enable` at 32.0 us, band 40.85 us, `lock` and ready at
50.0 us, a margin of 9.15 us and a peak of 1.0045, the latest ready of these runs.

The smallest margin is 4.5 us, at slow, which has both the largest pull (−7.65 LSB) and the slowest output filter
(rppd at wcs). The crossings, with bcs resistors or a low VG, keep 9 us or more. `make crossings` prints the margin at
the two extreme crossings in its own table.

## Window after reset

The window's reference may come up late. In `powerup` with `--set window_delay_us=30 --set stop_us=600` at typical,
shift 0 (the review case `window_after_reset_typical` of `make crossings`, 2026-12-24), the window rises from 0 V at
30 us. The search ran on a dead window, found VG below the crossing at every trial and ended at code 511 with no
reversal, so the outputs stayed off (under 0.04 uA each) while tracking walked down from 511 to 312 at one LSB a
decision. `enable` rose at 231.0 us, `lock` and ready at 248.0 us, with a margin of 7.33 us and a peak of 1.0015 times
the final current. The port tables state that the window must be valid before `rst_n` rises.

## Earlier failures

With `enable` at the end of the search and a wait of ten decisions from there, slow gave `lock` at 38.0 us and ready
at 38.7 us (2026-12-24). Twelve decisions closed that in the same bench, but the
statement here that the sign-off run held every corner at the four window shifts named no run, and it did not show a
margin, because `lock_to_ready_us` is 0 whatever the margin. The design review read the sign-off run's waveforms and
found the outputs entering their band 0.12 to 0.47 us before `lock` at slow. It also found that `enable` turned the
outputs on at code 511 after a search on a dead window, and that the wait was not reloaded after a window end.

Fix: `enable` moved to the first reversal, the wait became 16 decisions counted from there, and it is reloaded at a
window end. The controller grew from 249 to 263 cells. `python3 -m enkib.supply --corner typical` with the cells
synthesised again (2026-12-24) gave 43.15 uA, of which the controller draws 1.11 uA. Ready moved from about 40 us to 46 to 48 us, 2 to 3 us for the later `enable` and 4 us for the longer
wait. Precharging the output filter while the search runs would remove most of the pull and could bring ready toward
the 35 us aim. It needs a change to the outputs block and has not been built or run.
