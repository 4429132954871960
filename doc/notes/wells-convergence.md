# Operating point with the wells' junctions

The isolated-well core places the kit's `isolbox` for each of its five wells beside it in every bench. Two benches
then failed at slow (ss, 1.08 V, 0 C) on the schematic, 2026-12-24:

- `benches/dac.sp` stopped at its first operating point, at code 0, with "Transient op failed, timestep too small"
  and ngspice naming the `dincaparea` diode of MA's well (`xwells.xwa`). The same deck without the wells found its
  operating point, though only through transient op.
- The model bench's comparator deck stopped in the same way for mismatch seed 12 at slow, again on MA's well diode.

We guess that the reverse-biased junction diodes, with saturation currents down to 1e-25 A, leave the Newton steps
of gmin and source stepping too little to hold on to in these large decks. No run has shown the mechanism. The fix
starts the comparator near its answer: `.nodeset` on `da`, `db`, `outp`, `outn`, `sb`, `vbp`, `vbpc` and `vbnc`, as
`benches/outputs.sp` already had. It went into `benches/dac.sp` and into the comparator of `enkib/crossover.py`,
which the model bench also uses. With it, both decks ran at slow (`python3 -m enkib.sim benches/dac.sp --corner slow`,
`python3 -m enkib.model_bench --corner slow`, 2026-12-24).

## A crossing on nothing

Once the DAC bench ran at slow, it found its crossing at the window's low end. Its DC sweep over the codes showed the
comparator's outputs crossing between codes 0 and 16, where both devices carry picoamperes at 0 C, and the real
crossing near code 465. `meas ... cross=1` took the first. The bench now takes the last rising crossing, which gave
step code 464 at slow. `measure.crossing` in the Python benches already fails on more than one crossing, so it needed
no change.

## The wells on the rotated units

With the rotation, each well sits on its own unit's source (`source0` to `source4` inside `enkib_pair`), behind a
switch to `vss` or `sb`. The model bench then stopped at typical in its mismatch sample 2 ("Transient op failed,
timestep too small", with the trouble on the isolbox diode of unit 0's well at the sweep's first point,
`python3 -m enkib.model_bench --corner typical`, 2026-12-24). A copy of that deck with `.nodeset` on the five source
nodes ran. The comparator of `enkib/crossover.py` now sets them to 0 V, and `benches/dac.sp`, `benches/outputs.sp`,
`benches/output_spread.sp` and the stability bench set unit 0's to 0 V and the others' to 50 mV, next to `sb`. With
it, the model bench ran at typical, slow and fast (2026-12-24 and 2026-12-25), as did the clean-clone sign-off runs.
