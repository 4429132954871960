* The cells of bench step
* enkib_dac
.subckt enkib_dac vdd vss
.ends
