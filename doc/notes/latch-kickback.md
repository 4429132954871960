# Kickback of the latch onto the comparator outputs

The latch is a StrongARM with a PMOS input pair on a clocked tail, reset low while clk is high. Each input channel forms when the tail rises at the falling clock edge and vanishes at reset. On a source of 2 MOhm with 40 fF, as the comparator outputs give, that charge moves inp and inn by far more than the signal.

- The first cut (20/1 um inputs, hard tail) moved inp by about 0.4 V at the falling edge and to -0.45 V at reset, 23 fC and 45 fC a side. The decisions in `benches/latch.sp` were still right at typical, but at ss, 1.08 V, 0 C with 0.7 V of common mode the upward kick starved the input pair and the delay grew to 144 ns.
- A copy of each input device, with gate on the input and source and drain on the clock, holds the opposite charge. With the copies the net charge at the falling edge fell to about 2.8 fC and the slow delay to 13 ns, but the 1 to 2 ns glitch stayed at about 0.4 V, because the copies switch with the clock edge and the inputs with the tail.

The tail is now weak (see latch-offset), so the input channels form more slowly. The copies are fed from clk through about 50 kOhm to follow. The bench gives kickback_fc = 2.8, 4.1 and 2.8 fC a side at the falling edge at typical, slow and fast, 0.13 to 0.77 fC of it differential, and 1.0 to 2.7 fC at reset. The glitch peaks at 204 to 331 mV and 45 to 88 mV is left 30 ns after the edge (`python3 -m enkib.sim benches/latch.sp --corner typical`, `--corner slow` and `--corner fast`).
