# Crossings of the ranges

`make crossings` runs each block's shortest bench, and the crossover and powerup benches, at the two crossings that
the locked corners do not reach: slow transistors at 0 C and 1.08 V with the low resistor and capacitor (res, cap and
hbt bcs), and fast transistors at 105 C and 1.08 V with the high ones (wcs). It also runs `crossover` with
transistors against passives at every supply and temperature of gmr_spread (below).

The figures of the two crossings are from `python3 scripts/crossings.py crossings --jobs 4` on 2026-12-24, on the
schematic with gm taken at a held drain (gm-held-drain), the outputs off until the first lock, the corrected consumer
loads, and the DAC bench loaded by the latch and the outputs. Its full output is `build/crossings/summary_crossings.txt`.

| Bench | Figure | ss, 0 C, 1.08 V, bcs | ff, 105 C, 1.08 V, wcs | Limit |
|---|---|---|---|---|
| crossover | `vg_cross_mv` | 241.97 | 96.51 | inside 80 to 260 |
| crossover | `window_margin_lsb` | 51.3 | 47.0 | 10 |
| crossover | `gmr_error_pct` | -0.65 | -2.07 | ±5 |
| powerup, shift 0 | `gmr_error_pct` | -0.82 | -2.23 | ±5 |
| powerup, shift 0 | `ready_us` | 36.9 | 38.3 | 60 |
| powerup, shift 0 | `ripple_pct` | 0.27 | 0.13 | 1.5 |
| powerup, shift 0 | `peak_ratio` | 1.001 | 1.001 | |
| dac | `tau_ns` | 15.6 | 63.3 | 100 |
| dac | `settle_lsb` | 0.013 | 0.015 | |
| outputs | `compliance_pct` | 0.28 | 0.28 | 1 |
| latch | `wrong_decisions` | 0 | 0 | 0 |
| tia_recovery | `residue_lsb` | 1.31 | 0.79 | 0.02 |
| tia_recovery | `tau_output_ns` | 184 | 176 | |
| tia_recovery | `half_lsb_mv` | -0.10 | 1.21 | 10 |
| tia_recovery | `wrong_decisions` | 6 | 4 | 0 |

The table predates the W 100 um, L 2 um core and the 5 to 205 mV window, and its powerup rows also predate `enable`
at the first reversal of tracking. The powerup rows were run again after both changes with `python3 -m enkib.powerup
--set window_shift=0` and the crossing's options (2026-12-24):

| Figure | ss, 0 C, 1.08 V, bcs | ff, 105 C, 1.08 V, wcs | Limit |
|---|---|---|---|
| `gmr_error_pct` | -0.73 | -0.71 | ±5 |
| `ready_us` | 50.0 | 48.0 | 60 |
| `lock_margin_us` | 9.15 | 10.80 | at least 2 |
| `ripple_pct` | 0.90 | 0.44 | 1.5 |
| `peak_ratio` | 1.0045 | 1.0022 | |

The loop's mean VG in these runs was 193.3 mV at the cold crossing and 21.1 mV at the hot one, about 30 and 41 LSB
inside the ends of the window. In the older table every locked row held at both crossings, and the window kept about
47 LSB to spare at each end. The TIA transient bench misses its budget here as at the locked corners, and stays on the
pending list with those figures.

An earlier run of this table, before the drain was held, gave `gmr_error_pct` of -2.12 and -2.03 for crossover; the
same runs read -2.12 and -2.03 along the loaded slope, so only the method moved gm·R.

## Transistors against passives

Slow transistors are paired with res, cap and hbt bcs and fast ones with wcs, at 1.08, 1.2 and 1.32 V and at 0, 27 and
105 C. The figures are from `python3 scripts/crossings.py passives --jobs 1` on 2026-12-24, whose table is in
`build/crossings/summary_passives.txt`. Errors are against the typical 27 C value, and the loaded slope is printed by
the same runs.

| Transistors, passives | vdd (V) | temp (C) | `gmr_error_pct` | `gmr_loaded_slope_error_pct` | `vg_cross_mv` | dV(da)/dVG (V/V) |
|---|---|---|---|---|---|---|
| ss, bcs | 1.08 | 0 | -0.65 | -2.12 | 242.0 | -1.70 |
| ss, bcs | 1.08 | 27 | -1.65 | -3.57 | 227.2 | -1.86 |
| ss, bcs | 1.08 | 105 | -4.63 | -9.22 | 182.6 | -2.95 |
| ss, bcs | 1.20 | 0 | -0.38 | -0.80 | 239.9 | -1.26 |
| ss, bcs | 1.20 | 27 | -1.40 | -1.91 | 225.0 | -1.24 |
| ss, bcs | 1.20 | 105 | -4.41 | -5.19 | 180.1 | -1.24 |
| ss, bcs | 1.32 | 0 | -0.14 | -0.15 | 238.0 | -1.12 |
| ss, bcs | 1.32 | 27 | -1.19 | -1.26 | 223.1 | -1.10 |
| ss, bcs | 1.32 | 105 | -4.24 | -4.47 | 178.0 | -1.05 |
| ff, wcs | 1.08 | 0 | +2.14 | +2.27 | 162.6 | -1.00 |
| ff, wcs | 1.08 | 27 | +1.09 | +1.17 | 146.3 | -0.98 |
| ff, wcs | 1.08 | 105 | -2.07 | -2.03 | 96.5 | -0.89 |
| ff, wcs | 1.20 | 0 | +2.42 | +2.79 | 160.9 | -0.94 |
| ff, wcs | 1.20 | 27 | +1.35 | +1.67 | 144.6 | -0.92 |
| ff, wcs | 1.20 | 105 | -1.86 | -1.60 | 94.5 | -0.84 |
| ff, wcs | 1.32 | 0 | +2.67 | +3.21 | 159.4 | -0.91 |
| ff, wcs | 1.32 | 27 | +1.59 | +2.07 | 142.9 | -0.89 |
| ff, wcs | 1.32 | 105 | -1.67 | -1.25 | 92.7 | -0.82 |

Every point lies within ±5%. The low resistor at 105 C is the worst case, at -4.63% (ss, 1.08 V), which leaves only
0.37% to the limit. At slow 1.08 V 105 C with the locked res wcs the same bench reads -3.17%, so the resistor corner
alone moves gm·R by about -1.5%. Before the drain was held this point read -9.22%, because the comparator moves the
drain by 2.95 V/V there.

The margin at ss, bcs, 105 C is narrower than the spread of mismatch. Forty samples there (`python3 -m
enkib.crossover --corner slow --res bcs --cap bcs --hbt bcs --vdd 1.08 --temp 105 --seed N` for N from 1 to 40,
2026-12-24) gave -6.15 to -3.61%, with a mean of -4.61% and a sigma of 0.61%. Eleven samples fell beyond -5% and
none beyond 8%. No row asks for mismatch at this point. The mismatch row (8%, slow with res wcs) would hold here with
40 of 40.

## TIA bench option

In an earlier run the TIA transient bench stopped at the fast crossing with "timestep too small" on `vg` at 2.51 us.
The deck now sets `gmin=1e-14`, as the controller deck of the supply bench does, and the fast crossing figures above
are from decks with that option (`python3 -m enkib.sim benches/tia_recovery.sp --corner fast --vdd 1.08 --res wcs
--cap wcs --hbt wcs`). The option left the figures at slow and at fast 1.08 V unchanged to the digits printed.
