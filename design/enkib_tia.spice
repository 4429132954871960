* enkib_tia
.subckt enkib_tia vdd vss da db vbp vbpc vbnc outp outn

* SOURCES, 2 I_A EACH
* 360 um2 a device holds the pair to 0.12 % of 2 I_A; L = 9 um keeps the saturation voltage near 0.2 V
XMPA da vbp vdd vdd sg13_lv_pmos w=40u l=9u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMPB db vbp vdd vdd sg13_lv_pmos w=40u l=9u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* CASCODES
* each well is tied to its own source, so the gate drive carries no body effect and tracks the replica
XMCA outn vbpc da da sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMCB outp vbpc db db sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* LOAD
* stacks of two 14/10 devices, 280 um2 a side, for a pair mismatch near 0.3 % of I_A
XMLA1 outn cm loada vss sg13_lv_nmos w=14u l=10u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
XMLA2 loada cm vss vss sg13_lv_nmos w=14u l=10u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
XMLB1 outp cm loadb vss sg13_lv_nmos w=14u l=10u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
XMLB2 loadb cm vss vss sg13_lv_nmos w=14u l=10u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u

* CLAMP
* The load gate is taken at the midpoint of the clamp, so it sees only the common mode and the
* differential path has no mirror pole. Each half is a 0.15/27 triode stack whose gate comes from
* a load and clamp replica in the bias, which keeps the transresistance near 1 MOhm over corners.
XMKP1 outp vbnc clampp1 vss sg13_lv_nmos w=0.15u l=9u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMKP2 clampp1 vbnc clampp2 vss sg13_lv_nmos w=0.15u l=9u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMKP3 clampp2 vbnc cm vss sg13_lv_nmos w=0.15u l=9u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMKN1 outn vbnc clampn1 vss sg13_lv_nmos w=0.15u l=9u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMKN2 clampn1 vbnc clampn2 vss sg13_lv_nmos w=0.15u l=9u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMKN3 clampn2 vbnc cm vss sg13_lv_nmos w=0.15u l=9u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* diodes take over past about 0.3 V across a half and bound the swing of a large decision
XMDP1 outp outp cm vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDP2 cm cm outp vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDN1 outn outn cm vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDN2 cm cm outn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE LOADS
XCWP outp vss cparasitic c=5f
XCWN outn vss cparasitic c=5f
XCWCM cm vss cparasitic c=20f
XCWLA loada vss cparasitic c=5f
XCWLB loadb vss cparasitic c=5f
XCWKP1 clampp1 vss cparasitic c=1f
XCWKP2 clampp2 vss cparasitic c=1f
XCWKN1 clampn1 vss cparasitic c=1f
XCWKN2 clampn2 vss cparasitic c=1f
.ends enkib_tia
