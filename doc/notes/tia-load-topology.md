# Load of the comparator: mirror or common-mode gate

With the NMOS load diode-connected at `outn`, the A branch reaches `outp` only through the load gate. That gate carries 2 x 280 um2 of stacked device (the load needs it for 0.3 % matching), so its pole sits near 150 to 200 ns at slow, and every change of the A branch current leaves a tail at the strobe. The B branch current and the lagging source current make it worse.

We therefore take the load gate at the midpoint of the clamp, so the two load devices see only the common mode and the differential path has no mirror pole. Runs of `benches/tia_recovery.sp` at ss, 1.08 V, 0 C with the 20 fF latch stand-in in place of the latch, starting at 1, 4 and 16 LSB on the far side of the crossing and stepping to 1 LSB past it (scratch copies of the bench with only the load and the start changed):

| start | midpoint load, residue | mirror load, residue |
|---|---|---|
| 1 LSB | 0.12 LSB | 0.61 LSB |
| 4 LSB | 0.45 LSB | 1.7 LSB |
| 16 LSB | 1.0 LSB | 9.7 LSB |

Both miss the 0.02 LSB budget by far. On an earlier version of the midpoint load, with ideal 1.2 MOhm clamp halves and the three bias nodes held by ideal sources at their settled values, a 17 LSB step settled to about 0.001 LSB at the strobe. The comparator itself is fast enough, and the residue comes from the bias:

- vbp takes about 0.6 us to come within 1 % after a step across the window (scratch run at the three corners), and after small steps its tail lasts through the strobe. The source current follows it, and the load gate has to follow the source current.
- The load gate is driven only through the clamp halves (about 1 MOhm each), so a drifting source current lifted the output common mode by 0.2 to 0.3 V in the runs we examined. The cascodes then leave saturation, the core drains move, and through their gate-drain capacitance (about 75 fF) the 10 kOhm source of VG moves too.
- The triode clamp halves change their resistance with the common mode, so the lift also changes the gain.

The mirror load would handle the common mode well but cannot meet the residue with the matching it needs. The midpoint load needs either a faster load gate (a small common-mode amplifier) or a bias that settles within about 100 ns, and neither fits the present current budget.
