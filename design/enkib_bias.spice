* enkib_bias
.subckt enkib_bias vdd vss vg vbp vbpc vbnc

* SOURCE GATE
* A 1.2 scale copy of MA into a short diode. The diode need not match the sources, and its small
* gate leaves them as the only large load on vbp. At 5/2 it puts 2 I_A in each source.
XMRP vbp vg vss vss sg13_lv_nmos w=120u l=2u ng=6 as=28.8p ad=22.8p ps=162.88u pd=122.28u
XMPD vbp vbp vdd vdd sg13_lv_pmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* CASCODE GATE
* A tenth-scale branch of the comparator (source, MA, cascode and load) whose drain node is held
* by a one-transistor amplifier, so the core drains stay put while vbp and VG settle. The amplifier
* runs on a degenerated copy of MB, whose current moves with VG about half as fast as that of MA,
* so the drain voltage of the core stays nearly flat across VG.
XMPS rep vbp vdd vdd sg13_lv_pmos w=4u l=9u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMAR rep vg vss vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMCR sink vbpc rep rep sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSR1 sink sink sinkmid vss sg13_lv_nmos w=1.4u l=10u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
XMSR2 sinkmid sink vss vss sg13_lv_nmos w=1.4u l=10u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
XMAMP vbpc rep vdd vdd sg13_lv_pmos w=1.5u l=2.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMAS vbpc vg ampdeg vss sg13_lv_nmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XRAS ampdeg vss vss rppd w=0.5u l=357.5u b=0

* CLAMP GATE
* load replica at a twentieth of I_A with a clamp device diode-connected on top
XMPN vbnc vbp vdd vdd sg13_lv_pmos w=1u l=9u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNC vbnc vbnc clamprep vss sg13_lv_nmos w=0.5u l=6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNG1 clamprep clamprep clampmid vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
XMNG2 clampmid clamprep vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u

* WIRE LOADS
XCWBP vbp vss cparasitic c=20f
XCWBC vbpc vss cparasitic c=20f
XCWBN vbnc vss cparasitic c=20f
XCWREP rep vss cparasitic c=5f
XCWSNK sink vss cparasitic c=5f
XCWAD ampdeg vss cparasitic c=10f
XCWSMD sinkmid vss cparasitic c=2f
XCWCR clamprep vss cparasitic c=5f
XCWCM clampmid vss cparasitic c=2f
.ends enkib_bias
