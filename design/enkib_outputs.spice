* enkib_outputs
.subckt enkib_outputs vdd vss vg isnk0 isnk1 isrc0 isrc1

* GATE FILTER
* 8 x 240 squares of rppd (about 500 kOhm) with 6 pF give about 3 us
XRF1 vg f1 vss rppd w=0.5u l=120u b=0
XRF2 f1 f2 vss rppd w=0.5u l=120u b=0
XRF3 f2 f3 vss rppd w=0.5u l=120u b=0
XRF4 f3 f4 vss rppd w=0.5u l=120u b=0
XRF5 f4 f5 vss rppd w=0.5u l=120u b=0
XRF6 f5 f6 vss rppd w=0.5u l=120u b=0
XRF7 f6 f7 vss rppd w=0.5u l=120u b=0
XRF8 f7 vgf vss rppd w=0.5u l=120u b=0
XCF vgf vss cap_cmim w=63.2u l=63.2u

* REPLICA
* two of the core's 10 um fingers at the same L, so 0.4 I_A
XMR vpc vgf vss vss sg13_lv_nmos w=20u l=2.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* SOURCING REFERENCE
XMP0 pa0 vpm vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMPC0 vpm vpc pa0 vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XRP vpm vpc vss rppd w=0.5u l=88u b=0

* SINKING REFERENCE
XMP1 pa1 vpm vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMPC1 vcn vpc pa1 vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XRN vcn vgn vss rppd w=0.5u l=88u b=0
XMNC0 vgn vcn na0 vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMN0 na0 vgn vss vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* SINK 0
XMS0A ns0 vgn vss vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMS0B ns0 vgn vss vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMS0C ns0 vgn vss vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMS0D ns0 vgn vss vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMS0E ns0 vgn vss vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMSC0 isnk0 vcn ns0 vss sg13_lv_nmos w=50u l=0.5u ng=5 as=11p ad=11p ps=62.2u pd=62.2u

* SINK 1
XMS1A ns1 vgn vss vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMS1B ns1 vgn vss vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMS1C ns1 vgn vss vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMS1D ns1 vgn vss vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMS1E ns1 vgn vss vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMSC1 isnk1 vcn ns1 vss sg13_lv_nmos w=50u l=0.5u ng=5 as=11p ad=11p ps=62.2u pd=62.2u

* SOURCE 0
XMQ0A nq0 vpm vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMQ0B nq0 vpm vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMQ0C nq0 vpm vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMQ0D nq0 vpm vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMQ0E nq0 vpm vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMQC0 isrc0 vpc nq0 vdd sg13_lv_pmos w=100u l=0.5u ng=10 as=22p ad=19p ps=124.4u pd=103.8u

* SOURCE 1
XMQ1A nq1 vpm vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMQ1B nq1 vpm vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMQ1C nq1 vpm vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMQ1D nq1 vpm vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMQ1E nq1 vpm vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMQC1 isrc1 vpc nq1 vdd sg13_lv_pmos w=100u l=0.5u ng=10 as=22p ad=19p ps=124.4u pd=103.8u

* WIRE LOADS
XCWF vgf vss cparasitic c=20f
XCWPM vpm vss cparasitic c=40f
XCWPC vpc vss cparasitic c=40f
XCWGN vgn vss cparasitic c=30f
XCWCN vcn vss cparasitic c=30f
XCWPA0 pa0 vss cparasitic c=5f
XCWPA1 pa1 vss cparasitic c=5f
XCWNA0 na0 vss cparasitic c=5f
XCWS0 ns0 vss cparasitic c=10f
XCWS1 ns1 vss cparasitic c=10f
XCWQ0 nq0 vss cparasitic c=10f
XCWQ1 nq1 vss cparasitic c=10f
.ends enkib_outputs
