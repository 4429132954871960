# Crossings of the ranges

`make crossings` runs each block's shortest bench, and the crossover and powerup benches, at the two crossings that
the locked corners do not reach: slow transistors at 0 C and 1.08 V with the low resistor and capacitor (res, cap and
hbt bcs), and fast transistors at 105 C and 1.08 V with the high ones (wcs). It runs `powerup` once more at 1.08 V and
105 C with slow transistors and the low resistor and with fast transistors and the high resistor, for lock's margin at
the highest and lowest crossings, and `crossover` with transistors against passives at every supply and temperature of
the stretch bound (below).

Every figure here is from `python3 scripts/crossings.py --jobs 5` on 2026-12-24 at the merge of the isolated-well core,
the buffer ahead of the latch, the outputs with their own sink cascode bias and the lock wait (commit 14fe58b and the
notes after it), on the schematic with the wells' junctions beside the core. Its full output is
`build/crossings/summary.txt`.

| Bench | Figure | ss, 0 C, 1.08 V, bcs | ff, 105 C, 1.08 V, wcs | Limit |
|---|---|---|---|---|
| crossover | `vg_cross_mv` | 193.3 | 21.1 | inside 5 to 205 |
| crossover | `window_margin_lsb` | 30.0 | 41.2 | 10 |
| crossover | `gmr_error_pct` | -0.68 | -0.72 | ±3 (stretch) |
| powerup, shift 0 | `gmr_error_pct` | -0.22 | -0.67 | ±5 |
| powerup, shift 0 | `ready_us` | 46.0 | 47.0 | 60 |
| powerup, shift 0 | `lock_margin_us` | 8.53 | 10.75 | 2 |
| powerup, shift 0 | `tracking_codes` | 2 | 3 | |
| powerup, shift 0 | `ripple_pct` | 0.32 | 0.55 | 1.5 |
| powerup, shift 0 | `peak_ratio` | 1.0016 | 1.0033 | |
| dac | `tau_ns` | 23.2 | 29.1 | 100 |
| dac | `settle_lsb` | 0.016 | 0.011 | |
| outputs | `compliance_pct` | 0.46 | 0.38 | 1 |
| outputs | `ratio_error_pct` | 0.65 | 0.17 | 2 |
| latch | `wrong_decisions` | 0 | 0 | 0 |
| tia_recovery | `residue_lsb` | 0.43 | 0.78 | 0.02 |
| tia_recovery | `residue_track_lsb` | 0.035 | 0.031 | |
| tia_recovery | `tau_output_ns` | 89 | 87 | |
| tia_recovery | `wrong_decisions` | 3 | 2 | 0 |

The powerup run at the hot crossing is the margin group's run at the same point. The window keeps 30 LSB above the
cold crossing and 41 LSB below the hot one. Every row of the specification holds at both crossings, and the TIA
transient bench misses its budget from a saturated start here as at the locked corners (pending list).

## Lock's margin at the extreme crossings

| Crossing | `lock_margin_us` | `band_us` | `lock_us` | `ready_us` | `enable_us` | `peak_ratio` | `tracking_codes` | `gmr_error_pct` |
|---|---|---|---|---|---|---|---|---|
| ss, bcs, 1.08 V, 105 C | 9.65 | 36.35 | 46.0 | 46.0 | 29.0 | 1.0011 | 2 | -2.84 |
| ff, wcs, 1.08 V, 105 C | 10.75 | 36.25 | 47.0 | 47.0 | 29.0 | 1.0033 | 3 | -0.67 |

The closed loop at ss, bcs, 1.08 V, 105 C reads -2.84%, the worst closed-loop figure of these runs,
against -2.60% for the crossing alone. It lies within the stretch bound of ±3% with 0.16% to spare.

## Transistors against passives

Slow transistors are paired with res, cap and hbt bcs and fast ones with wcs, at 1.08, 1.2 and 1.32 V and at 0, 27 and
105 C, from the same run. Errors are against the typical 27 C value, and the loaded slope is printed by the same runs.

