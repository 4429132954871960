# gm·R against the stretch bound

The stretch bound asks for gm·R within 3% of its typical 27 C value at every corner after extraction. The sign-off
run on a clean clone (2026-12-24, `signoff run signoff/enkib.toml`, extracted core) gives −3.55% at fast, 1.08 V,
105 C, and 6 of the 27 points lie outside 3%, all at 105 C. At 0 C the error is +0.6 to +1.4%. The drift is the core's
own. With both drains held, the core alone reads −2.6 to −3.4% at 105 C.

## Attempts

1. Inversion level. The unit device was scanned from W/L = 2 to 40 with R set for 5 uA at typical, core alone with
   held drains (core-inversion-level). The error at 105 C stayed between −2.6 and −3.4%, so the inversion
   coefficient does not centre the drift.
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
