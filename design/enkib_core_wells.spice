* enkib_core_wells
.subckt enkib_core_wells sb vss vdd

* Junctions of the core's five isolated p-wells, which extraction leaves out: p-well to ring and ring to
* substrate, one box a unit device, sized as drawn
XWA vss vdd vss isolbox w=24u l=30u
XWB1 sb vdd vss isolbox w=24u l=30u
XWB2 sb vdd vss isolbox w=24u l=30u
XWB3 sb vdd vss isolbox w=24u l=30u
XWB4 sb vdd vss isolbox w=24u l=30u
.ends enkib_core_wells
