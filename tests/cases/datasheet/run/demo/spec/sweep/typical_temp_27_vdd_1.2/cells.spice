* The cells of bench sweep
* enkib_core, extracted by Magic
.subckt enkib_core vg da db sb vss
.ends
* enkib_bias
.subckt enkib_bias vdd vss vg vbp vbpc vbnc
.ends
