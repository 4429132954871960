* enkib_outputs
.subckt enkib_outputs vdd vss vg enable isnk0 isnk1 isrc0 isrc1

* TRACK SWITCH
* The controller raises enable with the first lock and drops it only at reset. Until then the filter is held at vss
* and the outputs are off, so they rise once, to the locked current, instead of following the reset code and the
* search. A hold without the pull-down would float, and its leakage at 105 C charges the filter to most of VG
* before the first lock.
XINVP enableb enable vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XINVN enableb enable vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* long and narrow, for little charge onto VG at each edge of enable
XSW vg enable f0 vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD f0 enableb vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* POWER-DOWN
* With the filter at vss the references carry no current and their gates would float on leakage. These hold the
* mirror gates off until enable rises, so every output node has a defined state.
XPUP vpm enable vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPDN vgn enableb vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* OUTPUT CLAMPS
* Each output is pulled to its consumer's rail until enable rises, so the consumer's mirror is off rather than left
* on the leakage of an off cascode.
XCS0 isnk0 enable vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCS1 isnk1 enable vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCQ0 isrc0 enableb vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCQ1 isrc1 enableb vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* GATE FILTER
* 8 x 120 squares of rppd (about 250 kOhm) with 6 pF give about 1.5 us, so the outputs settle soon after the first lock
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
* eight of the core's 10 um fingers at its L, so 1.6 I_A. Against the two of the first cut this cuts the replica's
* share of the output spread by half, and MA's own mismatch is left as the larger part.
* MA's current depends on its drain voltage, so the replica drain is left at vdd - 0.45 V,
* close to where the comparator holds the core's drains, rather than cascoded to a fixed level
XMR vpc vgf vss vss sg13_lv_nmos w=160u l=2u ng=8 as=38.8p ad=35.2p ps=179.88u pd=160u

* SOURCING REFERENCE
* four units as in the outputs, so five output units give 2 I_A from the replica's 1.6 I_A
* 10 um fingers in weak inversion keep the diode voltage low
XMP0A pa0 vpm vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMP0B pa0 vpm vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMP0C pa0 vpm vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMP0D pa0 vpm vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMPC0 vpm vpc pa0 vdd sg13_lv_pmos w=160u l=0.5u ng=16 as=33.2p ad=30.4p ps=184.4u pd=165.6u
* about 9.4 kOhm, 75 mV across the source mains at typical
XRP vpm vpc vss rppd w=0.5u l=18u b=0

* SINKING REFERENCE
* the PMOS hop is four units against XMP0's four, for a quarter of its first cut's VT spread
XMP1A pa1 vpm vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMP1B pa1 vpm vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMP1C pa1 vpm vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMP1D pa1 vpm vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMPC1 vcn vpc pa1 vdd sg13_lv_pmos w=160u l=0.5u ng=16 as=33.2p ad=30.4p ps=184.4u pd=165.6u
* about 7.3 kOhm, puts the sink mains near 0.16 V at typical
XRN vcn vgn vss rppd w=0.5u l=14u b=0
* L = 2 um keeps the cascode's DIBL low, wide for a low saturation voltage
XMNC0 vgn vcn na0 vss sg13_lv_nmos w=160u l=2u ng=16 as=33.2p ad=30.4p ps=184.4u pd=165.6u
* Four 8/4 um mains of the sinks' own size, each at 0.4 I_A. W/L = 2 puts them in moderate inversion, so vgn
* leaves XMNC0 room to conduct, and 32 um2 each is four times the first cut's gate.
XMN0A na0 vgn vss vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMN0B na0 vgn vss vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMN0C na0 vgn vss vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMN0D na0 vgn vss vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* SINK 0
* five units per output for 2 I_A
XMS0A ns0 vgn vss vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMS0B ns0 vgn vss vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMS0C ns0 vgn vss vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMS0D ns0 vgn vss vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMS0E ns0 vgn vss vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMSC0 isnk0 vcn ns0 vss sg13_lv_nmos w=200u l=2u ng=20 as=41p ad=38p ps=228.2u pd=207.6u

* SINK 1
XMS1A ns1 vgn vss vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMS1B ns1 vgn vss vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMS1C ns1 vgn vss vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMS1D ns1 vgn vss vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMS1E ns1 vgn vss vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMSC1 isnk1 vcn ns1 vss sg13_lv_nmos w=200u l=2u ng=20 as=41p ad=38p ps=228.2u pd=207.6u

* SOURCE 0
* five units per output for 2 I_A
XMQ0A nq0 vpm vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMQ0B nq0 vpm vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMQ0C nq0 vpm vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMQ0D nq0 vpm vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMQ0E nq0 vpm vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMQC0 isrc0 vpc nq0 vdd sg13_lv_pmos w=200u l=0.5u ng=20 as=41p ad=38p ps=228.2u pd=207.6u

* SOURCE 1
XMQ1A nq1 vpm vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMQ1B nq1 vpm vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMQ1C nq1 vpm vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMQ1D nq1 vpm vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMQ1E nq1 vpm vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMQC1 isrc1 vpc nq1 vdd sg13_lv_pmos w=200u l=0.5u ng=20 as=41p ad=38p ps=228.2u pd=207.6u

* WIRE LOADS
XCWF0 f0 vss cparasitic c=2f
XCWEB enableb vss cparasitic c=2f
XCWF vgf vss cparasitic c=20f
XCWPM vpm vss cparasitic c=40f
XCWPC vpc vss cparasitic c=40f
XCWGN vgn vss cparasitic c=30f
XCWCN vcn vss cparasitic c=30f
XCWPA0 pa0 vss cparasitic c=10f
XCWPA1 pa1 vss cparasitic c=10f
XCWNA0 na0 vss cparasitic c=10f
XCWS0 ns0 vss cparasitic c=10f
XCWS1 ns1 vss cparasitic c=10f
XCWQ0 nq0 vss cparasitic c=10f
XCWQ1 nq1 vss cparasitic c=10f
.ends enkib_outputs
