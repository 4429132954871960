* enkib_tia
.subckt enkib_tia vdd vss da db vbp vbpc vbnc outp outn

* SOURCES, 2 I_A EACH
XSOURCES vdd vbp da db enkib_tia_sources

* CASCODES
* each well is tied to its own source, so the gate drive carries no body effect and tracks the replica
XMCA stagen vbpc da da sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMCB stagep vbpc db db sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* LOAD
XLOADS stagen stagep cm vss enkib_tia_loads

* CLAMP
* The load gate is taken at the midpoint of the clamp, so it sees only the common mode and the
* differential path has no mirror pole. Each half is a 0.15/27 triode stack whose gate comes from
* a load and clamp replica in the bias, which keeps the transresistance near 1 MOhm over corners.
XMKP1 stagep vbnc clampp1 vss sg13_lv_nmos w=0.15u l=9u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMKP2 clampp1 vbnc clampp2 vss sg13_lv_nmos w=0.15u l=9u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMKP3 clampp2 vbnc cm vss sg13_lv_nmos w=0.15u l=9u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMKN1 stagen vbnc clampn1 vss sg13_lv_nmos w=0.15u l=9u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMKN2 clampn1 vbnc clampn2 vss sg13_lv_nmos w=0.15u l=9u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMKN3 clampn2 vbnc cm vss sg13_lv_nmos w=0.15u l=9u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* diodes take over past about 0.3 V across a half and bound the swing of a large decision
XMDP1 stagep stagep cm vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDP2 cm cm stagep vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDN1 stagen stagen cm vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDN2 cm cm stagen vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* BUFFER
* The latch input (72 to 148 fF) would sit on the clamp's megohm and hold the last decision, so a
* PMOS pair with diode loads drives it instead. The pair crosses over (stagen drives outp) to keep the
* comparator's sign. Its wells sit on vdd because with them on the tail the held-drain sweep of
* crossover found no operating point at slow.
* tail from vbp, an eighth of a source
XMBT buftail vbp vdd vdd sg13_lv_pmos w=5u l=9u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMBP outn stagep buftail vdd sg13_lv_pmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMBN outp stagen buftail vdd sg13_lv_pmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* loads long enough to put the latch input near 0.3 V
XMBLP outp outp vss vss sg13_lv_nmos w=3u l=6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMBLN outn outn vss vss sg13_lv_nmos w=3u l=6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* WIRE LOADS
XCWSP stagep vss cparasitic c=5f
XCWSN stagen vss cparasitic c=5f
XCWPT buftail vss cparasitic c=3f
XCWP outp vss cparasitic c=3f
XCWN outn vss cparasitic c=3f
XCWCM cm vss cparasitic c=20f
XCWKP1 clampp1 vss cparasitic c=1f
XCWKP2 clampp2 vss cparasitic c=1f
XCWKN1 clampn1 vss cparasitic c=1f
XCWKN2 clampn2 vss cparasitic c=1f
.ends enkib_tia
