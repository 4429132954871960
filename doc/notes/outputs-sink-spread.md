# Spread of the sinking outputs over mismatch

No row of the specification judges the output currents over mismatch. `make spread` (`scripts/spread.py`, 100 fixed
seeds at slow, every drain at mid-rail, 2026-12-24) found the sinking outputs spread about twice as much as the
sourcing ones. At VG = 0.23 V (I_A = 3.8 uA, near the slow decision point) one sigma is 3.5% for each sink and 1.6%
for each source. The two sinks move together (correlation 0.87), as do the two sources (0.93), so most of the spread
lies in the reference that each pair shares and not in each output's own mirror.

The cause is a guess, not isolated by a run: the sinks' gate voltage is set by one 4/2 um device, `XMN0` in
`design/enkib_outputs.spice`. By hand, its 8 um² of gate give about 1.4 mV of VT sigma at 3.9 mV·um, which is near 2% of
current in moderate inversion before the PMOS reference and the output units add theirs.

Not fixed in this release. A larger `XMN0` and output units at the same W/L would cut the spread, but they load `vgn`
and move the sinking reference's loop, whose phase margin and the compliance row would have to be run again. The
datasheet states the figure.
