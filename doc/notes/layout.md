# Layout of the core pair and the TIA's matched pairs

Three leaf cells are drawn by `layout/draw.py` from the PDK's PCells, placed one at a time, with the wires typed in as coordinates. `make gds` writes them to `build/gds/`. Each cell has its own schematic under `design/` with the same devices and sizes, and `enkib_tia` instantiates the two TIA cells in place of its former source and load devices.

| Cell | Devices | Ports |
|---|---|---|
| `enkib_core` | XMU0 to XMU4 (sg13_lv_nmos 100/2, ng=5), each in its own isolated p-well, R (rppd 2/70.5, b=0) | `vg drain0 .. drain4 source0 .. source4 sb vss vdd` |
| `enkib_tia_sources` | XMPA, XMPB (sg13_lv_pmos 40/9, ng=4) | `vdd vbp da db` |
| `enkib_tia_loads` | XMLA1, XMLA2, XMLB1, XMLB2 (sg13_lv_nmos 14/10, ng=2) | `outn outp cm vss` |

![Drawn core](../layout_core.png)

## Floorplan

Every cell is one row of devices with the same plan:

- Each device gets a poly bar across the tops of its fingers, with one contact a finger and Metal1 over the contacts.
- Metal2 rails run along the row over the active area, one a net. Each source or drain strip drops to its own rail through one Via1, so a rail carries only the strips of its net.
- The gate rail runs on Metal2 over the poly bars of the matched devices.
- A contacted tap strip runs 3 um below the row (p+ for the NMOS cells, a 1 um wide n+ strip inside one common NWell for the PMOS cell). Metal2 spines at both ends tie it to the supply rail and carry the dummy gates.
- Ports are labelled on Metal2 in the top cell, `sb` included.

