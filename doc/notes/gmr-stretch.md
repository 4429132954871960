# gm·R against the stretch bound

The stretch bound asks for gm·R within 3% of its typical 27 C value at every corner after extraction. The sign-off
run on a clean clone (2026-12-24, `signoff run signoff/enkib.toml`, extracted core) gives −3.55% at fast, 1.08 V,
105 C, and 6 of the 27 points lie outside 3%, all at 105 C. At 0 C the error is +0.6 to +1.4%. The drift is the core's
own. With both drains held, the core alone reads −2.6 to −3.4% at 105 C.

## Attempts

1. Inversion level. The unit device was scanned from W/L = 2 to 40 with R set for 5 uA at typical, core alone with
   held drains (core-inversion-level). The error at 105 C stayed between −2.6 and −3.4%, which we read as the inversion
   coefficient not centring the drift. That reading is corrected in the last section.
2. Resistor value. A 20% change of R moves gm·R at 27 C by about 1% and leaves the drift with temperature as it
   was (same note). The reference moves with it, so nothing is gained against a bound taken from typical 27 C.
3. Body of MB on its source. In a scratch copy of the schematic the four MB copies had their bulk on `sb` instead
   of vss, which removes the slope factor from B's side of the crossing. `python3 -m enkib.crossover` on that copy,
   2026-12-24, gave the reference gm·R 1.204 (1.082 with the bulk on vss) and these errors:

| Point | Bulk on vss (sign-off run) | Bulk on `sb` (scratch) |
|---|---|---|
| fast, 1.08 V, 105 C | −3.55% | −2.62% |
| slow, 1.08 V, 105 C | −3.17% | −2.05% |
| typical, 1.08 V, 105 C | −3.34% | −2.29% |
| slow, 1.32 V, 0 C | +1.44% | +1.23% |
| typical, 1.32 V, 0 C | +1.30% | +0.97% |

