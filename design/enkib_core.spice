* enkib_core
.subckt enkib_core vg da db sb vss

* UNIT DEVICE A
* L = 2.5 um and 125 um2 hold the pair's VT mismatch near 0.35 mV sigma
XMA da vg vss vss sg13_lv_nmos w=50u l=2.5u ng=5 as=11u ad=11u ps=62.2u pd=62.2u

* DEVICE B, FOUR COPIES OF A
XMB1 db vg sb vss sg13_lv_nmos w=50u l=2.5u ng=5 as=11u ad=11u ps=62.2u pd=62.2u
XMB2 db vg sb vss sg13_lv_nmos w=50u l=2.5u ng=5 as=11u ad=11u ps=62.2u pd=62.2u
XMB3 db vg sb vss sg13_lv_nmos w=50u l=2.5u ng=5 as=11u ad=11u ps=62.2u pd=62.2u
XMB4 db vg sb vss sg13_lv_nmos w=50u l=2.5u ng=5 as=11u ad=11u ps=62.2u pd=62.2u

* DEGENERATION
* 26 squares of rppd, about 6.8 kOhm, put the crossing near 6.6 uA at typical
XR sb vss vss rppd w=2u l=52u b=0

* WIRE LOADS
XCWDA da vss cparasitic c=15f
XCWDB db vss cparasitic c=25f
XCWSB sb vss cparasitic c=15f
.ends enkib_core
