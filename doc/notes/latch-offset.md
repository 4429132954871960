# Offset of the latch against its input capacitance

The offset was measured in scratch decks, not kept in the tree, each holding twelve copies of the latch on 1 kOhm sources with 40 fF. The differential input was ramped by 12 mV over 70 clock cycles and the first cycle that decided high was read. Each mismatch seed (`--seed`) gives twelve samples.

- With a hard tail (8/0.13 um) and 40/0.5 um inputs, the sigma was 2.4 mV over 24 samples at typical with 0.4 V of common mode. With only the input pair mismatched it gave 1.25 mV, against 0.70 mV from its VT mismatch alone. The inputs ran in strong inversion, where the kit's 2 nm length mismatch at L = 0.5 um weighs nearly as much. The regeneration devices alone gave 1.1 mV and the rest 0.4 mV.
- A weak tail (1/1 um) leaves the inputs near weak inversion. The same inputs then gave 0.91 mV, and 0.86 mV with a 0.5/1 um tail.
- That input pair, with its neutralizing copies, has the gate area of the 20/1 um pair for which 281 to 289 fF were measured on each input (see tia-latch-load). In `benches/latch.sp` two to three of the 16 decisions were then wrong. With a time constant near 650 ns the 2 MOhm source does not settle in the 900 ns between decisions, which we take to be the cause.

The inputs are now 10/1 um, with 72 to 148 fF on each input (AC runs on the latch alone at typical and slow, 0.3 and 0.7 V common mode, with the clock high and low). The sigma is 1.24 mV over 36 samples at typical, 0.4 V, and 1.09 mV over 24 samples at slow, 0.7 V, above the 0.8 mV target. With 4/1 um inputs the input falls to about 57 fF and the sigma rises to 2.0 mV over 24 samples at typical, and the delay at slow grows to 149 ns with the same tail. The 0.8 mV target would need about 20 um2 for each input device, and with the copies close to 300 fF on each comparator output.
