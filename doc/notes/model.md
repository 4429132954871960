# Error and noise model

The model describes the core pair with the EKV charge-sheet current and solves the crossing I_A = I_B from it. It
lives in `enkib/model.py`, which runs no simulator. The bench `model` (`enkib/model_bench.py`) makes every
simulation that the model takes its parameters from, at the corner that it is given, and runs the transistor
crossing that the model is judged against.

## Equations

Each unit device carries

    I = I_spec · [F((V_P − V_S)/U_T) − F((V_P − V_D)/U_T)],   F(v) = ln²(1 + exp(v/2)),   V_P = (V_G − V_T0)/n

with the bulk at vss. Both drains sit above 0.6 V at every corner, so the reverse term is left out of the crossing.
MA is one unit at V_S = 0. MB is K = 4 units whose common source sits at V_S = I_B·R, so the body effect enters
through n. The crossing is the VG at which I_A·R equals the V_S that lets four units carry I_A, found by bisection.
gm of MA there is I_spec·F′(v)/(n·U_T), and the figure is gm·R.

In the limits the crossing gives 2(1 − 1/√K)/n in strong inversion and ln(K)/n in weak inversion
(`tests/test_model.py`).

## What is fitted from what

At each of 0, 27 and 105 C the bench runs:

- a comparator deck (filter, core, TIA, bias, latch held in reset) over the window, whose decision point gives the
  drain voltages of MA and MB where the loop holds them;
- a device sweep of `enkib_core` with both drains held at those voltages, from 30 mV to 310 mV of VG;
- the transistor crossing of `crossover` (`crossover.characteristic`, gm at a held drain), which is only compared.

n, I_spec and V_T0 are extracted at the model's own crossing from three figures of the device sweep: I_A and
dI_A/dVG of MA, and I_B of MB at its V(sb). R is V(sb)/I_B of MB at the same VG. The crossing is then solved again
and the extraction repeated until the crossing moves by less than 0.1 uV. Nothing from the transistor crossing
enters the model.

Note that an extraction at the crossing meets the device sweeps there exactly. The agreement row therefore shows that
the comparator decides at I_A = I_B with the drains where the device sweeps hold them, and that R and gm are read
the same way in both. It does not show how far the EKV form itself carries away from the crossing. For that the bench
also prints `gmr_least_squares_disagreement_pct`, from a least-squares fit of the same three parameters to MA and MB
over ±10 mV about the crossing.

## Attempts

Each attempt was judged against the transistor crossing at the same corner and temperature.

| Fit | n at typical 27 C | gm·R against transistors | Run |
|---|---|---|---|
| least squares, MA alone, ±30 mV about the crossing | 1.01 | +10.5 to +12.2% | A |
| least squares, MA and MB, ±10 mV | 1.15 | +2.0 to +3.1% | A, and `gmr_least_squares_disagreement_pct` of the runs below |
| as above with a mobility term 1/(1 + θ·V_P), ±10, ±30 and ±60 mV | 1.11 to 1.14 | +0.9 to +3.5%, no convergence at 105 C for ±10 and ±30 mV | A |
| extraction at the crossing (the bench) | 1.174 | −0.002 to −0.001% | runs below |

Run A is an interactive fit with the functions of `enkib/model.py` on a device sweep made like the bench's (schematic
core, typical, both drains at 0.777 V, 0, 27 and 105 C, 2026-12-24).

