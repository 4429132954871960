# Latch input capacitance on the comparator outputs

`design/enkib_latch.spice` has 20/1 um PMOS inputs and a copy of each input device for kickback neutralization, all on `inp` and `inn`. An AC run on the latch alone at ss, 1.08 V, 0 C, inputs at 0.4 V, gave 281 fF on each input with the clock high and 289 fF with it low. The outputs of the comparator were sized for about 20 fF of latch and give about 1 MOhm with 75 fF (time constant 60 to 80 ns over the three corners, from an AC run with a differential test current).

With the real latch, `benches/tia_recovery.sp` at ss, 1.08 V, 0 C decides 6 of its 8 cases wrongly, and 3 of 8 at ff, 1.08 V, 105 C. The output time constant grows to about 300 ns, so the outputs are still on the old side at the strobe. The latch input needs to come down to a few tens of fF, or a buffer has to sit between the two blocks. The offset budget of the latch sets its input area, so this is a trade between latch offset and comparator speed.
