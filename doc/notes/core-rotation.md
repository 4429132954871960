# Rotation of the core's unit devices

The core holds five equal unit devices, XMU0 to XMU4 in `enkib_core` (sg13_lv_nmos 100/2, ng=5, each in its own
isolated p-well with its body on its own source). `enkib_rotate` puts one of them in A's place, drain on `da` and
source on `vss`, and the other four in B's place, drains on `db` and sources on `sb`, as the one-hot inputs
`rotate0` to `rotate4` select. When the controller gives A's place to each device in turn, the tracked code averages
the core's own mismatch. Device 0 is the centre of the common centroid, and benches that do not rotate tie `rotate0`
high and the others low.

| Cell | Contents | Ports |
|---|---|---|
| `enkib_pair` | `enkib_core`, `enkib_rotate`, `enkib_core_wells` | `vg da db sb vss vdd rotate0 .. rotate4` |
| `enkib_core` (drawn) | XMU0 to XMU4, R (rppd 2/70.5) from `sb` to `vss` | `vg drain0 .. drain4 source0 .. source4 sb vss vdd` |
| `enkib_rotate` | four switches and two inverters a device | `vdd vss da db sb drain0 .. drain4 source0 .. source4 rotate0 .. rotate4` |
| `enkib_core_wells` | one `isolbox` a device, on its own source | `source0 .. source4 vss vdd` |

## Switches

| Switch | Device | Gate | On while |
|---|---|---|---|
| XSVk, source to `vss` | sg13_lv_nmos 4/0.13 | `selectk` | device k in A's place |
| XSBk, source to `sb` | sg13_lv_nmos 1.15/0.13 | `deselectk` | device k in B's place |
| XDAk, drain to `da` | sg13_lv_pmos 32/0.13, ng=8 | `deselectk` | device k in A's place |
| XDBk, drain to `db` | sg13_lv_pmos 8/0.13, ng=2 | `selectk` | device k in B's place |
| XINk/XIPk, XBNk/XBPk | inverters 1/2 and 2/4 um at L = 0.13 um | | make `deselectk` and `selectk` from `rotatek` |

In A's place a device carries I through its `vss` switch, in B's place I/4 through its `sb` switch. The `vss` switch is
four times as wide at the same L and finger width, so both drops are close and act as a common shift of VGS, which
leaves the crossing current in place. The body of each unit device is on its own source, ahead of the switch, so the
drop does not reach the body. The drain switches follow the same 4:1 rule so that A's and B's drains sit equally far
below `da` and `db`.

The first cut used thick-oxide source switches (sg13_hv_nmos 150/0.45 and 37.5/0.45 um), which for a given drop
leak the least of the kit's NMOS devices. The design is held to sg13_lv devices, rppd and cap_cmim, so the source
switches are now thin-oxide devices at their minimum length, 4/0.13 um to `vss` and 1.15/0.13 um to `sb`. From a sweep
of one 10 um device (on-resistance at ss, 1.08 V, 0 C, gate at the supply and 1 mV across it; off current at ff,
1.32 V, 105 C, gate at 0 and 50 mV across it, run on 2026-12-24):

| Device | On-resistance | Off current | Product |
|---|---|---|---|
| sg13_lv_nmos L = 0.13 um | 70 Ohm | 14 nA | 9.8e-7 V |
| sg13_lv_nmos L = 2 um | 565 Ohm | 113 nA | 6.4e-5 V |
| sg13_hv_nmos L = 0.45 um | 694 Ohm | 97 pA | 6.7e-8 V |
| sg13_hv_nmos L = 2 um | 3443 Ohm | 34 pA | 1.2e-7 V |

A longer L does not help here, because it costs more in on-resistance than it saves in leakage. Four `vss` switches
in B's place and the `sb` switch of A's device are off with V(sb) across them, and they carry that current from `sb`
to `vss` past R. So the drop d at slow and the leaked share f of I_A at fast are tied, with f·d near 3e-6 V for the
thin-oxide devices. From the table, 4 um puts d near 0.7 mV at slow and f near 3e-3 at ff 105 C (an estimate from the
table, not an operating point). The drop is common to A and B, so it shifts VG and leaves the crossing in place. It
no longer enters gm·R either, because the benches now take each device's gm against its own VGS (see below).

