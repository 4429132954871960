# Core junction areas

The first cut of `enkib_core` gave its devices `as=11u ad=11u`, which SPICE reads as 11e-6 m2, a million times the real 11 um2 of a 10 um finger. The drains and the source of B would then carry nanofarads of junction capacitance and leakage to match, and every transient through the core would be meaningless.

The areas are now written in square metres with the `p` suffix (`as=11p`), taken from the kit's own formula for the finger count. The error was found on reading the netlist, before any transient was run on it.
