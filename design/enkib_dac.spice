* enkib_dac
.subckt enkib_dac vdd vss vwin_hi vwin_lo d0 d1 d2 d3 d4 d5 d6 d7 d8 dac

* LADDER
* Unit of 16 squares, 4.2 kOhm, sets the output resistance. Its 784 um2 hold the unit
* mismatch near 0.06 %, so the major-carry DNL stays well inside 0.5 LSB over mismatch.
* Every 2R is two units in series, so the 2:1 ratio holds over corners.
XRA0 tap0 mid0 vss rppd w=7u l=112u b=0
XRB0 mid0 leg0 vss rppd w=7u l=112u b=0
XRA1 tap1 mid1 vss rppd w=7u l=112u b=0
XRB1 mid1 leg1 vss rppd w=7u l=112u b=0
XRA2 tap2 mid2 vss rppd w=7u l=112u b=0
XRB2 mid2 leg2 vss rppd w=7u l=112u b=0
XRA3 tap3 mid3 vss rppd w=7u l=112u b=0
XRB3 mid3 leg3 vss rppd w=7u l=112u b=0
XRA4 tap4 mid4 vss rppd w=7u l=112u b=0
XRB4 mid4 leg4 vss rppd w=7u l=112u b=0
XRA5 tap5 mid5 vss rppd w=7u l=112u b=0
XRB5 mid5 leg5 vss rppd w=7u l=112u b=0
XRA6 tap6 mid6 vss rppd w=7u l=112u b=0
XRB6 mid6 leg6 vss rppd w=7u l=112u b=0
XRA7 tap7 mid7 vss rppd w=7u l=112u b=0
XRB7 mid7 leg7 vss rppd w=7u l=112u b=0
XRA8 dac mid8 vss rppd w=7u l=112u b=0
XRB8 mid8 leg8 vss rppd w=7u l=112u b=0

XRS0 tap0 tap1 vss rppd w=7u l=112u b=0
XRS1 tap1 tap2 vss rppd w=7u l=112u b=0
XRS2 tap2 tap3 vss rppd w=7u l=112u b=0
XRS3 tap3 tap4 vss rppd w=7u l=112u b=0
XRS4 tap4 tap5 vss rppd w=7u l=112u b=0
XRS5 tap5 tap6 vss rppd w=7u l=112u b=0
XRS6 tap6 tap7 vss rppd w=7u l=112u b=0
XRS7 tap7 dac vss rppd w=7u l=112u b=0

* termination
XRTA tap0 term_mid vss rppd w=7u l=112u b=0
XRTB term_mid term_leg vss rppd w=7u l=112u b=0

* SWITCHES
* NMOS width doubles with bit weight, so the switch resistance of each leg halves from
* LSB to MSB and the ladder stays binary. The switch to vwin_hi is twice as wide as
* the one to vwin_lo because it has the smaller gate overdrive; the two then match at
* slow 1.08 V. The PMOS barely conducts below 0.3 V and stays at minimum width.
XSHN0 leg0 gate_hi0 vwin_hi vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XSHP0 leg0 gate_lo0 vwin_hi vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSLN0 leg0 gate_lo0 vwin_lo vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSLP0 leg0 gate_hi0 vwin_lo vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

XSHN1 leg1 gate_hi1 vwin_hi vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XSHP1 leg1 gate_lo1 vwin_hi vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSLN1 leg1 gate_lo1 vwin_lo vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XSLP1 leg1 gate_hi1 vwin_lo vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

XSHN2 leg2 gate_hi2 vwin_hi vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XSHP2 leg2 gate_lo2 vwin_hi vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSLN2 leg2 gate_lo2 vwin_lo vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XSLP2 leg2 gate_hi2 vwin_lo vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

XSHN3 leg3 gate_hi3 vwin_hi vss sg13_lv_nmos w=4.8u l=0.13u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u
XSHP3 leg3 gate_lo3 vwin_hi vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSLN3 leg3 gate_lo3 vwin_lo vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XSLP3 leg3 gate_hi3 vwin_lo vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

XSHN4 leg4 gate_hi4 vwin_hi vss sg13_lv_nmos w=9.6u l=0.13u ng=4 as=2.544p ad=1.824p ps=16.52u pd=11.12u
XSHP4 leg4 gate_lo4 vwin_hi vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSLN4 leg4 gate_lo4 vwin_lo vss sg13_lv_nmos w=4.8u l=0.13u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u
XSLP4 leg4 gate_hi4 vwin_lo vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

