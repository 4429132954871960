# Spread of the outputs over mismatch

Each output should carry 2 I_A, where I_A is the current of the core's unit device MA at the decision point. Two benches now hold the outputs to that multiple, and two rows of the project's own judge them.

| Row | Figure | Limit | Where |
|---|---|---|---|
| `output_ratio` | `outputs.ratio_error_pct`, the worst output's error against 2 I_A | 2 % | every corner |
| `output_spread_isnk0` … `output_spread_isrc1` | `output_spread.ratio_<output>`, sigma over mean of 40 fixed-seed samples | 0.01 | slow and typical |

The spread rows are one an output, because sigma is taken over the samples and a worst-of figure taken inside each sample would not be the worst sigma. Both decks find the decision point on the core, TIA and bias, set the outputs' VG to it, and read I_A from the core's own MA at the same VG and its own drain voltage. The spread deck judges the ratio rather than the bare current, so the core's and the comparator's offsets, which move VG and I_A together, drop out. MA's own mismatch against the replica stays in, since the consumer sees it.

## First cut

The references were a two-finger replica XMR (0.4 I_A), one PMOS unit each for XMP0 and the hop XMP1, and one 4/2 um sink main XMN0, against five units an output. `make spread` (`scripts/spread.py`, 100 seeds at slow, VG = 0.23 V) found one sigma of 3.5 % for each sink and 1.6 % for each source, with the sinks correlated 0.87.

Runs on 2026-12-24 on the first cut:

| Corner | ratio_isnk0 | ratio_isrc0 | ratio_error_pct |
|---|---|---|---|
| typical | 1.0151 | 1.0070 | 1.508 |
| slow | 1.0134 | 1.0076 | 1.338 |
| fast | 1.0260 | 1.0064 | 2.596 |

| Corner | isnk0 | isnk1 | isrc0 | isrc1 |
|---|---|---|---|---|
| slow, sigma/mean of the ratio | 2.88 % | 3.29 % | 1.89 % | 1.91 % |
| typical, sigma/mean of the ratio | 2.52 % | 2.87 % | 1.69 % | 1.71 % |

Commands: `signoff sim signoff/enkib.toml outputs --corner typical` (then `slow`, `fast`), and `signoff sim signoff/enkib.toml output_spread --corner slow --samples 40` (then `typical`).

## Larger references

