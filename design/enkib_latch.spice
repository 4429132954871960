* enkib_latch
.subckt enkib_latch vdd vss inp inn clk cmp

* TAIL
* A weak tail leaves the input pair near weak inversion, where its high gm/I shrinks
* the offset share of the regeneration devices and of L mismatch
XMT tail clk vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* INPUT PAIR
* 10 um2 each, about 1.2 mV of offset sigma in all; more gate area would keep the 2 MOhm
* source from settling within one clock
XM1 xa inp tail vdd sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2 xb inn tail vdd sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* KICKBACK NEUTRALIZATION
* The input channels form when the tail rises and vanish at reset, which alone moves a
* 40 fF source by several hundred mV. A copy of each input device with source and drain
* on a delayed clk holds the opposite charge, so the net kick is a few fC.
XMDA clkd inp clkd vdd sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMDB clkd inn clkd vdd sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* about 50 kOhm, slows the copies' edge toward the weak tail's rise
XRD clk clkd vss rppd w=0.5u l=96u b=0

* REGENERATION
XM3 outa outb xa vdd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM4 outb outa xb vdd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM5 outa outb vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM6 outb outa vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* RESET
* xa and xb drain through XM3 and XM4, so only the outputs carry switches
XMRA outa clk vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRB outb clk vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SR HOLD
XNQ1 q outa vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNQ2 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPQ1 pq outa vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPQ2 q qb pq vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNB1 qb outb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNB2 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPB1 pb outb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPB2 qb q pb vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* OUTPUT DRIVER
XNO cmp qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPO cmp qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* WIRE LOADS
XCWT tail vss cparasitic c=5f
XCWCD clkd vss cparasitic c=5f
XCWXA xa vss cparasitic c=3f
XCWXB xb vss cparasitic c=3f
XCWOA outa vss cparasitic c=3f
XCWOB outb vss cparasitic c=3f
XCWQ q vss cparasitic c=2f
XCWQB qb vss cparasitic c=2f
.ends enkib_latch