XSHN5 leg5 gate_hi5 vwin_hi vss sg13_lv_nmos w=19.2u l=0.13u ng=8 as=4.368p ad=3.648p ps=27.64u pd=22.24u
XSHP5 leg5 gate_lo5 vwin_hi vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSLN5 leg5 gate_lo5 vwin_lo vss sg13_lv_nmos w=9.6u l=0.13u ng=4 as=2.544p ad=1.824p ps=16.52u pd=11.12u
XSLP5 leg5 gate_hi5 vwin_lo vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

XSHN6 leg6 gate_hi6 vwin_hi vss sg13_lv_nmos w=38.4u l=0.13u ng=16 as=8.016p ad=7.296p ps=49.88u pd=44.48u
XSHP6 leg6 gate_lo6 vwin_hi vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSLN6 leg6 gate_lo6 vwin_lo vss sg13_lv_nmos w=19.2u l=0.13u ng=8 as=4.368p ad=3.648p ps=27.64u pd=22.24u
XSLP6 leg6 gate_hi6 vwin_lo vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

XSHN7 leg7 gate_hi7 vwin_hi vss sg13_lv_nmos w=76.8u l=0.13u ng=32 as=15.31p ad=14.59p ps=94.36u pd=88.96u
XSHP7 leg7 gate_lo7 vwin_hi vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSLN7 leg7 gate_lo7 vwin_lo vss sg13_lv_nmos w=38.4u l=0.13u ng=16 as=8.016p ad=7.296p ps=49.88u pd=44.48u
XSLP7 leg7 gate_hi7 vwin_lo vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

XSHN8 leg8 gate_hi8 vwin_hi vss sg13_lv_nmos w=153.6u l=0.13u ng=64 as=29.9p ad=29.18p ps=183.3u pd=177.9u
XSHP8 leg8 gate_lo8 vwin_hi vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSLN8 leg8 gate_lo8 vwin_lo vss sg13_lv_nmos w=76.8u l=0.13u ng=32 as=15.31p ad=14.59p ps=94.36u pd=88.96u
XSLP8 leg8 gate_hi8 vwin_lo vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* termination, always on, copy of the bit 0 switch to vwin_lo
XSTN term_leg vdd vwin_lo vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSTP term_leg vss vwin_lo vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* DRIVERS
* Each bit drives its switch gates from two cross-coupled NOR gates, so one NMOS switch
* is off before the other turns on. A plain inverter pair shorts vwin_hi to vwin_lo
* through the wide switches for about 2 ns on every falling bit.
* Minimum devices up to bit 3, twice that for bits 4 to 6, four times for bits 7 and 8,
* which puts every switch gate within 1.5 ns of its code edge at slow.
XINP0 d0b d0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XINN0 d0b d0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHPA0 stack_hi0 d0b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XHPB0 gate_hi0 gate_lo0 stack_hi0 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XHNA0 gate_hi0 d0b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHNB0 gate_hi0 gate_lo0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLPA0 stack_lo0 d0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XLPB0 gate_lo0 gate_hi0 stack_lo0 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XLNA0 gate_lo0 d0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLNB0 gate_lo0 gate_hi0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

XINP1 d1b d1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XINN1 d1b d1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHPA1 stack_hi1 d1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XHPB1 gate_hi1 gate_lo1 stack_hi1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XHNA1 gate_hi1 d1b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHNB1 gate_hi1 gate_lo1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLPA1 stack_lo1 d1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XLPB1 gate_lo1 gate_hi1 stack_lo1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XLNA1 gate_lo1 d1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLNB1 gate_lo1 gate_hi1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

XINP2 d2b d2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XINN2 d2b d2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHPA2 stack_hi2 d2b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XHPB2 gate_hi2 gate_lo2 stack_hi2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XHNA2 gate_hi2 d2b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHNB2 gate_hi2 gate_lo2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLPA2 stack_lo2 d2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XLPB2 gate_lo2 gate_hi2 stack_lo2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XLNA2 gate_lo2 d2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLNB2 gate_lo2 gate_hi2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

XINP3 d3b d3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XINN3 d3b d3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHPA3 stack_hi3 d3b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XHPB3 gate_hi3 gate_lo3 stack_hi3 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XHNA3 gate_hi3 d3b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHNB3 gate_hi3 gate_lo3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLPA3 stack_lo3 d3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XLPB3 gate_lo3 gate_hi3 stack_lo3 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XLNA3 gate_lo3 d3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLNB3 gate_lo3 gate_hi3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

