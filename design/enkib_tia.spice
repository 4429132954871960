* enkib_tia
.subckt enkib_tia vdd vss da db vbp vbpc vbnc chop outp outn

* CHOP PHASES
* The source switches make before they break, by the delay of a slow chain (16 ns at slow).
* When both were open for an instant, the core pulled da and db down and kicked VG by 10 LSB.
XMD1N chopb chop vss vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMD1P chopb chop vdd vdd sg13_lv_pmos w=0.6u l=4u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
XMD2N chopd chopb vss vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMD2P chopd chopb vdd vdd sg13_lv_pmos w=0.6u l=4u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
XMD3N chopdb chopd vss vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMD3P chopdb chopd vdd vdd sg13_lv_pmos w=0.6u l=4u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
* gpa low while chop or its delayed copy is low, gpb likewise for chopb
XMGAN1 gpa chopb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMGAN2 gpa chopdb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMGAP1 gpa1 chopb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMGAP2 gpa chopdb gpa1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMGBN1 gpb chop vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMGBN2 gpb chopd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMGBP1 gpb1 chop vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMGBP2 gpb chopd gpb1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* fast complement for the stage switches, which must not short the stage
XMIN chopn chop vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIP chopn chop vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SOURCES, 2 I_A EACH
XSOURCES vdd vbp srca srcb enkib_tia_sources

* SOURCE SWAP
* PMOS, because da and db sit near vdd - 0.4 V. The fast corner leaves the sources only 66 mV of
* saturation margin, so 4/0.13 keeps the drop to 8 to 13 mV there; on a current source's drain the
* series resistance matters no more than that. Each node sees one switch open as another closes,
* on gates of opposite sense, so their channel and overlap charge mostly cancel.
XMSAA srca gpa da vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSBB srcb gpa db vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSAB srca gpb db vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSBA srcb gpb da vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* CASCODES
* each well is tied to its own source, so the gate drive carries no body effect and tracks the replica
XMCA casa vbpc da da sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMCB casb vbpc db db sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* STAGE SWAP
* The cascode drains are crossed rather than the loads, so loads, clamp, buffer and latch all follow
* the swap and their offsets are chopped too; the output inverts with chop. A switch in series
* with a load acted as a cascode in triode and raised the transresistance. On a cascode's drain
* the resistance only eats the cascode's margin, and 2/0.13 leaves 95 mV of it at slow, where
* 1/0.13 left 77 mV and moved the decision by 0.02 LSB. What the switches leave on the clamp's
* megohm must be gone by the strobe, so they are no larger. NMOS for the stage near 0.4 V; the
* PMOS halves carry the current when a cascode drain rises after a large step, where the NMOS alone
* starved the cascode at slow.
XMSAN casa chopn stagen vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSBP casb chopn stagep vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSAP casa chop stagep vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSBN casb chop stagen vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTAN casa chop stagen vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTBP casb chop stagep vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTAP casa chopn stagep vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTBN casb chopn stagen vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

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
XCWSA srca vss cparasitic c=2f
XCWSB srcb vss cparasitic c=2f
XCWCA casa vss cparasitic c=2f
XCWCB casb vss cparasitic c=2f
XCWCH chop vss cparasitic c=3f
XCWGPA gpa vss cparasitic c=3f
XCWGPB gpb vss cparasitic c=3f
XCWCHN chopn vss cparasitic c=3f
XCWCM cm vss cparasitic c=20f
XCWKP1 clampp1 vss cparasitic c=1f
XCWKP2 clampp2 vss cparasitic c=1f
XCWKN1 clampn1 vss cparasitic c=1f
XCWKN2 clampn2 vss cparasitic c=1f
.ends enkib_tia
