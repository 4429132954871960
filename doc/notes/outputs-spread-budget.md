# Stage budget of the output spread

Each output copies I_A through a chain of mirrors, and every pair in the chain adds its own VT mismatch to the ratio
of the output to 2 I_A. The sources see the replica XMR against MA, the sourcing reference XMP0 against the source
units, and nothing else of note. The sinks see XMR and XMP0 as well, then the PMOS hop XMP1 against XMP0 and the sink
reference mains XMN0 against the sink units. The core's and the comparator's offsets move VG and I_A together, so
they drop out of the ratio. MA's own mismatch does not, because the consumer sees it.

| Device | Size | Gate area (um2) | Current |
|---|---|---|---|
| MA (core) | 100/2 um, 5 fingers | 200 | I_A |
| XMR (replica) | 80/2 um, 4 fingers | 160 | 0.8 I_A |
| XMP0, XMP1 (PMOS reference, hop) | two 40/2 um units each | 160 | 0.8 I_A |
| XMQ (each source) | five 40/2 um units | 400 | 2 I_A |
| XMN0 (sink reference mains) | two stacks of 4/8 over 4/8 um | 128 | 0.8 I_A |
| XMS (each sink) | five stacks of 4/8 over 4/8 um | 320 | 2 I_A |
| XMPB, XMNB (sink cascode bias) | quarter unit, 1.5/8 over 1.5/8 um | | 0.1 I_A |

The reference branches draw 1.7 I_A, 8.3 uA at typical (`reference_ua` of `benches/outputs.sp`), against 16.1 uA
before the core moved toward weak inversion.

## Budget from the kit's constants

The VT sigma of each part is A_VT over the square root of its gate area, with 3.9 mV·um for sg13_lv_nmos and 2.2 mV·um
for sg13_lv_pmos. Its share of the output spread is that sigma times the gm/I of the part. We read gm/I at the decision
point from a copy of `benches/output_spread.sp` that prints each device's gm and current (typical and slow, 2026-12-24).
A stack of two 4/8 um devices acts as one 4/16 um device. Its gm/I was taken as dI/dVGS of one stack alone at the
mains' gate and drain voltages of that corner. The mobility terms (0.5 and 0.33 %·um) add less than 0.05 % each and
are left out.

| Part | VT sigma (mV) | gm/I typical (1/V) | Share at typical (%) | gm/I slow (1/V) | Share at slow (%) | Outputs |
|---|---|---|---|---|---|---|
| MA | 0.276 | 29.4 | 0.81 | 32.7 | 0.90 | all |
| XMR | 0.308 | 29.4 | 0.91 | 32.7 | 1.01 | all |
| XMP0 | 0.174 | 22.7 | 0.39 | 25.3 | 0.44 | all |
| XMP1 | 0.174 | 22.7 | 0.39 | 25.3 | 0.44 | sinks |
| XMN0 | 0.345 | 8.3 | 0.29 | 9.7 | 0.34 | sinks |
| XMS | 0.218 | 8.3 | 0.18 | 9.7 | 0.21 | sinks |
| XMQ | 0.110 | 22.7 | 0.25 | 25.3 | 0.28 | sources |
| sinks, root sum of squares | | | 1.38 | | 1.54 | |
| sources, root sum of squares | | | 1.30 | | 1.45 | |

## Check with one group at a time

`scripts/spread_budget.py` (`make spread-budget`) runs `benches/output_spread.sp` over 40 seeds with the kit's
mismatch left on one group of devices and `mm_ok=0` on every other kit device. "rest" holds all the devices outside
the named groups: cascodes, the sink cascode bias, MB, the comparator, the bias and the resistors. The figures are
sigma over mean of each ratio in percent (`python3 scripts/spread_budget.py --corner typical`, then `--corner slow`,
2026-12-24).

| Group | isnk0 typical | isnk1 typical | isrc0 typical | isrc1 typical | isnk0 slow | isnk1 slow | isrc0 slow | isrc1 slow |
|---|---|---|---|---|---|---|---|---|
| MA | 0.859 | 0.859 | 0.864 | 0.864 | 0.955 | 0.955 | 0.960 | 0.960 |
| XMR | 0.864 | 0.864 | 0.867 | 0.867 | 0.954 | 0.954 | 0.957 | 0.957 |
| XMP0 | 0.380 | 0.380 | 0.381 | 0.381 | 0.422 | 0.422 | 0.423 | 0.423 |
| XMP1 | 0.392 | 0.392 | 0 | 0 | 0.435 | 0.435 | 0 | 0 |
| XMN0 | 0.285 | 0.285 | 0 | 0 | 0.329 | 0.329 | 0 | 0 |
| XMS | 0.175 | 0.192 | 0 | 0 | 0.201 | 0.222 | 0 | 0 |
| XMQ | 0 | 0 | 0.219 | 0.221 | 0 | 0 | 0.244 | 0.245 |
| rest | 0.149 | 0.150 | 0.146 | 0.146 | 0.186 | 0.187 | 0.180 | 0.180 |
| root sum of squares | 1.385 | 1.387 | 1.308 | 1.309 | 1.541 | 1.544 | 1.452 | 1.453 |
| every device at once | 1.698 | 1.739 | 1.516 | 1.551 | 1.884 | 1.933 | 1.684 | 1.723 |

Each group lands within about 13 % of its share by hand, and the root sum of squares within 0.01 percentage points
of the budget.
The run with every device at once uses the same seeds 1 to 40 as `signoff sim signoff/enkib.toml output_spread
--schematic --samples 40` and gives exactly its figures. It lies 16 to 25 % above the budget, which is a property of
that draw. Other draws of 40 samples at typical gave 1.26, 1.25, 1.15 and 1.08 % (seeds 41 to 80) and 1.34, 1.40,
1.31 and 1.38 % (seeds 81 to 120), both from a scratch copy of the same script, and `signoff sim ... --seed 2` gave
1.12, 1.06, 0.94 and 0.91 % at typical and 1.24, 1.17, 1.03 and 1.01 % at slow.

## What the 1 % rows would need

MA and the replica together give 1.22 % at typical and 1.35 % at slow, so no change after the replica can bring an
output within 1 %. MA's own 0.81 to 0.90 % leaves 0.59 % at typical and 0.43 % at slow for everything else, less than
the replica's share alone. A replica with a share of 0.4 % at slow would need about six times its area, and with it
about 4 I_A (20 uA at typical) more reference current, because it must run at MA's L and current density to copy I_A over the corners.
The reference budget cannot pay that, so we added no current for the spread.

Once the offsets work averages MA's own mismatch, the sinks are left with about 1.25 % at slow by the table above.
These further steps are estimates, not runs:

- A replica of 320 um2 (1.6 I_A, about 3.9 uA more at typical) takes its share at slow to about 0.71 %, and the sinks
  to about 1.03 %.
- PMOS units at L = 4 um double the gate area of XMP0, XMP1 and the sources for no current. At the same gm/I that takes
  their shares down by a factor of 1.4, and the sinks to about 0.93 % at slow. The sources' knee sits 145 mV from the rail at
  typical, well inside the 0.4 V of the compliance row, so they have room for the higher gate voltage.

Until then the four `output_spread_*` rows stay pending with this budget.