XINP4 d4b d4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XINN4 d4b d4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHPA4 stack_hi4 d4b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XHPB4 gate_hi4 gate_lo4 stack_hi4 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XHNA4 gate_hi4 d4b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XHNB4 gate_hi4 gate_lo4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XLPA4 stack_lo4 d4 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XLPB4 gate_lo4 gate_hi4 stack_lo4 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XLNA4 gate_lo4 d4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XLNB4 gate_lo4 gate_hi4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

XINP5 d5b d5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XINN5 d5b d5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHPA5 stack_hi5 d5b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XHPB5 gate_hi5 gate_lo5 stack_hi5 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XHNA5 gate_hi5 d5b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XHNB5 gate_hi5 gate_lo5 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XLPA5 stack_lo5 d5 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XLPB5 gate_lo5 gate_hi5 stack_lo5 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XLNA5 gate_lo5 d5 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XLNB5 gate_lo5 gate_hi5 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

XINP6 d6b d6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XINN6 d6b d6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHPA6 stack_hi6 d6b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XHPB6 gate_hi6 gate_lo6 stack_hi6 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XHNA6 gate_hi6 d6b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XHNB6 gate_hi6 gate_lo6 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XLPA6 stack_lo6 d6 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XLPB6 gate_lo6 gate_hi6 stack_lo6 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XLNA6 gate_lo6 d6 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XLNB6 gate_lo6 gate_hi6 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

XINP7 d7b d7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XINN7 d7b d7 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHPA7 stack_hi7 d7b vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XHPB7 gate_hi7 gate_lo7 stack_hi7 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XHNA7 gate_hi7 d7b vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XHNB7 gate_hi7 gate_lo7 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XLPA7 stack_lo7 d7 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XLPB7 gate_lo7 gate_hi7 stack_lo7 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XLNA7 gate_lo7 d7 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XLNB7 gate_lo7 gate_hi7 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

XINP8 d8b d8 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XINN8 d8b d8 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHPA8 stack_hi8 d8b vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XHPB8 gate_hi8 gate_lo8 stack_hi8 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XHNA8 gate_hi8 d8b vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XHNB8 gate_hi8 gate_lo8 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XLPA8 stack_lo8 d8 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XLPB8 gate_lo8 gate_hi8 stack_lo8 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XLNA8 gate_lo8 d8 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XLNB8 gate_lo8 gate_hi8 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* WIRE LOADS
XCWHI vwin_hi vss cparasitic c=60f
XCWLO vwin_lo vss cparasitic c=60f
XCWOUT dac vss cparasitic c=20f
XCWT0 tap0 vss cparasitic c=10f
XCWT1 tap1 vss cparasitic c=10f
XCWT2 tap2 vss cparasitic c=10f
XCWT3 tap3 vss cparasitic c=10f
XCWT4 tap4 vss cparasitic c=10f
XCWT5 tap5 vss cparasitic c=10f
XCWT6 tap6 vss cparasitic c=10f
XCWT7 tap7 vss cparasitic c=10f
XCWL0 leg0 vss cparasitic c=5f
XCWL1 leg1 vss cparasitic c=5f
XCWL2 leg2 vss cparasitic c=5f
XCWL3 leg3 vss cparasitic c=5f
XCWL4 leg4 vss cparasitic c=5f
XCWL5 leg5 vss cparasitic c=5f
XCWL6 leg6 vss cparasitic c=5f
XCWL7 leg7 vss cparasitic c=5f
XCWL8 leg8 vss cparasitic c=5f
XCWLT term_leg vss cparasitic c=5f
XCWH0 gate_hi0 vss cparasitic c=2f
XCWH1 gate_hi1 vss cparasitic c=2f
XCWH2 gate_hi2 vss cparasitic c=2f
XCWH3 gate_hi3 vss cparasitic c=2f
XCWH4 gate_hi4 vss cparasitic c=3f
XCWH5 gate_hi5 vss cparasitic c=3f
XCWH6 gate_hi6 vss cparasitic c=5f
XCWH7 gate_hi7 vss cparasitic c=8f
XCWH8 gate_hi8 vss cparasitic c=12f
XCWG0 gate_lo0 vss cparasitic c=2f
XCWG1 gate_lo1 vss cparasitic c=2f
XCWG2 gate_lo2 vss cparasitic c=2f
XCWG3 gate_lo3 vss cparasitic c=2f
XCWG4 gate_lo4 vss cparasitic c=3f
XCWG5 gate_lo5 vss cparasitic c=3f
XCWG6 gate_lo6 vss cparasitic c=5f
XCWG7 gate_lo7 vss cparasitic c=8f
XCWG8 gate_lo8 vss cparasitic c=12f
.ends enkib_dac
