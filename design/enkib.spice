* enkib_analog
.subckt enkib_analog vdd vss vwin_hi vwin_lo clk cmp enable chop rotate0 rotate1 rotate2 rotate3 rotate4 d0 d1 d2 d3 d4 d5 d6 d7 d8 isnk0 isnk1 isrc0 isrc1

* SEARCH PATH
XDAC vdd vss vwin_hi vwin_lo d0 d1 d2 d3 d4 d5 d6 d7 d8 dac enkib_dac
XFILTER dac vg vss enkib_filter

* COMPARATOR
XCORE vg da db sb vss vdd rotate0 rotate1 rotate2 rotate3 rotate4 enkib_pair
XTIA vdd vss da db vbp vbpc vbnc chop outp outn enkib_tia
XBIAS vdd vss vg vbp vbpc vbnc enkib_bias
XLATCH vdd vss outp outn clk cmp enkib_latch

* OUTPUTS
XOUT vdd vss vg enable isnk0 isnk1 isrc0 isrc1 enkib_outputs

* WIRE LOADS BETWEEN BLOCKS
* VG runs from the filter past core, bias and the output filter, the longest net
XCWVG vg vss cparasitic c=40f
XCWDAC dac vss cparasitic c=10f
XCWOUTP outp vss cparasitic c=5f
XCWOUTN outn vss cparasitic c=5f
XCWVBP vbp vss cparasitic c=10f
XCWVBPC vbpc vss cparasitic c=10f
XCWVBNC vbnc vss cparasitic c=10f
XCWCMP cmp vss cparasitic c=10f
XCWCLK clk vss cparasitic c=10f
XCWENABLE enable vss cparasitic c=10f
XCWCHOP chop vss cparasitic c=10f
XCWROTATE0 rotate0 vss cparasitic c=10f
XCWROTATE1 rotate1 vss cparasitic c=10f
XCWROTATE2 rotate2 vss cparasitic c=10f
XCWROTATE3 rotate3 vss cparasitic c=10f
XCWROTATE4 rotate4 vss cparasitic c=10f
.ends enkib_analog