- XMR is eight of MA's 10 um fingers at L = 4 um (320 um², 1.6 I_A).
- XMP0 and the hop XMP1 are each four units of the outputs' own 40/1 um PMOS, so five output units give 2 I_A. Their cascodes are four times wider and XRP is cut to 18 um (about 9.4 kOhm) for the same drop.
- The sink reference is four 8/4 um mains (W/L = 2 as before, 32 um² each, four times the first cut's gate), and every sink unit is 8/4 um, so each main carries 0.4 I_A as every sink unit does. XMNC0 is four times wider and XRN is 14 um (about 7.3 kOhm).

The reference branches now draw 16.1 uA at typical 1.08 V in place of 4.0 uA (`reference_ua`).

Runs on 2026-12-24 after the change, same commands:

| Corner | ratio_isnk0 | ratio_isrc0 | ratio_error_pct | compliance_pct at 1.08 V |
|---|---|---|---|---|
| typical | 1.0165 | 1.0068 | 1.645 | 0.300 |
| slow | 1.0154 | 1.0073 | 1.541 | 0.344 |
| fast | 1.0330 | 1.0067 | 3.303 | 0.261 |

| Corner | isnk0 | isnk1 | isrc0 | isrc1 |
|---|---|---|---|---|
| slow, sigma/mean of the ratio | 1.56 % | 1.37 % | 1.25 % | 1.20 % |
| typical, sigma/mean of the ratio | 1.38 % | 1.21 % | 1.12 % | 1.07 % |

The sinks' spread fell by about half and the sources' by about a third, but no output meets 1 %. By hand with the kit's constants, MA's own 200 um² (0.28 mV of VT sigma) against the replica's 320 um² (0.22 mV) already gives about 0.35 mV, near 0.8 % at the core's inversion level, before the PMOS reference and the output units add theirs. This is a guess not isolated by a run. A larger replica costs reference current, so the next step is a run that sorts the variance by device before any more area is spent.

## Sinks high at fast

`output_ratio` misses at fast, before and after the change (2.60 % and 3.30 %), and only the sinks are off. A probe of the operating point (a copy of the outputs deck with the reference nodes printed, `python3 -m enkib.sim build/probe/outputs_probe.sp --corner fast`) shows the cause. At fast the sink mains' gate vgn is 193 mV, and the reference cascode XMNC0 is left with 37 mV from vgn to na0, so it is not saturated. The reference mains then sit at 156 mV of drain voltage against 189 mV under the sink cascodes, and the sink units carry more than the reference. At typical the gap is 9 mV (129 against 138 mV). The replica drain is not the cause, since the sources are within 0.7 % at every corner.

XRN at 9 um in place of 14 um gave XMNC0 52 mV and still left 24 mV between the drains at fast, so it was not kept. With moderate-inversion mains near 0.19 V of gate at ff 105 C, one self-biased cascode cannot saturate both the cascode and its mains. A separate bias for the sink cascodes' gate, or mains at a higher gate voltage, is the fix we expect. Both are now
in the design (the headroom note).

## Loops and supply after the change

`signoff sim signoff/enkib.toml stability --corner slow` (2026-12-24) gives 90.3 deg of phase margin on the sourcing reference's loop and 94.3 deg on the sinking one (unity gain at 6.28 and 4.94 MHz), and the row's worst loop is still the TIA's common mode at 55.4 deg.

`signoff sim signoff/enkib.toml supply --corner typical` (2026-12-24) gives `idd_ua` = 44.35 uA against the limit of 90 uA, with the larger reference branches in it. The supply bench was not run on the first cut in this series, so the change in supply current is not measured here. By the outputs bench's `reference_ua` it is about 12 uA.

## Back toward 8 uA with the weak-inversion core

The core's unit device is now 100/2 um, and the references were cut back to 1.8 I_A: a replica XMR of 0.8 I_A at MA's
L, two 40/4 um PMOS units each for XMP0 and the hop XMP1 (every PMOS unit went from L = 1 to 4 um), sink mains of two
4/8 um devices in series, and a sink cascode bias of its own at 0.2 I_A in place of XRN. XRP is 17 um (about 8.8 kOhm)
for the higher PMOS gate voltage, which keeps the replica drain within 6 mV of the core's drains. The stage budget of
the spread is in its own note.

Runs on 2026-12-24 (`signoff sim signoff/enkib.toml outputs --schematic --corner typical,slow,fast`, and `--corner
typical --at temp=105`; the last row from a probe copy of the outputs deck, `python3 -m enkib.sim ... --corner fast
--vdd 1.08 --res wcs`):

| Point | I_A (uA) | ratio_isnk0 | ratio_isrc0 | ratio_error_pct | compliance_pct at 1.08 V | reference_ua |
|---|---|---|---|---|---|---|
| typical | 4.874 | 1.0075 | 1.0017 | 0.747 | 0.389 | 8.88 |
| slow | 4.011 | 1.0062 | 1.0019 | 0.615 | 0.450 | 7.32 |
| fast | 6.861 | 1.0064 | 1.0013 | 0.644 | 0.413 | 12.49 |
| typical, 105 C | 6.141 | 1.0063 | 1.0015 | 0.630 | 0.445 | 11.17 |
| ff, 1.08 V, 105 C, res wcs | 5.551 | 1.0017 | 0.9986 | 0.171 | 0.380 | 10.08 |

Each output pair is equal without mismatch, so isnk1 and isrc1 read as isnk0 and isrc0. `output_ratio` and the
compliance row are met at every point. The spread over 40 samples (`signoff sim signoff/enkib.toml output_spread
--schematic --corner slow,typical --samples 40`) is 1.77, 1.81, 1.64 and 1.66 % at slow and 1.59, 1.63, 1.47 and
1.49 % at typical for isnk0, isnk1, isrc0 and isrc1, against 1.45 and 1.39 % at slow by the budget.

`signoff sim` cannot extract the drawn core at this commit ("the port vdd has no label on a drawn shape of the top
cell"), so every figure here is on the schematic core.

## Planted fault

`tests/faults/sink_unit_missing.patch` leaves out the fifth stacked unit of `isnk1` (XMS1E1 over XMS1E2). On a scratch
copy of the worktree with the patch applied, `signoff sim signoff/enkib.toml outputs --schematic --corner
typical,slow,fast` (2026-12-24) gave `ratio_error_pct` = 18.97 % at typical, 19.00 % at slow and 19.04 % at fast, so
`output_ratio` catches it at every corner, and the unfaulted design meets the row at each.

## Loops, supply and power-up

`python3 -m enkib.stability --corner slow` and `--corner fast` (2026-12-24) give 89.6 and 89.5 deg on the sourcing
reference's loop (unity gain at 0.73 and 0.80 MHz) and 86.4 and 86.4 deg on the sinking one (0.72 and 0.67 MHz). The
worst loop of the bench is the TIA's common mode at 52.5 deg (slow) and 57.1 deg (fast).

`python3 -m enkib.supply --corner typical` (2026-12-24) gives `idd_ua` = 36.24 uA, against 44.35 uA before the core
and the references changed. `python3 -m enkib.powerup --corner typical` (window shift 0, same day) gives ready and
lock at 40.0 us, enable at 27.0 us, ripple 0.247 %, `gmr_error_pct` -0.022 %, a peak output of 1.001 times its final
mean, and outputs of 9.84 uA (sinks) and 9.78 uA (sources).
