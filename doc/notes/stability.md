# Stability of the feedback loops

ENKIB has four linear feedback loops, in the TIA's common mode, the comparator's bias and the two output references.
At the three locked corners the lowest phase margin among them is 52.8 degrees, on the TIA's common-mode loop at slow,
so the specification's 45 degrees is met without a change to the circuit.

## Loops

We read every block (enkib_core, enkib_tia, enkib_bias, enkib_latch with the clock high, enkib_dac, enkib_filter and
enkib_outputs) for paths that return to their own starting node through a gain stage.

| Loop | Block | Path | Cut |
|---|---|---|---|
| `cm` | enkib_tia | `cm` drives the gates of MLA1, MLA2, MLB1 and MLB2, their drain currents move `outp` and `outn`, and the clamp halves bring the common mode back to `cm` | gates of the four load devices |
| `bias` | enkib_bias | XMAMP senses `rep` and drives `vbpc`, which sets the gate of XMCR, whose source is `rep` | gate of XMAMP |
| `source_ref` | enkib_outputs | `vpm` drives XMP0, whose current returns to `vpm` through XMPC0, and through XRP and `vpc` to the gate of XMPC0 | drain of XMPC0 |
| `sink_ref` | enkib_outputs | `vgn` drives XMN0, whose current returns to `vgn` through XMNC0, and through XRN and `vcn` to the gate of XMNC0 | drain of XMNC0 |

The two references are cut at the cascode drain rather than at the mirror gates, because the resistor path to the
cascode gate is a second return from the same node, and a cut at the gates would leave it closed.

The other feedback in the blocks is not a linear loop and is left out of the bench:

- The regeneration pair and the SR hold stage of enkib_latch are bistables with positive feedback by design. In reset
  XMRA and XMRB hold both latch outputs low and the tail is off, which leaves the regeneration pair without gain.
- The cross-coupled NOR drivers of enkib_dac have one input held by the code, so their loop gain is zero at a static code.
- Diode-connected devices (XMPD, XMNC, XMNG1 and XMSR1 in the bias) close a loop around a single node and one device.
- enkib_core and enkib_filter hold no feedback.
- The search and tracking loop through the controller is a sampled bang-bang loop, which the `powerup` rows cover.

## Bench

`enkib/stability.py` is a command bench over core, TIA, bias, latch, filter and outputs. It first finds the decision
point of the corner with the DC sweep of `crossover`. A second deck then holds VG there through one 16-square rppd unit
of the DAC (4.2 kOhm) and the filter cell, connects the blocks as in `design/enkib.spice` with its wire loads, holds
the latch in reset, and sets the four output drains at mid-rail.

The cells of the product netlist are left untouched. The bench writes a copy of `enkib_tia`, `enkib_bias` and
`enkib_outputs` in which the terminals in the table above move to a new net, and both halves of each cut net become
ports of the copy. A 0 V probe source joins the two halves in the bench deck, beside a current source of 0 A into the
loop's input half. Each loop gets two `.ac` runs from 1 kHz to 10 GHz at 200 points a decade, one with 1 V in the
probe and one with 1 A injected. The loop gain follows from the two runs by Tian's double injection, written in
Middlebrook's form T = (Tv·Ti − 1)/(2 + Tv + Ti), which needs no assumption about the impedances on either side of the
cut. Writing the copy fails when an instance is not found exactly once or its terminal holds another net.

The phase is unwrapped from 1 kHz. The margin at each point where the gain falls through 1 is 180 degrees less the
magnitude of the phase there, and a loop gives the lowest of its crossings. `phase_margin_deg` is the worst over the
loops that cross 1. A loop that never reaches 1 is printed with `_crosses_unity = 0` and its peak gain. The bench fails
when no loop crosses, when a gain is still above 1 at 10 GHz, when a raw file is missing or short, or when the TIA's
outputs differ by more than 5 mV in the loop deck.

The complex raw files are read by `read_ac` in `enkib/measure.py`, and the gain and margin come from `tian_gain` and
`loop_margin` there. `tests/test_loop_gain.py` checks them on a two-pole loop with a known margin, a loop that crosses
twice with the worse crossing in either place, an ngspice loop of two transconductors loaded on both sides of the cut
(matched to 1e-6 of its closed form), and on truncated, real-valued and missing files.