The five points lie inside 3%. The other 22 points were not run. In silicon this needs MB in an isolated p-well
(nBuLay under a well ring, which the kit's LVS deck recognises), and the well's junction to the buried layer then
leaks into `sb` and loads it. We guess that this leakage is small against 5 uA at 105 C, but it was not simulated.
The drawn core is not changed in this release, so the stretch bound stays missed and listed in the pending list.

## Choosing the next core with the model

The reading of attempt 1, that the inversion coefficient does not centre the drift, was wrong. The W/L scan stopped
near an inversion coefficient of 0.16, and below that the model shows the drift shrinking. The figures below are
predictions of the model, not figures that a core has met. They come from the fits of
`signoff sim signoff/enkib.toml model --corner typical -j 1 --out build/signoff/model_typical_drift` (2026-12-24), as
listed in the error and noise model note, and are the drift from 27 to 105 C at typical, 1.2 V.

The model matches the transistors at the present core, −3.10% against −3.12% from 27 to 105 C. U_T gives −1.70% of
it and n −1.22%, with the inversion coefficient rising from 0.50 to 0.69. Lower inversion shrinks the U_T part, but
the n part stays, because n divides gm·R in weak inversion as in strong. MB's body on its own source takes n out of
B's side of the crossing. The two together bring the drift to about 1% at an inversion coefficient of 0.10 and to
0.6% at 0.05.

| Inversion coefficient at 27 C | MB's body on vss | MB's body on its source |
|---|---|---|
| 0.50 (present, 0.59 with the body on the source) | −3.10% | −2.05% |
| 0.16 | −2.45% | −1.31% |
| 0.10 | −2.14% | −0.98% |
| 0.05 | −1.77% | −0.58% |

The review's decomposition of the same typical fits gave −2.2% at 0.11 and −1.8% at 0.05 with the body on vss, in
line with these. The lower levels take I_spec of both fits up by 2.8 to 9.6 times with R held, as a wider unit
device would. The row at 0.16 was worked out with the model's functions on the run's rounded typical fits (n, m,
I_spec, V_T0 and R of the error and noise model note) and not printed by the bench. The slow and fast runs give the
same picture within 0.1% (error and noise model note). The next core is therefore to sit in weak inversion with MB in
an isolated p-well and its body on its source. The window must move with the lower VG. Whether the stretch bound is
then met is to be shown by the transistor benches at every corner, supply and temperature. The well's leakage into
`sb` at 105 C is not in the model.

## Isolated-well route, attempt 1: W 100 um, L 2 um, each unit in its own p-well

Each of the five unit devices (MA and the four copies of MB) is now W 100 um, L 2 um (five 20 um fingers), in an
isolated p-well of its own (the kit's `isolbox`: nBuLay under an n-well ring on vdd), MA's body on vss and each
MB's body on `sb`. R stays about 9.1 kOhm, so I_A falls to 4.9 uA at typical and the crossing moves to an inversion
coefficient of 0.11. The DAC window moved down to 5 to 205 mV with it.

A probe of the bare pair (both drains held at 0.6 V, scratch decks, 2026-12-24) put the worst locked point at
−1.57% and the worst crossing at −2.23%. With the whole comparator (`python3 -m enkib.crossover`, schematic core with
the wells' junctions beside it, 2026-12-24):

| Point | gm·R error | VG (mV) |
|---|---|---|
| typical, 1.2 V, 27 C | 0 (reference, gm·R 1.3107, I_A 4.87 uA) | 127.1 |
| slow, 1.08 V, 0 C | +0.12% | 186.6 |
| slow, 1.08 V, 105 C | −1.57% | |
| ss, res bcs, 1.08 V, 0 C | −0.68% | 193.3 |
| ss, res bcs, 1.08 V, 105 C | −2.60% | 107.3 |
| fast, 1.08 V, 105 C | −1.68% | 30.8 |
| ff, res wcs, 1.32 V, 105 C | −0.19% | 17.2 |
| ff, res wcs, 1.08 V, 105 C | −0.69% | 21.1 |

The old core's worst point, fast at 1.08 V and 105 C, moved from −3.55% to −1.68%. The worst crossing is now ss with
the low resistor at 105 C (−2.60%), inside 3%. The lowest crossing, 21.1 mV at ff with res wcs, keeps 41 LSB above
the window's low end. The drawn core gave `core_gmr` of 0.0% at typical, +0.12% at slow and −1.17% at fast
(`signoff run signoff/enkib_core.toml -j 1`, 2026-12-24, SIGNOFF PASS, against −3.19% at fast before).

The model (`python3 -m enkib.model_bench --corner typical`, 2026-12-24, schematic core) puts the drift from 27 to
105 C at −1.29%, with U_T −0.88%, I_spec −0.23%, the drain's pull on MB's V_T −0.21%, n −0.04%, R +0.05% and m +0.04%,
and the inversion coefficient rising from 0.110 to 0.148. The n term, −1.22% on the old core, is gone with MB's body
on its source, as predicted.

The 27 points of the stretch bound are judged by the sign-off run in CI and listed in the crossings note. The
isolbox junctions are not extracted, so every bench that uses the core places the kit's `isolbox` for the five wells
beside it (`design/enkib_core_wells.spice`, sized as drawn). The crossover runs above include their leakage into `sb`
at 105 C; no run without them was made to size its share.

All 27 points of the stretch bound on the schematic core (`python3 -m enkib.crossover --corner C --vdd V --temp T`,
2026-12-24), gm·R error against typical 27 C:

| Corner | 1.08 V, 0 / 27 / 105 C | 1.2 V, 0 / 27 / 105 C | 1.32 V, 0 / 27 / 105 C |
|---|---|---|---|
| typical | +0.13 / −0.30 / −1.60% | +0.43 / 0 / −1.30% | +0.69 / +0.26 / −1.04% |
| slow | +0.12 / −0.31 / −1.57% | +0.45 / +0.02 / −1.24% | +0.71 / +0.30 / −0.96% |
| fast | +0.11 / −0.34 / −1.68% | +0.39 / −0.06 / −1.41% | +0.63 / +0.18 / −1.17% |

The worst point is −1.68% at fast, 1.08 V, 105 C, and every point lies inside 3% on this first attempt of the route.