| Transistors, passives | vdd (V) | temp (C) | `gmr_error_pct` | `gmr_loaded_slope_error_pct` | `vg_cross_mv` | dV(da)/dVG (V/V) |
|---|---|---|---|---|---|---|
| ss, bcs | 1.08 | 0 | -0.68 | -2.78 | 193.3 | -2.19 |
| ss, bcs | 1.08 | 27 | -1.17 | -3.70 | 172.3 | -2.28 |
| ss, bcs | 1.08 | 105 | -2.60 | -6.85 | 107.3 | -2.76 |
| ss, bcs | 1.20 | 0 | -0.34 | -0.91 | 191.2 | -1.57 |
| ss, bcs | 1.20 | 27 | -0.82 | -1.52 | 170.0 | -1.54 |
| ss, bcs | 1.20 | 105 | -2.26 | -3.29 | 104.7 | -1.50 |
| ss, bcs | 1.32 | 0 | -0.05 | -0.06 | 189.3 | -1.39 |
| ss, bcs | 1.32 | 27 | -0.53 | -0.64 | 168.0 | -1.36 |
| ss, bcs | 1.32 | 105 | -1.98 | -2.32 | 102.4 | -1.30 |
| ff, wcs | 1.08 | 0 | +0.84 | +1.04 | 110.9 | -1.19 |
| ff, wcs | 1.08 | 27 | +0.45 | +0.57 | 89.0 | -1.17 |
| ff, wcs | 1.08 | 105 | -0.72 | -0.66 | 21.1 | -1.06 |
| ff, wcs | 1.20 | 0 | +1.10 | +1.61 | 109.2 | -1.12 |
| ff, wcs | 1.20 | 27 | +0.71 | +1.15 | 87.2 | -1.10 |
| ff, wcs | 1.20 | 105 | -0.46 | -0.10 | 19.0 | -1.00 |
| ff, wcs | 1.32 | 0 | +1.33 | +2.05 | 107.7 | -1.07 |
| ff, wcs | 1.32 | 27 | +0.94 | +1.60 | 85.6 | -1.05 |
| ff, wcs | 1.32 | 105 | -0.23 | +0.35 | 17.2 | -0.97 |

Every point lies within ±3%, the stretch bound. The low resistor at 105 C and 1.08 V is the worst case, at −2.60%
(ss), against −4.63% on the core of 50/4 devices with MB's body on vss. The lowest crossing, 17.2 mV at ff, wcs,
1.32 V, 105 C, keeps 31 LSB above the window's low end.

## Locked corners

The 27 points of the stretch bound at the locked corners (typical, slow, fast at every supply and temperature) are
in the stretch note, from `crossover` on the schematic: worst −1.68% at fast, 1.08 V, 105 C. The sign-off run in CI
judges the same points on the extracted core.

## Cases of the design review

`make review` ran in the same call. The window shifts follow the new window: 330 LSB puts the typical crossing below
it, −100 LSB puts the slow crossing above it, and −45.75 LSB puts the slow crossing between codes 510 and 511.

| Case | `ready_us` | `peak_ratio` |
|---|---|---|
| latch powering up high, slow, seed 3 | {f('review_latch_high_slow_seed3','ready_us','{:.1f}')} | {f('review_latch_high_slow_seed3','peak_ratio','{:.4f}')} |
| latch powering up low, slow, seed 3 | {f('review_latch_low_slow_seed3','ready_us','{:.1f}')} | {f('review_latch_low_slow_seed3','peak_ratio','{:.4f}')} |
| crossing between codes 510 and 511, slow | {f('review_crossing_at_top_code_slow','ready_us','{:.1f}')} | {f('review_crossing_at_top_code_slow','peak_ratio','{:.4f}')} |
| window up 30 us after the start, typical | {f('review_window_after_reset_typical','ready_us','{:.1f}')} | {f('review_window_after_reset_typical','peak_ratio','{:.4f}')} |

With the crossing below the window (typical) and above it (slow), lock never rose in 100 us, the code ended at 0 and
511, and the outputs stayed off, under 0.1 uA each, because tracking saw no reversal.

## TIA bench option

In an earlier run the TIA transient bench stopped at the fast crossing with "timestep too small" on `vg` at 2.51 us.
The deck sets `gmin=1e-14`, as the controller deck of the supply bench does.