## Results

From `signoff sim signoff/enkib.toml stability --corner CORNER -j 2` on 2026-12-24, schematic with junction areas and
wire loads:

| Loop | Figure | typical | slow | fast |
|---|---|---|---|---|
| `cm` | phase margin, deg | 54.0 | 52.8 | 57.4 |
| | unity gain, MHz | 0.748 | 0.701 | 0.780 |
| | gain at 1 kHz | 68.5 | 72.7 | 53.8 |
| `bias` | phase margin, deg | 70.3 | 73.9 | 69.1 |
| | unity gain, MHz | 8.79 | 7.12 | 9.92 |
| | gain at 1 kHz | 51.5 | 36.8 | 58.4 |
| `source_ref` | phase margin, deg | 91.7 | 91.8 | 92.2 |
| | unity gain, MHz | 2.47 | 2.33 | 2.67 |
| | gain at 1 kHz | 71.4 | 63.0 | 68.9 |
| `sink_ref` | phase margin, deg | 111.9 | 113.0 | 111.4 |
| | unity gain, MHz | 2.88 | 2.85 | 2.63 |
| | gain at 1 kHz | 570 | 666 | 41.3 |
| worst | `phase_margin_deg` | 54.0 | 52.8 | 57.4 |

The decision point in these runs was 183.4, 232.7 and 106.7 mV. The common-mode loop's 52.8 degrees at 0.70 MHz at
slow agrees with the peaking near 660 kHz that the design review estimated for it, since a second-order loop with this
margin has a damping factor near 0.5.

Runs of `python3 -m enkib.stability` on 2026-12-24 outside the locked corners gave the following worst margins, in every
case on the `cm` loop:

| Point | `phase_margin_deg` |
|---|---|
| ss, 0 C, 1.08 V, res, cap and hbt bcs (`--corner slow --res bcs --cap bcs --hbt bcs`) | 53.5 |
| ff, 105 C, 1.08 V, res, cap and hbt wcs (`--corner fast --vdd 1.08 --res wcs --cap wcs --hbt wcs`) | 57.0 |
| ss, 105 C, 1.08 V (`--corner slow --temp 105`) | 57.7 |
| ss, 0 C, 1.32 V (`--corner slow --vdd 1.32`) | 52.6 |
| ff, 0 C, 1.32 V (`--corner fast --temp 0`) | 53.2 |
| ff, 105 C, 1.08 V (`--corner fast --vdd 1.08`) | 57.2 |

## The core's new ports

When the core moved into isolated p-wells it gained a vdd port for the wells' ring, and every deck got the wells'
junctions beside it. This bench was left with the old instance and stopped with 'Too few parameters for subcircuit
type "enkib_core"' at every corner. Its core now has the vdd port and the wells, as in the other benches. With the
outputs' own sink cascode bias, `python3 -m enkib.stability --corner slow` and `--corner fast` (2026-12-24) gave 52.5
and 57.1 deg for `cm`, 73.5 and 69.9 deg for `bias`, 89.6 and 89.5 deg for the sourcing reference and 86.4 and 86.4
deg for the sinking one.

## Checks of the bench

These runs used a scratch copy of the project at slow and were not committed.

- 300 fF more on each of `outp` and `outn` in `enkib_tia` took the `cm` margin from 52.8 to 35.5 degrees and its unity
  gain from 0.70 to 0.52 MHz. Capacitance on the TIA outputs, where the latch input sits, costs this loop margin directly.
- 500 fF more on `rep` in `enkib_bias` took the `bias` margin from 73.9 to 32.7 degrees.
- With the clock held low instead of high, so that the latch evaluates, the `cm` margin rose to 55.4 degrees. Reset
  is the worse state of the latch for this loop.
- 50 and 400 points a decade gave the same margins as 200 to within 0.01 degree.
- With XMAMP renamed in the scratch copy of the bias, the bench stopped with "enkib_bias holds 0 instances XMAMP" and
  exited with status 1.

## Not covered

The margins are taken at the decision point only. Far from it, during the search, the TIA outputs swing onto the clamp
diodes, and no run here has looked at the common-mode loop there. No mismatch sample and no extracted layout has been
run through this bench.
