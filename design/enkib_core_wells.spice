* enkib_core_wells
.subckt enkib_core_wells source0 source1 source2 source3 source4 vss vdd

* Junctions of the core's five isolated p-wells, which extraction leaves out: p-well to ring and ring to
* substrate, one box a unit device on its own source, sized as layout/draw.py draws them (18.3 by 25.28 um
* outside the ring)
XW0 source0 vdd vss isolbox w=25.28u l=18.3u
XW1 source1 vdd vss isolbox w=25.28u l=18.3u
XW2 source2 vdd vss isolbox w=25.28u l=18.3u
XW3 source3 vdd vss isolbox w=25.28u l=18.3u
XW4 source4 vdd vss isolbox w=25.28u l=18.3u
.ends enkib_core_wells
