# Chopping the comparator

The comparator's offset is chopped inside `enkib_tia`. The cell takes the controller's `chop` (a logic level, vdd or
vss, changing on the rising clock edge with the code) and swaps two pairs of nets with it:

- the drains of the two PMOS sources (`enkib_tia_sources`) between `da` and `db`,
- the drains of the two cascodes between `stagen` and `stagep`, so that the loads, the clamp, the buffer and the
  latch all see the signal inverted.

With chop = 1 the source mismatch enters with the opposite sign, and everything after the cascodes sees the signal
with the opposite sign, so `cmp` is inverted and the controller uses `cmp ^ chop`. Every offset of sources, loads,
clamp, buffer and latch then appears with opposite signs in the two phases, and the tracked code, which alternates
phases, settles on their mean. The cascodes are not chopped. The drawn cells keep their netlists and ports, and the
switches stay schematic in `enkib_tia`.

| chop | source A drives | cascode A drives | `cmp` for VG above the crossing |
|---|---|---|---|
| 0 | `da` | `stagen` | 1 |
| 1 | `db` | `stagep` | 0 |

## Switches

| Devices | Kind | W/L (um) | Between | Gates |
|---|---|---|---|---|
| XMSAA, XMSBB, XMSAB, XMSBA | PMOS | 4/0.13 | source drains and `da`, `db` | `gpa`, `gpb` |
| XMSAN, XMSBP, XMSAP, XMSBN | NMOS | 2/0.13 | cascode drains and `stagen`, `stagep` | `chopn`, `chop` |
| XMTAN, XMTBP, XMTAP, XMTBN | PMOS | 2/0.13 | beside the NMOS stage switches | `chop`, `chopn` |
| XMD1 to XMD3 | inverters | 0.3/4 and 0.6/4 | delay chain from `chop` | |
| XMGA*, XMGB* | NOR gates | 0.5/0.13 and 2/0.13 | make `gpa`, `gpb` | |
| XMIN, XMIP | inverter | 0.5/0.13 and 1/0.13 | makes `chopn` | |

- The source switches are PMOS because `da` and `db` sit near vdd - 0.4 V. A series resistance on a current
  source's drain only costs saturation margin, and the fast corner leaves the sources 66 mV, so 4/0.13 keeps the
  drop to 8 to 13 mV there (50 mV at slow, where the margin is 278 mV).
- The source switches make before they break. `gpa` is chop AND its delayed copy, `gpb` the same for the complement,
  which gives 16 ns of overlap at slow. Driven by `chop` and one inverter, both switches of a source were open for
  an instant at each edge, the core pulled `da` and `db` down by 55 mV, and VG jumped by 10 LSB for a few ns. With
  the overlap the channel charge still moves VG by about 2 mV either way at the two ends of the overlap, for some
  tens of nanoseconds.
- The stage switches follow `chop` directly, so the stage is never shorted. On a cascode's drain the resistance
  only eats the cascode's margin. With 1/0.13 NMOS the cascode kept 77 of its 105 mV at slow and the decision moved
  by 0.02 LSB, so they are 2/0.13 (95 mV kept). They are no larger because their capacitance sits on the clamp's
  megohm.
- The stage switches are transmission gates. After a 16 LSB step at slow the stage rose to 0.47 V, an NMOS switch
  alone could no longer carry the cascode's current, the cascode drain climbed to 0.86 V and `residue_lsb` read
  0.83 to 0.88. With the PMOS halves it reads 0.52.
- Every node sees one switch open as another closes, on gates of opposite sense, so their channel and overlap
  charge mostly cancel.
- The added logic draws no static current.

## Decision point

`benches/tia_dc.sp` now sweeps VG twice in one run, with `chop` at 0 and then at 1, and prints both crossings and
their difference `chop_shift_lsb`. Without mismatch the two phases differ only by the switches' own error. "Before"
is the same bench on the comparator without switches (commit 23a96c6). Runs: `python3 -m enkib.sim
benches/tia_dc.sp --corner typical`, `slow`, `fast` and `fast --vdd 1.08 --temp 105`, 2026-12-24.

| corner | crossing before (mV) | chop 0 (mV) | chop 1 (mV) | moved by the switches (LSB) | `chop_shift_lsb` |
|---|---|---|---|---|---|
| typical | 127.1224 | 127.1220 | 127.1224 | -0.001 | +0.0010 |
| ss, 1.08 V, 0 C | 186.5716 | 186.5710 | 186.5705 | -0.0015 | -0.0013 |
| ff, 1.32 V | 26.7245 | 26.7260 | 26.7260 | +0.004 | +0.00003 |
| ff, 1.08 V, 105 C | 30.7799 | 30.7823 | 30.7823 | +0.006 | +0.0001 |

