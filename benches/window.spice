* DAC WINDOW
* set from vg_cross_mv of the crossover bench at every corner and at the crossings
.param vwin_lo=0.005 vwin_hi=0.205