In `enkib_core` each unit device sits in an isolbox of its own (nBuLay under an n-well ring with a contacted ring, the kit's PCell), 18.3 by 25.28 um outside the ring. A 1 um p+ body tap stands beside the outer source strip of each device inside its well and is joined to that strip on Metal1, so each unit's body is on its own source. Every unit has a source rail and a drain rail of its own on Metal2, each spanning that unit's strips only and labelled with its port (`source0` to `source4`, `drain0` to `drain4`). Only `vss` runs the whole row. The switches that connect the units to `da`, `db`, `sb` and `vss` are in the schematic cell `enkib_rotate` (see the core rotation note). The rings are tied to a `vdd` rail on Metal2 along the top of the row. The dummies stand outside the wells on the substrate, and a substrate tap strip runs below the boxes. The resistor lies along the row under the tap strip. Its `vss` end is joined to the tap's Metal1, and its `sb` end climbs on Metal3 to a short Metal2 stub labelled `sb`.

## Common centroid and dummies

| Cell | Order along the row | Notes |
|---|---|---|
| `enkib_core` | D U1 U2 U0 U3 U4 D | the right-hand units are mirrored, so source and drain strips sit symmetrically about unit 0 |
| `enkib_tia_sources` | D A B B A D | each source is split into two halves of 20/9 with ng=2, which LVS merges as parallel devices |
| `enkib_tia_loads` | D A1 B1 A2 B2 B2 A2 B1 A1 D | each device is split into two single fingers of 7/10, so every device of both stacks has its centroid in the middle |

Each dummy is a single finger of the row's own finger size (10/4, 10/9 or 7/10) with gate, source and drain on the supply of its row. LVS drops them as shorted devices, so the schematics leave them out.

## Results

The core with a pin per unit was run with `signoff run signoff/enkib_core.toml -j 2` on 2026-12-24: SIGNOFF PASS, with
DRC, LVS, extraction and the planted `unit_drain_on_neighbour` (unit 4's drain strips on unit 3's drain rail) caught by
LVS. The cell is 3663.7 um² as before. `core_gmr`, now taken over the five assignments with the schematic switches,
read 0.000% at typical, −0.393% at slow and −1.140% at fast. The extracted netlist holds each unit's body on its own
source. `make rules` found no violation.

The runs below are from earlier versions of the core.

The isolated-well core with MA and MB was run with `signoff run signoff/enkib_core.toml -j 1` on 2026-12-24: SIGNOFF PASS, with DRC,
LVS, extraction and the planted `mb_drain_on_da` (the fault of that version) caught. The cell is 3663.7 um², against 2434.9 um² for the core of
50/4 devices without wells. `core_gmr` was 0.0% at typical, +0.120% at slow and −1.173% at fast. `layout/rules.py`
found no violation. The extracted netlist holds MB's bodies on `sb` and MA's on `vss`. The extraction leaves out the
isolbox junctions (p-well to ring and ring to substrate), so the benches place the kit's `isolbox` for each well
beside the cell (`design/enkib_core_wells.spice`), which `signoff/pending` lists.

The table and notes below are from the earlier core of 50/4 devices without wells, from
`signoff run signoff/enkib_core.toml -j 2` on 2026-12-24, with capacitance extraction only. DRC has zero errors and LVS matches in all three cells. The wiring capacitance is the total of the extracted coupling capacitors.

| Cell | Area (um²) | Wiring (fF) |
|---|---|---|
| `enkib_core` | 2434.9 | 198.3 |
| `enkib_tia_sources` | 1665.9 | 108.9 |
| `enkib_tia_loads` | 1446.1 | 120.9 |

In `enkib_core`, `vg` carries 158 fF (121 fF of it to `vss`, mostly the gate rail and the poly bars), `da` 15 fF, `db` 25 fF and `sb` 27 fF. The schematic's estimates for the last three were 15, 25 and 15 fF.

`core_gmr` from the same run, on the extracted cells with `enkib_tia`'s other devices, `enkib_bias`, `enkib_latch` and `enkib_filter` as schematics:

| Corner | gm·R | Error against typical | Decision point |
|---|---|---|---|
| typical | 1.06502 | 0.000% | 183.4 mV |
| slow | 1.06573 | +0.066% | 232.7 mV |
| fast | 1.03410 | −2.903% | 106.7 mV |

These figures took gm along the loaded sweep, before the bench held MA's drain. With the drain held, the clean-clone
`signoff run signoff/enkib_core.toml` of 2026-12-24 gives 0.000% at typical, +0.876% at slow and −3.186% at fast.

The limit is ±5%. The planted fault `mb_drain_on_da` (the drain strips of the outer right MB copy on the `da` rail) was caught by LVS in that run.

Other runs on the drawn cells:

- `signoff sim signoff/enkib.toml crossover --corner typical --schematic -j 2` gave the same figures to every printed digit before and after the TIA pairs were moved into their own cells (2026-12-24), including both mismatch sets.
- `signoff sim signoff/enkib.toml crossover --corner typical -j 2` on the extracted cells (2026-12-24): worst `gmr_error_pct` −3.92% at 105 C and 1.08 V, as on the schematic. Over 40 mismatch samples the sigma of `gmr_error_pct` was 0.78% at 0 C and 0.48% at 105 C, against 1.01% and 0.64% on the schematic. The extracted devices are one instance a finger, each with its own draw. Why that lowers the spread has not been checked.
- `signoff sim signoff/enkib.toml dac --corner typical -j 2`: `tau_ns` 30.3. `outputs` at typical: `compliance_pct` 0.28 (both 2026-12-24).
- `signoff sim signoff/enkib.toml powerup --corner typical -j 2` (2026-12-24) at window shifts 0, ¼, ½ and ¾ LSB: `ready_us` 35.0 to 36.0, `ripple_pct` 0.12 to 0.28, `gmr_error_pct` −0.18 to +0.15.
- `signoff sim signoff/enkib.toml supply --corner typical -j 2` (2026-12-24): `idd_ua` 32.5.
- `make rules` on the three GDS files: no LU.b or wide-metal spacing violation (2026-12-24).

## Own rule check

`layout/rules.py` measures two of the PDK's rules on the built GDS with klayout.db, and takes the layer numbers from the PDK's layer table by name. `make test` runs it through `make rules`.

| Rule | Measured as |
|---|---|
| LU.b | every part of N+ (Activ outside pSD and NWell) within 20 um of a contacted p+ tie outside NWell |
| Metal1 wide spacing | 0.22 um beside a line wider than 0.3 um over a parallel run above 1 um |
| Metal2 to Metal5 wide spacing | 0.24 um beside a line wider than 0.39 um over a run above 1 um |
| Metal1 to Metal5, very wide | 0.6 um where width and run both exceed 10 um |
| TopMetal2 wide spacing | 5 um beside a line wider than 5 um over a run above 50 um |

The 20 um reach is a 64-sided polygon inscribed in the circle, so it errs short by under 0.025 um. A missing or unreadable file, a name missing from the layer table, or a cell with nothing on Activ or Metal1 fails with exit code 2, and a violation with exit code 1. `tests/test_rules.py` holds cases just inside and just outside each limit.

## Failures met

- The first `signoff run signoff/enkib_core.toml --only drc,lvs` failed all 24 DRC items in the three cells (among them Cnt.g, Cnt.h, Gat.a, Gat.b, M1.c, M2.b and M2.d) and LVS found unmatched gate nets. The script took the fingers of each device in the PCell's own order, which a mirrored instance reverses. The poly bar and the gate rail of every mirrored device then ran from the inner edge of one outer finger to the inner edge of the other, and the contacts of the outer fingers sat off the poly. The fingers are now sorted by position after the transformation, and the next run had no DRC error and an LVS match.
- The loads were first drawn as whole two-finger devices (D A1 B1 B2 A2 D), which centres each stack but not each device. Splitting them into single fingers left those fingers without a Via1 to the `cm` rail, because the script placed gate vias only between two poly contacts. LVS failed and `core_gmr` read +1.10% at slow and −3.48% at fast with the load gates floating. A single finger now gets its via beside its contact, and the next run passed with the figures above.

## Open points

- The PMOS cell has no substrate tie of its own, so the extraction leaves its substrate as a separate net (`untied_substrate`) with 6.7 fF to `da`, `db` and `vbp`. A tie would need a `vss` port on the cell.
- The extraction holds one more net in `enkib_core` with 19 fF to `vss` and no device. We guess that it is the rppd body.
- The benches of `signoff/enkib.toml` were run on the extracted cells at typical only, not at slow and fast.
