# Stage budget of the output spread

Each output copies I_A through a chain of mirrors, and every pair in the chain adds its own VT mismatch to the ratio
of the output to 2 I_A. The sources see the replica XMR against MA and the sourcing reference XMP0 against the source
units. The sinks see XMR and XMP0 as well, then the PMOS hop XMP1 against XMP0 and the sink reference mains XMN0
against the sink units. The core's and the comparator's offsets move VG and I_A together, so they drop out of the
ratio. MA's own mismatch does not, because the consumer sees it.

| Device | Size | Gate area (um2) | Current |
|---|---|---|---|
| MA (core) | 100/2 um, 5 fingers | 200 | I_A |
| XMR (replica) | 80/2 um, 4 fingers | 160 | 0.8 I_A |
| XMP0, XMP1 (PMOS reference, hop) | two 40/4 um units each | 320 | 0.8 I_A |
| XMQ (each source) | five 40/4 um units | 800 | 2 I_A |
| XMN0 (sink reference mains) | two stacks of 4/8 over 4/8 um | 128 | 0.8 I_A |
| XMS (each sink) | five stacks of 4/8 over 4/8 um | 320 | 2 I_A |
| XMPB, XMNB (sink cascode bias) | half unit, 3/8 over 3/8 um | | 0.2 I_A |

The reference branches draw 1.8 I_A, 8.88 uA at typical (`reference_ua` of `benches/outputs.sp`), against 16.1 uA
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
| XMP0 | 0.123 | 18.5 | 0.23 | 20.8 | 0.26 | all |
| XMP1 | 0.123 | 18.6 | 0.23 | 20.8 | 0.26 | sinks |
| XMN0 | 0.345 | 8.3 | 0.29 | 9.7 | 0.34 | sinks |
| XMS | 0.218 | 8.3 | 0.18 | 9.7 | 0.21 | sinks |
| XMQ | 0.078 | 18.5 | 0.14 | 20.8 | 0.16 | sources |
| sinks, root sum of squares | | | 1.30 | | 1.45 | |
| sources, root sum of squares | | | 1.25 | | 1.39 | |

The PMOS units were at L = 2 um before, with half the gate area and a gm/I of 22.7 /V at typical. XMP0 and XMP1 then
gave 0.38 to 0.39 % each at typical and 0.42 to 0.44 % at slow (the same script on the design with L = 2 um units), and
the sinks' root sum of squares was 1.39 and 1.54 %. L = 4 um took about 0.06 percentage points off the sinks at no
current.

## Check with one group at a time

`scripts/spread_budget.py` (`make spread-budget`) runs `benches/output_spread.sp` over 40 seeds with the kit's
mismatch left on one group of devices and `mm_ok=0` on every other kit device. "rest" holds all the devices outside
the named groups: cascodes, the sink cascode bias, MB, the comparator, the bias and the resistors. The figures are
sigma over mean of each ratio in percent (`python3 scripts/spread_budget.py --corner typical`, then `--corner slow`,
2026-12-24).

| Group | isnk0 typical | isnk1 typical | isrc0 typical | isrc1 typical | isnk0 slow | isnk1 slow | isrc0 slow | isrc1 slow |
|---|---|---|---|---|---|---|---|---|
| MA | 0.877 | 0.877 | 0.882 | 0.882 | 0.976 | 0.976 | 0.983 | 0.983 |
| XMR | 0.874 | 0.874 | 0.877 | 0.877 | 0.965 | 0.965 | 0.969 | 0.969 |
| XMP0 | 0.214 | 0.214 | 0.214 | 0.214 | 0.238 | 0.238 | 0.239 | 0.239 |
| XMP1 | 0.222 | 0.222 | 0 | 0 | 0.247 | 0.247 | 0 | 0 |
| XMN0 | 0.280 | 0.280 | 0 | 0 | 0.320 | 0.320 | 0 | 0 |
| XMS | 0.172 | 0.189 | 0 | 0 | 0.196 | 0.215 | 0 | 0 |
| XMQ | 0 | 0 | 0.124 | 0.125 | 0 | 0 | 0.138 | 0.139 |
| rest | 0.170 | 0.171 | 0.162 | 0.162 | 0.211 | 0.212 | 0.199 | 0.199 |
| root sum of squares | 1.328 | 1.331 | 1.278 | 1.278 | 1.479 | 1.482 | 1.421 | 1.421 |
| every device at once | 1.594 | 1.626 | 1.469 | 1.493 | 1.773 | 1.810 | 1.635 | 1.664 |

Each group lands within about 15 % of its share by hand, and the root sum of squares within 0.04 percentage points of
the budget. The run with every device at once uses the same seeds 1 to 40 as `signoff sim signoff/enkib.toml
output_spread --schematic --samples 40` and gives exactly its figures. It lies 15 to 22 % above the budget, which is a
property of that draw: `signoff sim ... --seed 2` gave 1.02, 0.95, 0.87 and 0.86 % at typical and 1.13, 1.05, 0.97
and 0.95 % at slow, 23 to 33 % below it. A sigma from 40 samples is itself uncertain by about 11 %.

## What the 1 % rows would need

MA and the replica together give 1.22 % at typical and 1.35 % at slow, so no change after the replica can bring an
output within 1 %. MA's own 0.81 to 0.90 % leaves 0.59 % at typical and 0.43 % at slow for everything else, less than
the replica's share alone. A replica with a share of 0.4 % at slow would need about six times its area, and with it
about 4 I_A (20 uA at typical) more reference current, because it must run at MA's L and current density to copy I_A
over the corners. The reference budget cannot pay that, so we added no current for the spread.

Once the offsets work averages MA's own mismatch, the budget leaves 1.14 % for the sinks and 1.05 % for the sources at
slow. A replica of 320 um2 (1.6 I_A, about 3.9 uA more at typical) would then take them to about 0.89 and 0.77 %.
That step is an estimate and was not run. Until then the four `output_spread_*` rows stay pending with this budget.
