* enkib_rotate
.subckt enkib_rotate vdd vss da db sb drain0 drain1 drain2 drain3 drain4 source0 source1 source2 source3 source4
+ rotate0 rotate1 rotate2 rotate3 rotate4

* Device k takes A's place while rotatek is high: its drain goes to da and its source to vss. Otherwise its drain
* goes to db and its source to sb. Both polarities of every select are made here, so a rotate input sees one small
* inverter.

* SOURCE SWITCHES
* In A's place a device carries I through its vss switch, in B's place I/4 through its sb switch. The sb switch sits
* about 40 mV up on sb with its body on vss, so at a quarter of the vss switch's width it dropped 19 to 29% more
* (typical, slow). At 1.15/4 of it the drops match within 0.08 mV from slow to fast and shift VG alike, leaving the
* crossing current in place. The core device's body is on its own source, before the switch, so the drop is a pure
* VGS shift.
* Thin oxide, as the rest of the core: a thick-oxide switch leaks less for the same drop, but is not a device of
* this design. The off vss switches in B's place and A's off sb switch carry sb to vss past R, so the width trades
* that leakage (about 3e-3 of I_A at ff 105 C) against the drop (0.75 mV at ss 0 C), which the widths make
* common to A and B.
XSV0 source0 select0 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSB0 source0 deselect0 sb vss sg13_lv_nmos w=1.15u l=0.13u ng=1 as=0.391p ad=0.391p ps=2.98u pd=2.98u
XSV1 source1 select1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSB1 source1 deselect1 sb vss sg13_lv_nmos w=1.15u l=0.13u ng=1 as=0.391p ad=0.391p ps=2.98u pd=2.98u
XSV2 source2 select2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSB2 source2 deselect2 sb vss sg13_lv_nmos w=1.15u l=0.13u ng=1 as=0.391p ad=0.391p ps=2.98u pd=2.98u
XSV3 source3 select3 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSB3 source3 deselect3 sb vss sg13_lv_nmos w=1.15u l=0.13u ng=1 as=0.391p ad=0.391p ps=2.98u pd=2.98u
XSV4 source4 select4 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSB4 source4 deselect4 sb vss sg13_lv_nmos w=1.15u l=0.13u ng=1 as=0.391p ad=0.391p ps=2.98u pd=2.98u

* DRAIN SWITCHES
* In series with a saturated device, but the drain still moves with the current through g_ds, so they are wide
* enough for 5 mV at ss 0 C. The da switch is four times as wide as the db switch, so A's and B's drains sit equally
* far below da and db and their VDS match.
XDA0 drain0 deselect0 da vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=7.7p ad=7.7p ps=40.8u pd=40.8u
XDB0 drain0 select0 db vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.9p ad=1.9p ps=10.2u pd=10.2u
XDA1 drain1 deselect1 da vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=7.7p ad=7.7p ps=40.8u pd=40.8u
XDB1 drain1 select1 db vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.9p ad=1.9p ps=10.2u pd=10.2u
XDA2 drain2 deselect2 da vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=7.7p ad=7.7p ps=40.8u pd=40.8u
XDB2 drain2 select2 db vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.9p ad=1.9p ps=10.2u pd=10.2u
XDA3 drain3 deselect3 da vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=7.7p ad=7.7p ps=40.8u pd=40.8u
XDB3 drain3 select3 db vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.9p ad=1.9p ps=10.2u pd=10.2u
XDA4 drain4 deselect4 da vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=7.7p ad=7.7p ps=40.8u pd=40.8u
XDB4 drain4 select4 db vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.9p ad=1.9p ps=10.2u pd=10.2u

* SELECT DRIVERS
XIN0 deselect0 rotate0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIP0 deselect0 rotate0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBN0 select0 deselect0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBP0 select0 deselect0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XIN1 deselect1 rotate1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIP1 deselect1 rotate1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBN1 select1 deselect1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBP1 select1 deselect1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XIN2 deselect2 rotate2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIP2 deselect2 rotate2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBN2 select2 deselect2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBP2 select2 deselect2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XIN3 deselect3 rotate3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIP3 deselect3 rotate3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBN3 select3 deselect3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBP3 select3 deselect3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XIN4 deselect4 rotate4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIP4 deselect4 rotate4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBN4 select4 deselect4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBP4 select4 deselect4 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends enkib_rotate
