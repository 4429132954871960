* enkib_core
.subckt enkib_core vg da db sb vss vdd

* Each unit device sits in an isolated p-well of its own (nBuLay under an n-well ring on vdd) with its body on its
* own source, so the five see the same well edges and B's side of the crossing loses the slope factor. The wells'
* junctions are not in the extracted netlist, so benches place enkib_core_wells beside this cell.

* UNIT DEVICE A
* 200 um2 hold the pair's VT mismatch near 0.28 mV sigma; W/L = 50 puts the crossing near IC 0.1 at typical
XMA da vg vss vss sg13_lv_nmos w=100u l=2u ng=5 as=22p ad=22p ps=122.2u pd=122.2u

* DEVICE B, FOUR COPIES OF A
XMB1 db vg sb sb sg13_lv_nmos w=100u l=2u ng=5 as=22p ad=22p ps=122.2u pd=122.2u
XMB2 db vg sb sb sg13_lv_nmos w=100u l=2u ng=5 as=22p ad=22p ps=122.2u pd=122.2u
XMB3 db vg sb sb sg13_lv_nmos w=100u l=2u ng=5 as=22p ad=22p ps=122.2u pd=122.2u
XMB4 db vg sb sb sg13_lv_nmos w=100u l=2u ng=5 as=22p ad=22p ps=122.2u pd=122.2u

* DEGENERATION
* 35 squares of rppd, about 9.3 kOhm, put the crossing near 5 uA at typical
XR sb vss vss rppd w=2u l=70.5u b=0

.ends enkib_core
