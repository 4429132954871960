# Crossings of the ranges

`make crossings` runs each block's shortest bench, and the crossover and powerup benches, at the two crossings that
the locked corners do not reach: slow transistors at 0 C and 1.08 V with the low resistor and capacitor (res, cap and
hbt bcs), and fast transistors at 105 C and 1.08 V with the high ones (wcs). The figures below are from that run on
2026-12-24, on the schematic with the 10/1 um latch inputs. Its full output is `build/crossings/summary.txt`.

| Bench | Figure | ss, 0 C, 1.08 V, bcs | ff, 105 C, 1.08 V, wcs | Limit |
|---|---|---|---|---|
| crossover | `vg_cross_mv` | 241.97 | 96.51 | inside 80 to 260 |
| crossover | `window_margin_lsb` | 51.3 | 47.0 | 10 |
| crossover | `gmr_error_pct` | -2.12 | -2.03 | ±5 |
| powerup, shift 0 | `gmr_error_pct` | -2.34 | -2.16 | ±5 |
| powerup, shift 0 | `ready_us` | 29.0 | 36.1 | 60 |
| powerup, shift 0 | `ripple_pct` | 0.25 | 0.07 | 1.5 |
| dac | `tau_ns` | 21.5 | 37.9 | 100 |
| dac | `lsb_mv` | 0.350 | 0.365 | |
| outputs | `compliance_pct` | 0.28 | 0.28 | 1 |
| latch | `wrong_decisions` | 0 | 0 | 0 |
| tia_recovery | `residue_lsb` | 1.19 | 0.79 | 0.02 |
| tia_recovery | `half_lsb_mv` | -0.6 | 1.2 | 10 |
| tia_recovery | `wrong_decisions` | 6 | 4 | 0 |

Every locked row holds at both crossings. The window keeps about 47 LSB to spare at each end there, so the loop locks
in the middle of its range. The TIA transient bench misses its budget here as at the locked corners, and stays on the
pending list with those figures.

In that run the TIA transient bench first stopped at the fast crossing with "timestep too small" on `vg` at 2.51 us.
The deck now sets `gmin=1e-14`, as the controller deck of the supply bench does, and the fast crossing figures above
are from the rerun with that option (`python3 -m enkib.sim benches/tia_recovery.sp --corner fast --vdd 1.08 --res wcs
--cap wcs --hbt wcs`). The option leaves the figures at slow and at fast 1.08 V unchanged to the digits printed.
