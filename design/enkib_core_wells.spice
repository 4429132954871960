* enkib_core_wells
.subckt enkib_core_wells sb vss vdd

* Junctions of the core's five isolated p-wells, which extraction leaves out: p-well to ring and ring to
* substrate, one box a unit device, sized as layout/draw.py draws them (18.3 by 25.28 um outside the ring)
XWA vss vdd vss isolbox w=25.28u l=18.3u
XWB1 sb vdd vss isolbox w=25.28u l=18.3u
XWB2 sb vdd vss isolbox w=25.28u l=18.3u
XWB3 sb vdd vss isolbox w=25.28u l=18.3u
XWB4 sb vdd vss isolbox w=25.28u l=18.3u
.ends enkib_core_wells
