* enkib_filter
.subckt enkib_filter dac vg vss

* 4 squares, 1 kOhm, with the 4.2 kOhm ladder keeps the source of VG near 5.2 kOhm
XRF dac vg vss rppd w=4u l=16u b=0

* 1 pF on top of about 3 pF of core and bias gates gives a time constant near 28 ns, and
* still under 80 ns with a 7 pF gate load
XCF vg vss cap_cmim w=25.8u l=25.8u

* WIRE LOADS
XCWVG vg vss cparasitic c=20f
.ends enkib_filter