The operating points below are those of the thick-oxide first cut (`op` in the crossover comparator, 2026-12-24).
Operating points at the decision point, device 0 in A's place (`op` in the crossover comparator, 2026-12-24):

| Corner | Drop, A's `vss` switch | Drop, a B `sb` switch | Drain below `da` | Leakage to `vss` | Share of I_A |
|---|---|---|---|---|---|
| typical | 0.148 mV | 0.166 mV | 0.81 mV | 7.6 pA | 1.6e-6 |
| slow | 0.187 mV | 0.224 mV | 5.00 mV | 0.1 pA | 2.4e-8 |
| fast (1.32 V) | 0.195 mV | 0.213 mV | 0.53 mV | 6.4 nA | 9.3e-4 |

B's drop is 10 to 20% larger than A's because the `sb` switch has its source at V(sb) (40 to 57 mV) and its body on
`vss`.

### Capacitance added

From an AC run at 1 MHz of the pair alone at typical, each node driven in turn with the others held (schematic
junction areas, 2026-12-24):

| Node | Fixed pair | With the switches | Added |
|---|---|---|---|
| `vg` | 1970 fF | 1965 fF | none (the gates are unchanged) |
| `da` | 60 fF | 200 fF | 140 fF |
| `db` | 242 fF | 384 fF | 142 fF |
| `sb` | 2521 fF | 3265 fF | 744 fF, mostly the junctions of B's `vss` switches |

### Supply current

The gate charge of the switches is drawn from `vdd` each time the rotation advances. With `rotate` advancing every
2 us, a transient of the pair alone draws 0.21 uA on average at typical and 0.43 uA at fast (1.32 V, 105 C), against
1.4 nA with `rotate` held (2026-12-24).

## How the benches take gm·R over the rotation

`enkib.crossover` runs the ten states of rotation and chop in one ngspice run, in the controller's order: both chop
phases with device 0 in A's place, then device 1, and so on. The `rotate` and `chop` sources are changed by `alter`
between sweeps, so a mismatch sample keeps its draws.

1. Device 0 in chop phase 0 is swept over the whole window, and its decision point is found as before. Device 0 is
   then held at its own point for the figures of the fixed pair (`gmr_fixed`, `gmr_fixed_error_pct`,
   `vg_cross_fixed_mv`).
2. The nine other states are swept over ±10 mV about that point in 0.2 mV steps, each giving its own decision point.
3. The mean of the ten decision points is the point that the loop averages toward (`vg_cross_mv`).
4. Each device is held there in turn in chop phase 0, with `da` held where that device's loaded sweep had it. Each
   device's gm is dI/dVGS there with the drain held. It is read as dI/dVG and divided by dVGS/dVG, which the sweep
   gives from the device's own source node, so the source switch's drop stays out of gm. R is V(sb)/I_B from the
   same loaded sweep.
5. gm·R is the mean over the five devices of gm times R (`gmr`, `gmr_error_pct`). The typical reference is taken the
   same way.
6. The controller's rule (one tracker a chop phase, `enkib/tracking.py`) is run over the ten points on the DAC's code
   grid, and gm·R at its mean code is printed as `gmr_loop_rule_error_pct`. It holds the loop's quantisation and
   what a bang-bang loop leaves of the rotation. `within_8pct` takes the worse of the two figures.