| corner | source switch drop (mV) | stage switch drop (mV) | source margin (mV) | cascode margin (mV) | off-state leakage |
|---|---|---|---|---|---|
| typical | 12.4 | 4.0 | 190 (203 before) | 275 (279 before) | 0.08 fA |
| ss, 1.08 V, 0 C | 50.5 | 10.8 | 228 (278) | 95 (105) | below 0.001 fA |
| ff, 1.32 V | 8.1 | 3.7 | 58 (66) | 434 (438) | 0.8 pA |
| ff, 1.08 V, 105 C | 13.3 | 6.7 | 54 (67) | 198 (204) | 1.5 pA |

The leakage is the channel current of the open switches at the decision point (`switch_leak_na`), where both sides
of an open switch sit within a few millivolts, against 10 nA for half an LSB. Junction leakage is not in it. The
resistance moves the decision by at most 0.006 LSB (ff, 1.08 V, 105 C), and the two phases agree to 0.0013 LSB.

`benches/tia_chop.sp` holds the switches' error to two rows of our own in `signoff/enkib.toml`. It finds the
crossing in both phases on a 10 uV sweep (`chop_error_lsb`, the difference), then holds VG at each phase's crossing,
toggles `chop` at 1 and 2 us and reads the outputs at the strobe 500 ns later, in either phase
(`chop_residue_lsb`). Both rows allow 0.02 LSB. Runs: `python3 -m enkib.sim benches/tia_chop.sp` at the four
points above, and `signoff sim signoff/enkib.toml tia_chop --corner slow --schematic`, 2026-12-24.

| corner | `chop_error_lsb` | `chop_residue_lsb` |
|---|---|---|
| typical | below 0.0003 | 0.0055 |
| ss, 1.08 V, 0 C | below 0.0003 | 0.0032 |
| ff, 1.32 V | below 0.0003 | 0.0055 |
| ff, 1.08 V, 105 C | below 0.0003 | 0.0037 |

The crossings are printed to 0.1 uV (0.0003 LSB) and agree to the last digit at every point.

## Mismatch

`tia_dc` at slow with mismatch on the comparator alone (`mm_ok=0` on the core and the bias, in a scratch copy of the
design), seeds 1 to 8. The mismatch-free crossing with the same model sections is 186.5454 mV. Offsets in LSB:

| seed | chop 0 | chop 1 | mean of the phases |
|---|---|---|---|
| 1 | -1.120 | +0.833 | -0.143 |
| 2 | -0.037 | +0.135 | +0.049 |
| 3 | -0.112 | +0.490 | +0.189 |
| 4 | -1.182 | +1.293 | +0.055 |
| 5 | +0.508 | -0.445 | +0.031 |
| 6 | -0.566 | +0.704 | +0.069 |
| 7 | -1.534 | +1.562 | +0.014 |
| 8 | -0.310 | +0.310 | +0.000 |

Over seeds 1 to 32 the offset is 0.70 LSB rms in chop 0 and 0.63 LSB in chop 1, against 0.71 LSB on the comparator
without switches (same seeds, same scratch setup). The mean of the phases leaves 0.10 LSB rms (at most 0.24 LSB), and
the phases lie either side of the mismatch-free crossing in 30 of 32 seeds. Seeds with the switches added draw
different samples for the other devices, so a seed's offset before and after cannot be compared one by one.

What the mean leaves, from runs with mismatch on one group alone (seeds 1 to 4, same scratch setup):

- the cascodes, not chopped, about 0.05 LSB rms, the same in both phases,
- the buffer's pair and diode loads, about 0.06 LSB rms a phase, with opposite signs in the two phases, so chopped.

The bias (`enkib_bias`) moves the crossing by 0.02 to 0.26 LSB at slow (seeds 1 to 4), the same in both phases. Our
guess is that it does so through the core's drain voltage. A variant that crossed the core drains at the TIA's input
moved the crossing by 3.6 LSB at slow for a 75 mV lower drain (see below), about 0.05 LSB per mV. The latch's own
offset (1.1 mV sigma at its input, see latch-offset) sits after the swap and is chopped, but `tia_dc` holds the latch
in reset and does not show it.

## Recovery

`benches/tia_recovery.sp` now toggles `chop` at every rising clock edge, as the loop does, reads the outputs as
(outp - outn)(1 - 2 chop) and the decision as `cmp ^ chop`. Its sweeps and the strobed cycles of the steps run with
chop = 1. Two cases were added with VG held at the crossing and only `chop` toggling, one strobed in each phase;
the worse residue is `chop_residue_lsb`, the charge the switches leave at the strobe. Runs: `python3 -m enkib.sim
benches/tia_recovery.sp --corner slow`, `--corner fast --vdd 1.08 --temp 105` and `--corner typical`, 2026-12-24.
"Before" is the bench without chop on the comparator without switches.

