# Error and noise model

The model describes the core pair with the EKV charge-sheet current and solves the crossing I_A = I_B from it. It
lives in `enkib/model.py`, which runs no simulator. The bench `model` (`enkib/model_bench.py`) makes every
simulation that the model takes its parameters from, at the corner that it is given, and runs the transistor
crossing that the model is judged against.

## Equations

Each unit device carries

    I = I_spec · [F((V_P − V_S)/(m·U_T)) − F((V_P − V_D)/(m·U_T))],   V_P = (V_G − V_T0)/n

with the bulk at vss. F is the charge-sheet interpolation F = q² + q, where the normalised inversion charge q
follows from v = 2q + ln q. An ideal charge sheet has m = 1. The kit's devices show m of 1.03 to 1.06 (see below),
so the model carries it. Both drains sit above 0.6 V at every corner, so the reverse term is left out of the
crossing.

MA is one unit at V_S = 0. MB is K = 4 units whose common source sits at V_S = I_B·R, so the body effect enters
through n. The crossing is the VG at which I_A·R equals the V_S that lets four units carry I_A, found by bisection.
gm of MA there is I_spec·q/(n·m·U_T), and the figure is gm·R. In the limits the crossing gives 2(1 − 1/√K)/n in
strong inversion and ln(K)/n in weak inversion, whatever m is (`tests/test_model.py`).

The crossing and gm·R functions also take MB's body on its own source (`body_on_source`), as MB would have in an
isolated p-well. EKV takes its voltages from the body, so with the body on the source the pinch-off is
(V_G − V_S − V_T0)/n against a source at zero. n then scales V_GS, and R's voltage no longer reaches MB through n. The
limits become 2(1 − 1/√K) and ln K, free of n. MA is unchanged, because its source is on vss.