The bench also prints `rotation_spread_lsb` (largest minus smallest of each device's mean over its two phases) and
`chop_spread_lsb` (largest difference between a device's two phases). `enkib.core` takes the same figures on the
drawn core. `powerup`, `stability` and `model_bench` keep device 0 in A's place for their DC characteristics. The
model's device sweeps take the units of `enkib_core` without the switches.

## Results

### What the switches add to gm·R

`python3 -m enkib.crossover --corner C` on the branch's base commit (fixed pair, no switches) against the rotated
pair with device 0 in A's place (`gmr_fixed`), no mismatch, 2026-12-24:

| Corner | gm·R, fixed pair | gm·R, with the switches | Change | `gmr_error_pct` before | after |
|---|---|---|---|---|---|
| typical | 1.31072 | 1.30390 | −0.52% | 0.000% | 0.000% |
| slow | 1.31229 | 1.29878 | −1.03% | +0.120% | −0.393% |
| fast | 1.29536 | 1.28906 | −0.49% | −1.172% | −1.139% |

VG at the decision point rose by 0.15 mV (typical), 0.25 mV (slow) and 0.23 mV (fast), and I_A moved by under 0.1%.
We attribute most of the change in gm·R to the switches' resistance in the measured slope: the source switch's gm·R_on and the drain
switch's g_ds·R_on, because the bench holds `da` and not the device's own drain. The other grid points of the
specification's rows, with `--vdd` and `--temp` at each process corner (res, cap and hbt as the corner has them),
follow. The worst of these points is −2.03% at ss, 1.08 V, 105 C, within the ±3% stretch bound.

| Process, supply, temperature | `gmr_error_pct` before | after | `rotation_spread_lsb` |
|---|---|---|---|
| tt, 1.08 V, 0 C | +0.132% | −0.027% | 8.3e-5 |
| tt, 1.08 V, 105 C | −1.598% | −1.887% | 8.0e-5 |
| tt, 1.32 V, 0 C | +0.691% | +0.837% | 5.4e-5 |
| tt, 1.32 V, 105 C | −1.042% | −1.013% | 5.6e-5 |
| ss, 1.08 V, 0 C | +0.120% | −0.393% | 6.0e-5 |
| ss, 1.08 V, 105 C | bench failed | −2.030% | 4.6e-5 |
| ss, 1.32 V, 0 C | +0.725% | +0.834% | 8.8e-5 |
| ss, 1.32 V, 105 C | −0.962% | −0.963% | 4.1e-5 |
| ff, 1.08 V, 0 C | +0.108% | +0.063% | 5.9e-5 |
| ff, 1.08 V, 105 C | −1.681% | −1.886% | 4.8e-5 |
| ff, 1.32 V, 0 C | +0.626% | +0.785% | 8.2e-5 |
| ff, 1.32 V, 105 C | −1.172% | −1.139% | 8.1e-5 |

`signoff run signoff/enkib_core.toml -j 2` on the drawn core with the switches (2026-12-24) passed DRC, LVS,
extraction, `core_gmr` and the planted layout fault. `core_gmr` read 0.000% at typical, −0.393% at slow and −1.140% at
fast, and the extracted figures matched the schematic's to four digits.

### Decision points over the rotation

Without mismatch, `rotation_spread_lsb` was 7.8e-5 LSB at typical, 6.0e-5 at slow and 2.0e-4 at fast, against the
own row `rotation_spread` of 0.25 LSB.

The planted fault `tests/faults/rotate_switch_narrow.patch` draws the `vss` switch of device 3 as narrow as its `sb`
switch. On a patched copy, `rotation_spread_lsb` read 2.09 LSB at typical, 2.66 at slow and 2.80 at fast (device 3's
point 0.82 mV above the others at typical), while `gmr_error_pct` hardly moved because the typical reference holds the
same fault.

### Averaging over mismatch

`python3 -m enkib.crossover --corner slow --seed N` (ss, 1.08 V, 0 C), 2026-12-24, on the first cut (thick-oxide
switches, five assignments without chop, gm read against VG):

| Seed | VG, devices 0 to 4 (mV) | Mean | Spread | `gmr_error_pct`, device 0 alone | over the rotation |
|---|---|---|---|---|---|
| 1 | 187.638, 186.869, 186.444, 186.904, 186.436 | 186.858 | 3.08 LSB | +0.919% | −0.211% |
| 2 | 186.744, 186.041, 186.854, 186.842, 187.404 | 186.777 | 3.49 LSB | −0.785% | −0.738% |
| 3 | 187.070, 187.253, 187.169, 187.232, 186.791 | 187.103 | 1.18 LSB | +0.337% | +0.375% |
| 4 | 185.542, 186.565, 187.188, 187.081, 186.744 | 186.624 | 4.21 LSB | −2.521% | −0.968% |
| 5 | 186.482, 187.406, 186.549, 187.594, 187.161 | 187.038 | 2.85 LSB | −0.289% | +0.519% |
| 6 | 187.663, 186.770, 187.649, 187.264, 187.024 | 187.274 | 2.29 LSB | +0.894% | +0.332% |
| 7 | 187.197, 186.850, 186.415, 186.384, 186.243 | 186.618 | 2.44 LSB | −0.337% | −1.190% |
| 8 | 186.705, 185.751, 187.865, 186.584, 187.121 | 186.805 | 5.41 LSB | −0.053% | +0.087% |

Without mismatch the point is 186.820 mV. Over these eight samples the standard deviation of the decision point is
0.69 mV for device 0 alone and 0.23 mV for the mean of the five, and that of `gmr_error_pct` is 1.10% against 0.66%.
The rotation does not average R's mismatch or the comparator's offset, which remain in the mean.

### Other benches with device 0 in A's place

Runs of 2026-12-24 on the first cut, base commit against the rotated pair:

| Bench | Corner | Figure | Base | Now |
|---|---|---|---|---|
| `enkib.stability` | typical | `bias_phase_margin_deg` | 65.0 | 60.2 |
| `enkib.stability` | slow, fast | `bias_phase_margin_deg` | not run | 62.0, 61.7 |
| `benches/tia_recovery.sp` | typical | `residue_track_lsb`, `vg_left_window_lsb` | 0.032, 0.71 | 0.034, 2.64 |
| `benches/tia_recovery.sp` | slow | `residue_lsb`, `vg_left_window_lsb` | 0.514, 16.0 | 0.593, 26.1 |
| `benches/tia_recovery.sp` | fast, 1.08 V, 105 C | `residue_lsb`, `vg_left_window_lsb` | 0.763, 0.52 | 0.763, 0.42 |
| `enkib.powerup` | typical, shift 0 | `ready_us`, `lock_margin_us`, `gmr_error_pct` | 46.0, 7.56, −0.028 | 46.0, 8.01, −0.409 |
| `enkib.model_bench` | typical | `gmr_disagreement_pct` | not run | 0.362 |
| `enkib.supply` | typical | `idd_ua` | 37.563 | 37.568 |
| `benches/dac_dnl.sp` | typical | `dnl_max_lsb` | not run | 0.074 |

Both powerup runs track the same two codes (loop VG 127.113 mV, outputs equal to six digits). The new decision point
lies 0.16 mV above that VG, and gm·R at the loop's VG is read through the switches, so `gmr_error_pct` moves while the
outputs do not.
The larger `vg_left_window_lsb` at typical and slow (VG off at the strobe after a start at a window end) is not
explained. We guess it comes from the 744 fF added on `sb` or from the drain switches, whose resistance rises when a
large step pulls `da` or `db` low.

## Failures met

- The first cut had source switches of 100/25 um and drain switches of 8/2 um. At slow the source drop was 0.28 mV,
  the drains sat 24 mV below `da`, and gm·R read 1.27344, 2.96% under the fixed pair (`gmr_error_pct` −1.99%). We
  estimate about 2% of that as the unit's g_ds (from the loaded and held slopes) times the drain switch's resistance,
  which the held-drain slope includes. At 150/37.5 and 32/8 um the drop is 0.19 mV, the drain sits 5 mV below `da`,
  and gm·R is 1.03% under the fixed pair.
- With mismatch (seeds 1 and 6 at slow), a held sweep started on a false operating point with `sb` and the nodes of
  B's devices near −1.1 V and I_A two to ten times too large. In seed 1 the sweep left it after about 2 mV, in seed 6
  it stayed there. Every `dc` sweep starts from a fresh operating point, and dynamic gmin stepping landed there.
  `.nodeset` on the pair's nodes did not help. Source stepping alone (`gminsteps=0`) fixed both but lost the loaded
  sweep at typical, 1.32 V, 0 C and the held sweep at typical, 1.08 V, 0 C. The deck now runs a held sweep again with
  source stepping when it misses the loaded current at its point (by 1e-4) or at its first step (by 1%), and the
  measurement fails a held sweep whose current does not rise at every step.
- The base commit's crossover fails at ss, 1.08 V, 105 C ("I_A at the point moves by 4.93e+03 ppm when the drain is
  held"). We guess this is the same false operating point in its one held sweep, which has no retry. The rotated
  bench passes there.

## Thin-oxide switches

With the thin-oxide source switches at 4/0.13 and 1/0.13 um and gm taken against each device's own VGS,
`python3 -m enkib.crossover` gave, without mismatch (2026-12-24):

| Corner | `gmr_error_pct` | `gmr_loop_rule_error_pct` | `rotation_spread_lsb` |
|---|---|---|---|
| slow | −0.366% | −0.590% | 4.3e-5 |
| fast | −1.090% | −1.345% | 1.9e-5 |
| ff, 1.08 V, 105 C | −1.831% | −1.943% | 2.4e-5 |
| typical, 105 C | −1.334% | −1.849% | 3.6e-5 |

Against the thick-oxide cut, taken the same way, fast read −1.135% and ff, 1.08 V, 105 C −1.700%, so the thin-oxide
leakage costs about 0.13% at the hot, low-supply corner. An 8/2 um pair of switches stopped the typical reference's
operating point ("timestep too small") and was dropped. A planted fault with device 3's `vss` switch as narrow as its `sb` switch read 13.1 LSB at typical, with
device 3's point about 5 mV away, which is why the states are swept over ±10 mV. In the clean-clone run at 7f2ded2 the
same fault stopped the bench at slow (a held drain 12 uV off its operating point), so no figure failed. The planted
`rotate_switch_narrow` now draws that switch at half its width, and reads 4.0, 4.1 and 6.0 LSB at typical, slow and
fast (with the `sb` switches at 1.15 um, 2026-12-25).

The larger drop raised every output against 2 I_A, to 3.0, 3.3 and 3.2% (`benches/outputs.sp`, typical, slow, fast).
The output replica now has a copy of A's `vss` switch in its source, scaled to its 0.8 I_A (3.2/0.13 um, always on),
and `ratio_error_pct` reads 0.48, 0.54 and 0.30% (2026-12-24).

At a quarter of the `vss` switch's width, the `sb` switch dropped 0.963 mV against A's 0.747 mV at slow and 0.913
against 0.766 mV at typical (`op` at the decision point, device 0 in A's place, 2026-12-25), because it sits about
40 mV up on `sb` with its body on `vss`. The unequal drops moved the crossing, and the model, which describes the units
without their switches, disagreed with the transistors by 0.82% at slow in the clean-clone run at 7f2ded2. At
1.15 um the drops are 0.747 and 0.824 mV at slow, 0.766 and 0.785 mV at typical and 1.131 and 1.117 mV at fast, and
the model bench at slow reads 0.48% (`python3 -m enkib.model_bench --corner slow`, 2026-12-25). The crossover then
reads −1.82% at ss, 1.08 V, 105 C and −1.72% at ff, 1.08 V, 105 C, against −1.93% and −1.83% with 1 um.

## Open points

- The leaked share of I_A at ff 105 C is estimated near 3e-3 with the thin-oxide switches. The product of
  on-resistance and off current of the kit's thin-oxide devices does not allow both a small share and a drop well
  under 1 mV.