| figure | ss, before | ss, after | ff 1.08 V 105 C, before | after | typical, before | after |
|---|---|---|---|---|---|---|
| `tau_output_ns` | 98.5 | 117.8 | 80.3 | 92.8 | 89.9 | 105.5 |
| `lsb_mv` | 39.0 | 38.8 | 34.6 | 34.4 | 38.5 | 38.5 |
| `residue_lsb`, from 16 LSB | 0.514 | 0.517 | 0.763 | 0.761 | 0.673 | 0.685 |
| `residue_track_lsb` | 0.031 | 0.041 | 0.026 | 0.031 | 0.032 | 0.036 |
| `chop_residue_lsb` | | 0.0031 | | 0.0037 | | 0.0055 |
| `residue_window_lsb` | 7.44 | 0.93 | 1.00 | 1.00 | 1.19 | 0.97 |
| `vg_left_lsb` | 0.95 | 0.61 | 0.04 | 0.04 | | |
| wrong decisions of 10 | 4 | 0 | 2 | 2 | 4 | 0 |

The residue from 16 LSB is no worse. The tracking step is worse by 0.010 LSB at slow and 0.005 LSB at fast. At slow
its two cases read +1.61 and +1.16 mV against the sweep, a common part of 0.036 LSB (0.030 before) and a memory part
of 0.006 LSB (0.0002 before). A scratch copy of the bench with `chop` held high gave 0.037 LSB at slow and 0.031 at
fast. Most of the increase therefore comes with the switches' capacitance on the stage (the output time constant
rose from 98 to 118 ns at slow), and the toggling adds 0.004 LSB at slow and nothing at fast. The chop alone leaves
0.003 to 0.006 LSB at the strobe.

With `chop` toggling, a tracking step leaves the stage where it was, because the signal changes sign and so does the
stage's connection. At slow the stage ends the step within 1.3 mV of where it started, after a kick of up to 28 mV
at the end of the overlap.

## Loops and supply

`python3 -m enkib.stability --corner slow` and `--corner typical`, 2026-12-24, with `chop` at 0:

| loop | slow, before | slow, after | typical, before | typical, after |
|---|---|---|---|---|
| cm (phase margin, unity gain) | 69.3 deg, 0.80 MHz | 65.9 deg, 0.78 MHz | 71.2 deg, 0.85 MHz | 68.1 deg, 0.84 MHz |
| bias | 66.5 deg, 4.26 MHz | 70.1 deg, 4.31 MHz | 65.0 deg, 5.03 MHz | 69.0 deg, 5.15 MHz |
| source_ref | 89.6 deg | 89.6 deg | 89.5 deg | 89.5 deg |
| sink_ref | 86.4 deg | 86.4 deg | 86.4 deg | 86.4 deg |

The cm loop runs from the clamp's midpoint through the loads to the stage nodes, which carry the stage switches' and
cascode drains' capacitance. It does not pass through a switch.

The comparator's static current is unchanged: `idd_tia_ua` in `tia_dc` (core and TIA) reads 20.325 uA at typical
against 20.331 before. `python3 -m enkib.supply --corner typical` (2026-12-24) gives 37.558 uA against 37.563
before, with `chop` held at vss by `loop.py`, so it does not see the switching. In the recovery bench at slow, with VG held at the crossing, the
TIA's supply delivers 107 and 49 fC at the two edges of `chop`, 0.08 uA at 1 MHz, and the controller's output charges
the gates on `chop` besides.

With `chop` held at vss, `python3 -m enkib.powerup --corner typical` (2026-12-24) reads as before: ready at 46.0 us,
lock margin 7.56 us, gm*R error -0.028%, ripple 0.248% and two codes while tracking. The loop with `chop` toggling
waits for the controller.

## Placements that were tried

- Switches in series with the load stacks and across the latch inputs, the placement first built. A switch in series
  with a load acts as a cascode in triode and raised the transresistance at slow from 2.75 to 2.90 MOhm (2/0.13),
  3.08 (1/0.13) and 3.48 MOhm (0.5/0.13). `residue_lsb` rose to 0.68 at slow with `chop` toggling and 0.70 with it
  held. A scratch copy with the load switches replaced by 1 Ohm gave 2.76 MOhm and 0.53 again. That placement also
  leaves the buffer's offset in. Crossing the cascode drains instead chops the buffer and the clamp as well, with
  two sets of switches in place of three.
- The core drains crossed at the TIA's input (a scratch copy of the design), four PMOS switches that would chop the
  cascodes too. Each switch carries a core current, and its drop lowered the core drains by 75 mV at slow. The
  crossing moved by +1.40 mV (3.6 LSB) at slow and +0.10 mV (0.26 LSB) at typical. Not kept.