In an isolated p-well with its body on its source, MB still feels its source through its drain. Both drains are held,
so raising V_S lowers V_DS and raises V_T by sigma·V_S (the drain's pull on V_T). MB then sees V_GS less
(1 + sigma)·V_S, and the model carries 1 + sigma as the source gain. The same pull enters the source sweep of a device
with its body on vss, whose ratio of source to gate transconductance is n + sigma and whose weak-inversion source
factor is m/(1 + sigma/n). The bench measures 1 + sigma on a unit device in its own well and takes sigma out of both.

## The isolated-well core

The core of W 100 um, L 2 um units, each in its own p-well with MB's body on `sb`, was run with
`python3 -m enkib.model_bench --corner C` on 2026-12-24 (schematic core with the wells' junctions beside it). The
first runs, without the source gain, read the model 1.46 to 1.68% above the transistors at typical. The gain fitted to
a unit device in its own well is 1.0146 to 1.0221, and with it:

| Corner | Temp (C) | Model gm·R | Transistors gm·R | Difference (%) | n | m | Source gain |
|---|---|---|---|---|---|---|---|
| typical | 0 | 1.31594 | 1.31640 | −0.035 | 1.1158 | 1.0740 | 1.0146 |
| typical | 27 | 1.31031 | 1.31072 | −0.031 | 1.1194 | 1.0679 | 1.0155 |
| typical | 105 | 1.29343 | 1.29368 | −0.019 | 1.1326 | 1.0564 | 1.0178 |
| slow | 0 | 1.31133 | 1.31229 | −0.074 | 1.1177 | 1.0667 | 1.0182 |
| slow | 27 | 1.30577 | 1.30671 | −0.072 | 1.1213 | 1.0612 | 1.0193 |
| slow | 105 | 1.28918 | 1.29013 | −0.074 | 1.1344 | 1.0504 | 1.0221 |
| fast | 0 | 1.31989 | 1.31893 | +0.073 | 1.1136 | 1.0788 | 1.0119 |
| fast | 27 | 1.31427 | 1.31307 | +0.091 | 1.1173 | 1.0729 | 1.0127 |
| fast | 105 | 1.29729 | 1.29536 | +0.149 | 1.1306 | 1.0625 | 1.0146 |

The drift from 27 to 105 C splits as follows (same runs):

| Corner | U_T | n | I_spec | R | m | Source gain | All moved | IC at 27 C | IC at 105 C |
|---|---|---|---|---|---|---|---|---|---|
| typical | −0.877% | −0.041% | −0.225% | +0.053% | +0.038% | −0.214% | −1.288% | 0.110 | 0.148 |
| slow | −0.873% | −0.041% | −0.176% | +0.053% | +0.035% | −0.256% | −1.271% | 0.109 | 0.145 |
| fast | −0.874% | −0.041% | −0.253% | +0.053% | +0.034% | −0.182% | −1.292% | 0.110 | 0.149 |

Two failures of the local extraction were met on the way (same bench, 2026-12-24). At typical, it settled on n of
0.006 with MB's body on its source. It solved n by a fixed-point iteration, and the device's own n is an unstable
fixed point of that map, so the iteration ran to the root near zero. n is now found by bisection between 0.5 and the
n at which MB's shift would equal the ratio's logarithm. At slow, the extraction started at the middle of the sweep,
105 mV from the crossing, and put the model's crossing at 267.5 mV, outside the sweep. It now starts at the sweep's
own crossing of I_A and I_B, as the predictive fit does.

The n term, −1.22% on the old core, is gone, as the model predicted for MB's body on its source. The old prediction
of −0.98% at an inversion coefficient of 0.10 left out the source gain, which adds −0.18 to −0.26%. What remains is
mostly U_T, which a lower inversion level would shrink further (`gmr_drift_ic005_pct` −0.82% at typical). The tables
below this section are from the earlier core of 50/4 devices with MB's body on vss.

## What is fitted from what

At each of 0, 27 and 105 C the bench runs:

- a comparator deck (filter, core, TIA, bias, latch held in reset) over the window, whose decision point gives the
  drain voltages of MA and MB where the loop holds them;
- a device sweep of `enkib_core` with both drains held at those voltages, VG from 30 to 310 mV, MB with R;
- a source sweep of a unit device as drawn, its drain at MB's and its source held by a bench source at 0 to 100 mV
  in 5 mV steps, VG from −150 mV to the window's top plus 50 mV, once with its body on vss and once with its body on
  its source;
- the transistor crossing of `crossover` (`crossover.characteristic`, gm at a held drain), which is only compared.

The judged figure `gmr_disagreement_pct` comes from a predictive fit:

| Parameter | Taken from |
|---|---|
| n | ratio of source to gate transconductance of MB in the source sweep, −(∂I/∂V_S)/(∂I/∂V_G), median over all source voltages and ±10 mV of VG about the model's crossing |
| m | −1/(U_T·∂ln I/∂V_S) of MB in the source sweep, the lowest over VG of its median over the source voltages |
| I_spec, V_T0 | least squares on ln I_A of the device sweep over ±10 mV of VG about the model's crossing, with n and m fixed |
| R | V(sb)/I_B of the device sweep at the model's crossing |

The crossing is solved from the fitted equations, the fit window is moved there, and the fit is repeated until the
crossing moves by less than 10 uV. gm at the crossing is not an input. MA's current enters only through the fit over
a 20 mV window, and MB's through n, m and R. The weak-inversion factor m is taken at its minimum because leakage raises
it at the bottom of the sweep and the inversion charge raises it above weak inversion.

The bench also prints `gmr_local_extraction_disagreement_pct`, a diagnostic. It extracts n, I_spec and V_T0 (m = 1)
at the model's own crossing from I_A, dI_A/dVG and I_B there, which was the judged fit of the first round. It meets the
device sweeps by construction, so it says nothing about the equations. It shows that the comparator decides at
I_A = I_B with the drains where the device sweeps hold them, and that R and gm are read the same way in the model and
in the transistor crossing. It gives 0.0018% at typical, 0.0020% at slow and 0.0019% at fast in the runs below.

## Attempts

Each attempt is judged against the transistor crossing of the same corner and temperature. The range covers the
temperatures (and corners where more than one was run). F = ln²(1 + e^(v/2)) is the older EKV interpolation, used in
attempts 1 to 7.

| # | Fit | gm·R against transistors | Run |
|---|---|---|---|
| 1 | least squares of n, I_spec, V_T0 on MA alone, ±30 mV, ln² form | +10.5 to +12.2% | A |
| 2 | as 1 on MA and MB, ±10 mV | +2.0 to +3.1% | A |
| 3 | as 2 with a mobility term 1/(1 + θ·V_P), ±10, ±30 and ±60 mV | +0.9 to +3.5%, no convergence at 105 C for ±10 and ±30 mV | A |
| 4 | extraction at the crossing (now the diagnostic) | −0.002 to −0.001% | first-round runs |
| 5 | n from the source sweep, I_spec and V_T0 on MA, ±30 mV, ln² form | +2.0 to +2.8% | B |
| 5a | as 5 with 1/(1 + θ·2U_T·√F), θ bounded to 0 to 500 /V, ±10 to ±30 mV | +1.45 to +1.95%, θ = 11.7 to 16.0 /V, converged at every point | B |
| 6 | pinch-off with its body-effect form (γ, Ψ0, n = 1 + γ/(2√(Ψ0 + V_P))), I_spec, V_T0, γ, Ψ0 on MA and MB over the held-source grid, ±30 mV, ln² form | +2.8 to +4.7% | B |
| 7 | ln² form with θ on MA and on MB along its own load line, ±10 mV, n from the source sweep or free | +2.0 to +2.8% (n measured), +1.5 to +2.4% (n free) | B |
| 8 | charge form F = q² + q, n from the source sweep, I_spec and V_T0 on MA, ±10 mV, m = 1 | −1.13% typical, −1.09% slow, −1.11% fast (worst at 0 C) | C |
| 8a | as 8 with MB along its own load line in the fit | −0.8 to −1.7% | B |
| 9 | as 8 with m from the source sweep (the bench) | +0.22 to +0.58% | D |

Run A is the interactive fit of the first round (schematic core, typical, both drains at 0.777 V). Run B is an
interactive fit with the functions of `enkib/model.py` on sweeps of the schematic core made like the bench's source
sweep (MB's source held at 0 to 120 mV, VG from 30 to 310 mV and from −150 mV for m, both drains at 0.777, 0.614 and 0.944 V at typical, slow
and fast) at 0, 27 and 105 C, judged against the transistor figures of the first round's runs, 2026-12-24. Run C is
`signoff sim signoff/enkib.toml model --corner C -j 1` at each corner (with `--out` where two ran side by side) with
attempt 8 in the bench, and run D the same with attempt 9 (both 2026-12-24, extracted core and TIA pairs).

What the runs showed:

- The ratio of source to gate transconductance is nearly constant. In run B at typical 27 C it is 1.138 to 1.140
  over the source range and ±30 mV of VG. The curvature fit of attempt 1 gave 1.01 and the extraction 1.174, so
  neither was the device's n.
- The body-effect form did not help over the narrow range of V_P that the fit covers. Ψ0 ran to its 2 V bound, which
  makes n constant, and the figures equal those of a constant-n fit of the same data.
- A mobility term of the form θ·max(V_P, 0) made the figure swing between −2.6 and +2.8% as the window moved, because
  its kink at V_P = 0 lies a few millivolts from the crossing. The smooth form 1/(1 + θ·2U_T·√F) converged at every
  corner and temperature, 105 C included, but left the ln² form 1.5 to 2% high. In the charge form the same term
  runs to its lower bound of zero, so the judged fit has none.
- With the charge form and m = 1 (attempt 8), the shape of I_A about the crossing is right (gm within 0.04% of the
  device sweep's at the model's own VG, run B), but the crossing lies 0.5 to 0.7 mV low at 0 and 27 C, worth −1.1% of gm·R.
  MB sits about n·I_B·R = 52 mV lower in effective gate voltage, outside the fit window, where the form extrapolates.
- The source slope of MB in weak inversion (2 to 25 nA at typical 27 C, run B) is 0.95/U_T, where the charge sheet
  gives 1/U_T, and the gate slope is 1/(1.21·U_T). With n = 1.14 from the ratio, both match an m of 1.05. We have not
  found which term of the kit's device model gives it. Carrying m brings the crossing within 0.35 mV at 0 and 27 C and
  within 0.9 mV at 105 C (run B).

## Agreement

From `signoff sim signoff/enkib.toml model --corner C -j 1 --out build/signoff/model_C` at each corner (run D,
2026-12-24), with the drawn core and TIA pairs extracted. The spread and noise tables below come from the same runs.
The row `model_agreement` takes the worst of the three temperatures.

| Corner | Temp (C) | Model gm·R | Transistors gm·R | Difference (%) | n | m | I_spec (uA) | V_T0 (mV) | R (kOhm) | VG (mV) | Drains (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 0 | 1.09704 | 1.09338 | +0.335 | 1.1336 | 1.0567 | 10.067 | 210.9 | 9.107 | 199.3 | 0.771 |
| typical | 27 | 1.08571 | 1.08202 | +0.341 | 1.1379 | 1.0505 | 9.985 | 191.8 | 9.145 | 183.6 | 0.777 |
| typical | 105 | 1.05202 | 1.04822 | +0.363 | 1.1520 | 1.0387 | 9.454 | 129.2 | 9.286 | 136.0 | 0.804 |
| slow | 0 | 1.09390 | 1.09150 | +0.220 | 1.1392 | 1.0494 | 9.371 | 245.7 | 10.014 | 232.8 | 0.607 |
| slow | 27 | 1.08292 | 1.08055 | +0.219 | 1.1438 | 1.0432 | 9.352 | 226.8 | 10.056 | 216.8 | 0.614 |
| slow | 105 | 1.05002 | 1.04767 | +0.224 | 1.1584 | 1.0313 | 8.956 | 164.5 | 10.211 | 167.9 | 0.640 |
| fast | 0 | 1.09957 | 1.09404 | +0.505 | 1.1286 | 1.0633 | 10.921 | 178.7 | 8.200 | 168.4 | 0.938 |
| fast | 27 | 1.08793 | 1.08226 | +0.524 | 1.1327 | 1.0575 | 10.784 | 159.7 | 8.234 | 153.2 | 0.944 |
| fast | 105 | 1.05359 | 1.04755 | +0.577 | 1.1464 | 1.0475 | 10.136 | 97.3 | 8.360 | 107.2 | 0.969 |

`gmr_disagreement_pct` is 0.363% at typical, 0.224% at slow and 0.577% at fast, against the limit of 1%. A rerun at typical
after the last change to `enkib/model.py` (`--out build/signoff/model_typical_final`) gave the same figures.

## Drift with temperature

The bench splits the model's drift of gm·R from 27 to 105 C at its corner into the fitted quantities that move with
temperature. Each figure `drift_X_pct` is gm·R with X alone moved from its 27 C fit to its 105 C fit, over gm·R of the
27 C fit, and `drift_total_pct` has all of them moved, which is the ratio of the two fitted gm·R. V_T0 only shifts
the crossing's VG and is left out. `ic_27` and `ic_105` are I_A/I_spec at the two crossings.

The runs are `signoff sim signoff/enkib.toml model --corner C -j 1 --out build/signoff/model_C_drift`, 2026-12-24,
without `--vdd` or `--temp`, so at the corner's own supply (1.2, 1.08 and 1.32 V), with the core and TIA pairs
extracted. Typical and fast ran side by side, before the drift functions gained their input checks. A rerun at
typical after that change (`--out build/signoff/model_typical_drift2`) printed the same figures. Every drift is the
corner's own, from its 27 C fit to its 105 C fit, and not against typical 27 C as the stretch bound takes it.

| Corner | U_T | n | I_spec | R | m | Sum | All moved | Transistors | IC at 27 C | IC at 105 C |
|---|---|---|---|---|---|---|---|---|---|---|
| typical | −1.696% | −1.219% | −0.396% | +0.109% | +0.081% | −3.121% | −3.103% | −3.12% | 0.503 | 0.686 |
| slow | −1.682% | −1.257% | −0.309% | +0.108% | +0.082% | −3.058% | −3.039% | −3.04% | 0.482 | 0.647 |
| fast | −1.709% | −1.191% | −0.452% | +0.110% | +0.069% | −3.173% | −3.156% | −3.21% | 0.524 | 0.723 |

"Transistors" is `gmr_transistors_105c` over `gmr_transistors_27c` of the same run. The parts add up to the total
within 0.02%, which is the size of their cross terms. U_T and n carry 92 to 97% of the drift. `model_agreement`
stayed met at 0.363% (typical), 0.224% (slow) and 0.577% (fast), the same figures as run D.

### Predictions for the next core

From the same fits the bench prints what the model predicts for two changes of the core. These figures are
predictions of the model and no row judges them. No core with these changes has been simulated.

- `gmr_drift_body_on_source_pct`: the present fits with MB's body on its source.
- `gmr_drift_ic010_pct` and `gmr_drift_ic005_pct`, each also with `_body_on_source`: I_spec of both fits times the
  factor (`ispec_factor_*`) that puts the 27 C crossing at an inversion coefficient of 0.10 or 0.05 with R held,
  as a wider unit device with the same resistor would. The model keeps n, m and V_T0 of the present device, which a
  wider device would change a little.

| Corner | Body on vss, present | Body on source, present (IC at 27 C) | IC 0.10, vss | IC 0.10, source | IC 0.05, vss | IC 0.05, source | I_spec factor for 0.10 / 0.05 (vss) |
|---|---|---|---|---|---|---|---|
| typical | −3.10% | −2.05% (0.586) | −2.14% | −0.98% | −1.77% | −0.58% | 4.34 / 8.47 |
| slow | −3.04% | −1.95% (0.565) | −2.13% | −0.93% | −1.78% | −0.56% | 4.18 / 8.16 |
| fast | −3.16% | −2.13% (0.608) | −2.15% | −1.01% | −1.76% | −0.60% | 4.49 / 8.76 |

The bench prints only the totals at the lower levels. Split with `model.drift_at_inversion` on the rounded typical
fits of the table in the agreement section, the n term stays at −1.22% at an inversion coefficient of 0.10 with the
body on vss, because n divides gm·R in weak inversion as in strong, and falls to −0.04% with the body on the source.
The U_T term shrinks from −1.70% to −0.82% with the inversion level. For comparison, the scratch schematic of the
stretch note (MB's bulk on `sb`, `python3 -m enkib.crossover`) gave −2.29% at typical, 1.08 V, 105 C, where the model
predicts −2.05% at typical from 27 to 105 C at 1.2 V. The two differ in supply and in reference, so they are not the
same figure.

## Spread of the closed loop

The loop's mean VG settles near the crossing and not on it. Each cause below moves that mean, and the model turns the
shift into gm·R through d(gm·R)/dVG of MA. The figure `spread_gmr_pct` is a bound, the linear sum of:

- quantisation (`spread_quantisation_pct`), half an LSB of the DAC step `lsb_mv`, because the tracking cycle is
  centred between two codes or on the middle one of three;
- settling (`spread_settling_pct`), what the filter leaves of one LSB at the strobe 500 ns after the code changes,
  LSB·exp(−500 ns/τ) with τ = `tau_ns` of the DAC step;
- offset (`spread_offset_pct`), three sigma of the comparator's offset over d(I_A − I_B)/dVG. The offset is I_A − I_B
  at the decision point of the comparator deck in sixteen fixed-seed mismatch samples (MOS only, seeds 1 to 16), so the
  core's own mismatch, which is part of gm·R, stays out of it;
- noise (`spread_noise_pct`), three sigma of the comparator's input-referred noise current, which widens the band in
  which decisions are random.

The latch's own offset and the DAC's DNL are not in it. The ripple is not modelled.

| Corner | LSB (mV) | τ (ns) | Offset sigma (nA) | Noise (nA rms) | Quantisation | Settling | Offset | Noise | Bound |
|---|---|---|---|---|---|---|---|---|---|
| typical | 0.3506 | 70.5 | 27.3 | 3.00 | 0.327% | 0.0005% | 2.51% | 0.28% | 3.11% |
| slow | 0.3452 | 31.6 | 25.5 | 2.63 | 0.370% | 0.0000001% | 2.91% | 0.30% | 3.58% |
| fast | 0.360 | 68.9 | 28.5 | 3.83 | 0.233% | 0.0003% | 1.77% | 0.24% | 2.24% |

### Offset alone against the mismatch samples of `crossover`

The offset alone gives a gm·R sigma of 0.97% at slow, more than the 0.80% that `crossover` found with every mismatch
over 40 samples at slow, 1.08 V, 0 C (the clean-clone sign-off run of 2026-12-24). What the runs show:

- The model's conversion is not the cause. The device sweep of run C at slow 0 C gives (dgm/dVG)/gm = 21.3 /V and
  d(I_A − I_B)/dVG = 56.3 uS at the crossing, and with them 25.5 nA becomes 0.97% of gm·R, as in the model.
- Part of it is the sample count. The same comparator deck at slow with seeds 1 to 40 (run E, extracted netlist of
  run D, 2026-12-24) gives 23.3 nA, or 0.88% of gm·R. Seeds 17 to 40 alone give 22.2 nA.

The rest, 0.88% against 0.80%, is within the spread of two sigmas from 40 samples each (about ±11%). Since the core's
own mismatch adds to the offset, the full sigma should not lie below the offset's. Our guess is that the two benches
draw different devices for the same seed (the `crossover` samples also switch the resistor and capacitor models to
their mismatch sections, which changes the sequence of random draws), so the two figures are independent estimates.
No run has shown this.

## Output noise

The output noise is an estimate from `.noise`. ngspice has no periodic noise analysis and its devices are silent in
transient, so the loop's decisions and dither are not in it. The deck holds the DAC at the code of the model's
crossing, with the filter and the enabled outputs, and each output drives a bench source at mid-rail. The current is
read through a unit current-controlled voltage source, so no load resistor adds its own noise. The comparator's noise,
also an estimate from `.noise`, comes from a run of core, TIA, bias and latch load at the decision point. Its
differential output noise over 10 Hz to 10 MHz is referred to the input by the transresistance at 10 Hz. Both runs
fail when the rppd resistors contribute no noise.

| Corner | `output_noise_na_rms` (10 Hz to 10 MHz) | sink | source | rppd share of output noise power | rppd share of comparator noise power |
|---|---|---|---|---|---|
| typical | 16.0 nA | 16.0 nA | 14.7 nA | 0.153 | 0.094 |
| slow | 14.2 nA | 14.2 nA | 12.9 nA | 0.138 | 0.093 |
| fast | 19.2 nA | 19.2 nA | 18.1 nA | 0.156 | 0.095 |

The spectra are written to `output_noise.csv` in the bench's run folder (columns `frequency_hz,isnk0,isnk1,isrc0,isrc1`,
A/√Hz). ngspice prints a wrong device total for each OSDI device (it is shifted from the list of input-referred
totals), so the bench sums the rppd resistors' body and end parts instead.

## Run time

One corner takes 2.1 to 2.6 minutes on one core (run D, slow and fast run side by side).
