* enkib_pair
.subckt enkib_pair vg da db sb vss vdd rotate0 rotate1 rotate2 rotate3 rotate4
XCORE vg drain0 drain1 drain2 drain3 drain4 source0 source1 source2 source3 source4 sb vss vdd enkib_core
XROTATE vdd vss da db sb drain0 drain1 drain2 drain3 drain4 source0 source1 source2 source3 source4
+ rotate0 rotate1 rotate2 rotate3 rotate4 enkib_rotate
XWELLS source0 source1 source2 source3 source4 vss vdd enkib_core_wells
.ends enkib_pair
