* enkib_outputs
.subckt enkib_outputs vdd vss vg enable isnk0 isnk1 isrc0 isrc1

* TRACK SWITCH
* The controller raises enable after the search and drops it only at reset. Until then the filter is held at vss
* and the outputs are off, so they rise once, to the tracked current, instead of following the reset code and the
* search. A hold without the pull-down would float, and its leakage at 105 C charges the filter to most of VG
* before enable rises.
XINVP enableb enable vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XINVN enableb enable vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* long and narrow, for little charge onto VG at each edge of enable
XSW vg enable f0 vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD f0 enableb vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* POWER-DOWN
* With the filter at vss the references carry no current and their gates would float on leakage. These hold the
* mirror and cascode gates off until enable rises, so every output node has a defined state.
XPUP vpm enable vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPDN vgn enableb vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPDC vcn enableb vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* OUTPUT CLAMPS
* Each output is pulled to its consumer's rail until enable rises, so the consumer's mirror is off rather than left
* on the leakage of an off cascode.
XCS0 isnk0 enable vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCS1 isnk1 enable vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCQ0 isrc0 enableb vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCQ1 isrc1 enableb vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* GATE FILTER
* 8 x 120 squares of rppd, about 250 kOhm at typical, into 6 pF and the replica's gate
XRF1 f0 f1 vss rppd w=0.5u l=60u b=0
XRF2 f1 f2 vss rppd w=0.5u l=60u b=0
XRF3 f2 f3 vss rppd w=0.5u l=60u b=0
XRF4 f3 f4 vss rppd w=0.5u l=60u b=0
XRF5 f4 f5 vss rppd w=0.5u l=60u b=0
XRF6 f5 f6 vss rppd w=0.5u l=60u b=0
XRF7 f6 f7 vss rppd w=0.5u l=60u b=0
XRF8 f7 vgf vss rppd w=0.5u l=60u b=0
XCF vgf vss cap_cmim w=63.2u l=63.2u

* REPLICA
* four of MA's 20 um fingers at its L, so 0.8 I_A
* MA's current moves by about 0.05 % per mV of its drain voltage, so the replica drain is left on vpc, which XRP
* places within 6 mV of the core's drains as the comparator holds them, rather than cascoded to a fixed level
XMR vpc vgf replica_source vss sg13_lv_nmos w=80u l=2u ng=4 as=19.4p ad=17.6p ps=90u pd=80u
* A's source reaches vss through a rotation switch, whose drop VG carries, so the replica sees the same drop through
* a copy of that switch scaled to its 0.8 I_A, always on
XMRS replica_source vdd vss vss sg13_lv_nmos w=3.2u l=0.13u ng=1 as=1.09p ad=1.09p ps=7.08u pd=7.08u

* SOURCING REFERENCE
* two units as in the outputs, so five output units give 2 I_A from the replica's 0.8 I_A
* 10 um fingers keep the diode voltage low, and L = 4 um buys gate area against the PMOS VT spread at no current
XMP0A pa0 vpm vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMP0B pa0 vpm vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMPC0 vpm vpc pa0 vdd sg13_lv_pmos w=80u l=0.5u ng=8 as=17.2p ad=15.2p ps=94.96u pd=83.2u
* about 8.8 kOhm, 34 mV at typical
XRP vpm vpc vss rppd w=0.5u l=17u b=0

