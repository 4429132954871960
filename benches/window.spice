* DAC WINDOW
* set from vg_cross_mv of the crossover bench at every corner and at the crossings
.param vwin_lo=0.080 vwin_hi=0.260
