* enkib_core
.subckt enkib_core vg drain0 drain1 drain2 drain3 drain4 source0 source1 source2 source3 source4 sb vss vdd

* Each unit device sits in an isolated p-well of its own (nBuLay under an n-well ring on vdd) with its body on its
* own source, so the five see the same well edges and a device in B's place loses the slope factor. enkib_rotate
* gives each device A's place in turn. The wells' junctions are not in the extracted netlist, so benches place
* enkib_core_wells beside this cell.

* UNIT DEVICES
* 200 um2 hold a pair's VT mismatch near 0.28 mV sigma; W/L = 50 puts the crossing near IC 0.1 at typical.
* XMU0 is the centre of the common centroid.
XMU0 drain0 vg source0 source0 sg13_lv_nmos w=100u l=2u ng=5 as=22p ad=22p ps=122.2u pd=122.2u
XMU1 drain1 vg source1 source1 sg13_lv_nmos w=100u l=2u ng=5 as=22p ad=22p ps=122.2u pd=122.2u
XMU2 drain2 vg source2 source2 sg13_lv_nmos w=100u l=2u ng=5 as=22p ad=22p ps=122.2u pd=122.2u
XMU3 drain3 vg source3 source3 sg13_lv_nmos w=100u l=2u ng=5 as=22p ad=22p ps=122.2u pd=122.2u
XMU4 drain4 vg source4 source4 sg13_lv_nmos w=100u l=2u ng=5 as=22p ad=22p ps=122.2u pd=122.2u

* DEGENERATION
* 35 squares of rppd, about 9.3 kOhm, put the crossing near 5 uA at typical
XR sb vss vss rppd w=2u l=70.5u b=0

.ends enkib_core