* SINKING REFERENCE
* The hop copies the replica's 0.8 I_A into a cascoded diode. XMNC0 runs at the sink cascodes' current density, so
* with a common gate vcn the reference mains and the sink mains sit at the same drain voltage.
XMP1A pa1 vpm vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMP1B pa1 vpm vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMPC1 vgn vpc pa1 vdd sg13_lv_pmos w=80u l=0.5u ng=8 as=17.2p ad=15.2p ps=94.96u pd=83.2u
* Each main is two 4/8 um devices in series (W/L = 1/4, 64 um2). In strong inversion vgn stays 130 mV or more above
* the mains' drains at ff 105 C, where XMNC0 needs about 4 U_T, and a gm/I near 8 /V keeps their share of the spread
* small.
XMNC0 vgn vcn na0 vss sg13_lv_nmos w=80u l=2u ng=8 as=17.2p ad=15.2p ps=94.96u pd=83.2u
XMN0A1 na0 vgn ma0 vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN0A2 ma0 vgn vss vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN0B1 na0 vgn ma0 vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN0B2 ma0 vgn vss vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* SINK CASCODE BIAS
* Half a PMOS unit, 0.2 I_A, into a diode of two 3/8 um devices in series. vcn less a cascode's VGS puts the mains'
* drains at 0.17 V (slow) to 0.28 V (fast). Only the drain voltage depends on it, so this branch need not match. At
* 0.1 I_A vcn charged the cascode gates so slowly after enable that the sinks overshot by 12 %.
XMPB vcn vpm vdd vdd sg13_lv_pmos w=20u l=4u ng=2 as=5.3p ad=3.8p ps=31.06u pd=20.76u
XMNB1 vcn vcn mb vss sg13_lv_nmos w=3u l=8u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNB2 mb vcn vss vss sg13_lv_nmos w=3u l=8u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* SINK 0
* five stacked units per output for 2 I_A
XMS0A1 ns0 vgn ms0 vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMS0A2 ms0 vgn vss vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMS0B1 ns0 vgn ms0 vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMS0B2 ms0 vgn vss vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMS0C1 ns0 vgn ms0 vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMS0C2 ms0 vgn vss vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMS0D1 ns0 vgn ms0 vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMS0D2 ms0 vgn vss vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMS0E1 ns0 vgn ms0 vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMS0E2 ms0 vgn vss vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSC0 isnk0 vcn ns0 vss sg13_lv_nmos w=200u l=2u ng=20 as=41p ad=38p ps=228.2u pd=207.6u

* SINK 1
XMS1A1 ns1 vgn ms1 vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMS1A2 ms1 vgn vss vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMS1B1 ns1 vgn ms1 vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMS1B2 ms1 vgn vss vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMS1C1 ns1 vgn ms1 vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMS1C2 ms1 vgn vss vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMS1D1 ns1 vgn ms1 vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMS1D2 ms1 vgn vss vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMS1E1 ns1 vgn ms1 vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMS1E2 ms1 vgn vss vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSC1 isnk1 vcn ns1 vss sg13_lv_nmos w=200u l=2u ng=20 as=41p ad=38p ps=228.2u pd=207.6u

* SOURCE 0
* five units per output for 2 I_A
XMQ0A nq0 vpm vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMQ0B nq0 vpm vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMQ0C nq0 vpm vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMQ0D nq0 vpm vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMQ0E nq0 vpm vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMQC0 isrc0 vpc nq0 vdd sg13_lv_pmos w=200u l=0.5u ng=20 as=41p ad=38p ps=228.2u pd=207.6u

* SOURCE 1
XMQ1A nq1 vpm vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMQ1B nq1 vpm vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMQ1C nq1 vpm vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMQ1D nq1 vpm vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMQ1E nq1 vpm vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMQC1 isrc1 vpc nq1 vdd sg13_lv_pmos w=200u l=0.5u ng=20 as=41p ad=38p ps=228.2u pd=207.6u

* WIRE LOADS
XCWF0 f0 vss cparasitic c=2f
XCWEB enableb vss cparasitic c=2f
XCWF vgf vss cparasitic c=20f
XCWRS replica_source vss cparasitic c=2f
XCWPM vpm vss cparasitic c=40f
XCWPC vpc vss cparasitic c=40f
XCWGN vgn vss cparasitic c=30f
XCWCN vcn vss cparasitic c=30f
XCWPA0 pa0 vss cparasitic c=10f
XCWPA1 pa1 vss cparasitic c=10f
XCWNA0 na0 vss cparasitic c=10f
XCWS0 ns0 vss cparasitic c=10f
XCWS1 ns1 vss cparasitic c=10f
XCWMA0 ma0 vss cparasitic c=5f
XCWMS0 ms0 vss cparasitic c=5f
XCWMS1 ms1 vss cparasitic c=5f
XCWMB mb vss cparasitic c=2f
XCWQ0 nq0 vss cparasitic c=10f
XCWQ1 nq1 vss cparasitic c=10f
.ends enkib_outputs
