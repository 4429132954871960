# Planted fault: filter resistor ten times too long

The second planted circuit fault is `tests/faults/filter_resistor_length.patch`. It types the length of the VG
filter resistor XRF in `design/enkib_filter.spice` as 160 um where 16 um is meant, so the resistor has 40 squares
(about 10 kOhm) instead of 4. The filter is not drawn, so the schematic with the slip is what every bench simulates.
Its `[[fault]]` entry in `signoff/enkib.toml` expects `spec:filter_tau` to fail.

The patch was applied to a copy of the worktree, and the copy was run with
`signoff sim signoff/enkib.toml dac --corner C -j 1` at every corner and with
`signoff sim signoff/enkib.toml model --corner typical -j 1` (2026-12-24). The clean figures are from the same
commands in the worktree on the same day. The model rows were run again with the predictive fit of the model
(`doc/notes/model.md`, run D and a patched copy of the same commit, 2026-12-24).

| Figure | Corner | Clean | With the fault |
|---|---|---|---|
| `filter_tau` row (`dac.tau_ns`, limit 100 ns) | typical | 70.459 ns | 101.154 ns, missed |
| `filter_tau` row | slow | 31.612 ns | 101.834 ns, missed |
| `filter_tau` row | fast | 68.911 ns | 97.608 ns, met |
| model filter corner (`model.filter_tau_ns`) | typical | 70.459 ns | 101.154 ns |
| model settling term (`model.spread_settling_pct`) | typical | 0.00054% | 0.00466% |
| model spread bound (`model.spread_gmr_pct`) | typical | 3.112% | 3.124% |

The row is missed at typical and slow, so the fault is caught, but only by 1 to 2%. A design change that shortens
the measured time constant can hide it again, so the margin should be checked whenever the DAC, the filter or the VG
load changes.

## Weaker slips that were tried

The filter capacitor XCF typed ten times too large (w = 258 um for 25.8 um) was run the same way and is not caught.
`dac.tau_ns` rose to 87.652 ns at typical, 96.281 ns at slow and 79.988 ns at fast, all inside the limit. The
measured time constant grows much less than the RC product. The bench takes it as the last time before the strobe
that VG lies outside 1/e of the step, and the latch's reset edge kicks VG at the same time (`kick_lsb` 1.35 at slow,
clean). With the larger capacitor the kick fell to 0.45 LSB at slow. Our guess, not yet shown by a run with the kick
removed, is that the smaller kick takes back part of the slower settling.

## After the kick was taken out of the time constant

Once `benches/dac.sp` measured the time constant with the latch in reset (see the note on the DAC step with the
latch as load), the 40-square slip was no longer a fault. `signoff sim signoff/enkib.toml dac --corner C` with the
old patch applied gave 72.3 ns at typical, 78.6 ns at slow and 70.1 ns at fast (2026-12-24), all inside the limit.
Its earlier catch at 101 ns came from the kick added to a resistor that was itself inside the specification.

The patch now draws XRF 1 um wide and 160 um long, 160 squares instead of 4. The same command with it applied gave
210.6 ns at typical, 223.0 ns at slow and 209.6 ns at fast, so the row is missed by about a factor of two at every
corner (2026-12-24). The model was not run with the new patch.
