# Closed-loop gm·R of a mismatch sample

A review run of `powerup` at slow with a mismatch sample (`python3 -m enkib.powerup --corner slow --seed 3`) printed a
closed-loop gm·R error of -8.9%, while the crossover bench of the same corner keeps every sample within about 2%
(sigma 1.0% at 0 C).

Cause: the figure was taken on a second deck, the DC characteristic of core, TIA and bias. ngspice draws mismatch
instance by instance in netlist order, so with the same seed the core of that deck holds other values than the core
inside the whole circuit. The loop's VG was then read on the characteristic of a different sample.

Fix: `powerup` leaves closed-loop gm·R out when it runs a mismatch sample and says so. Ready time, lock and ripple of
the sample are still printed. The locked loop rows run without mismatch, where both decks hold the same devices.
