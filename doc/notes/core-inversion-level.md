# Inversion level of the core and the drift of gm·R

We scanned the unit device from W/L = 2 to 40 (L from 2 to 10 um, gate area at least 100 um2), each time with R set for I_A = 5 uA at typical, on the core alone with both drains held at 0.5 V. Over that whole range the error of gm·R at 105 C stayed between -2.6 % and -3.4 % of the typical 27 C value, and at 0 C between +0.8 % and +1.3 %. The inversion coefficient changes that drift by a few tenths of a percent only, so it cannot centre it; the drift comes from the devices' own temperature behaviour and not from the shift of IC with temperature. Changing R by 20 % moves gm·R at 27 C by only about 1 %.

The choice is therefore set by the window and by matching:

- MA = 50/4 um (5 fingers), IC about 0.67 at typical, 200 um2 of gate, pair VT sigma about 0.31 mV.
- R = rppd 2/70.5 um, I_A = 5.0 uA at typical.
- The crossing then runs from 97 mV (ff, 105 C, res wcs, 1.08 V) to 242 mV (ss, 0 C, res bcs, 1.08 V), which sits inside the planned 80 to 260 mV window with 16 to 18 mV to spare at either end. The shorter 50/2.5 device of the first cut, at 5 uA, would have put the fast hot crossing 3 mV from the bottom of the window.

In the full comparator (`benches/tia_dc.sp`, 27 points of corner, supply and temperature) the worst errors are -4.5 % at ss, 1.08 V, 105 C and +1.6 % at ss, 1.32 V, 0 C. The share beyond the core's own drift comes from the drain voltage of MA, which follows the supply (see bias-drain-tracking).