MA alone gives n near 1.0, and the source dependence of MB then comes out far too weak, so the crossing lies 5 to
9 mV high. Our guess is that the curvature of ln I against VG in moderate inversion holds mobility reduction as well
as the slope factor. With MB in the fit, n comes out at 1.15, closer to the weak-inversion slope of 1.21 (ln I_A
below 30 mV), and the crossing lands within 0.1 mV. gm is then 2 to 3% high, which we read as the gate and source slopes of
the device not being in the ratio n that the equation imposes. The drains and R were the same in every attempt (held at
the comparator's decision-point voltages, R read at the crossing), so the difference lies in the fit alone.

## Agreement

From `signoff sim signoff/enkib.toml model --corner C -j 1` at each corner, 2026-12-24, with the drawn core and TIA
pairs extracted. The spread and noise tables below come from the same runs. The row `model_agreement` takes the worst
of the three temperatures.

| Corner | Temp (C) | Model gm·R | Transistors gm·R | Difference (%) | n | I_spec (uA) | V_T0 (mV) | R (kOhm) | VG (mV) | Drains (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| typical | 0 | 1.09336 | 1.09338 | −0.0018 | 1.1658 | 10.046 | 201.6 | 9.107 | 199.1 | 0.771 |
| typical | 27 | 1.08201 | 1.08202 | −0.0012 | 1.1743 | 10.193 | 182.6 | 9.145 | 183.4 | 0.777 |
| typical | 105 | 1.04821 | 1.04822 | −0.0009 | 1.1966 | 9.590 | 117.0 | 9.286 | 135.7 | 0.804 |
| slow | 0 | 1.09148 | 1.09150 | −0.0020 | 1.1719 | 9.942 | 238.8 | 10.014 | 232.7 | 0.607 |
| slow | 27 | 1.08054 | 1.08055 | −0.0014 | 1.1804 | 10.153 | 220.1 | 10.056 | 216.7 | 0.614 |
| slow | 105 | 1.04766 | 1.04767 | −0.0011 | 1.2033 | 9.674 | 155.8 | 10.211 | 167.8 | 0.640 |
| fast | 0 | 1.09402 | 1.09404 | −0.0019 | 1.1617 | 10.405 | 167.6 | 8.200 | 168.2 | 0.938 |
| fast | 27 | 1.08225 | 1.08226 | −0.0012 | 1.1699 | 10.470 | 148.3 | 8.234 | 152.9 | 0.944 |
| fast | 105 | 1.04754 | 1.04755 | −0.0009 | 1.1915 | 9.685 | 81.8 | 8.360 | 106.7 | 0.969 |

`gmr_disagreement_pct` is 0.0018% at typical, 0.0020% at slow and 0.0019% at fast, against the limit of 1%. The
least-squares fit gives 3.01%, 2.99% and 3.08%.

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
| typical | 0.3506 | 70.5 | 27.3 | 3.00 | 0.351% | 0.0006% | 2.62% | 0.29% | 3.25% |
| slow | 0.3452 | 31.6 | 25.5 | 2.63 | 0.396% | 0.0000001% | 3.03% | 0.31% | 3.73% |
| fast | 0.360 | 68.9 | 28.5 | 3.83 | 0.252% | 0.0004% | 1.85% | 0.25% | 2.35% |

The offset alone gives a gm·R sigma of 1.0% at slow. That is more than the 0.80% that `crossover` found with every
mismatch over 40 samples at slow, 1.08 V, 0 C (the clean-clone sign-off run of 2026-12-24). Sixteen samples give
the sigma only to about ±18%. The fitted EKV form also gives (dgm/dVG)/gm of 20.0 /V against 18.5 /V from the device
sweep, and d(I_A − I_B)/dVG 3.7% above it, at typical 27 C (run A), so the offset and noise terms read about 4%
high. The rest of the difference is not explained yet.

## Output noise

The output noise is an estimate from `.noise`. ngspice has no periodic noise analysis and its devices are silent in
transient, so the loop's decisions and dither are not in it. The deck holds the DAC at the code of the model's
crossing, with the filter and the enabled outputs, and each output drives a bench source at mid-rail. The current is
read through a unit current-controlled voltage source, so no load resistor adds its own noise. The comparator's noise,
also an estimate from `.noise`, comes from a run of core, TIA, bias and latch load at the decision point. Its
differential output noise over 10 Hz to 10 MHz is referred to the input by the transresistance at 10 Hz. Both runs fail when the rppd resistors contribute no noise.

| Corner | `output_noise_na_rms` (10 Hz to 10 MHz) | sink | source | rppd share of output noise power | rppd share of comparator noise power |
|---|---|---|---|---|---|
| typical | 15.9 nA | 15.9 nA | 14.6 nA | 0.153 | 0.094 |
| slow | 14.2 nA | 14.2 nA | 12.9 nA | 0.137 | 0.093 |
| fast | 19.1 nA | 19.1 nA | 18.0 nA | 0.156 | 0.095 |

The spectra are written to `output_noise.csv` in the bench's run folder (columns `frequency_hz,isnk0,isnk1,isrc0,isrc1`,
A/√Hz). ngspice prints a wrong device total for each OSDI device (it is shifted from the list of input-referred
totals), so the bench sums the rppd resistors' body and end parts instead.

## Run time

One corner takes 2.1 to 2.3 minutes on one core (the runs above).
