# Operating point of the outputs block

The sourcing and sinking references are self-biased cascodes: the replica's current sets vpm and vpc through XRP, and a PMOS copy sets vgn and vcn through XRN. From the all-zero start of a DC operating point, Newton's first steps find every PMOS fully on and every NMOS off, and the kit's OSDI models give it no voltage limiting to fall back on. The direct solve then diverges and ngspice goes on to gmin stepping.

- With the block alone on ideal sources, the direct solve failed at most corners and supplies, and which ones failed changed with small edits to the netlist. Taking out the sinking reference made it converge, so the fault lies in the loop of XMP1, XRN, XMNC0 and XMN0, not in a single device.
- In the DC sweeps of the first outputs bench the diverging iterations reached the rppd gate filter. Its resistors then printed `V(i1,c) voltage is greater than specified by vmax` and ngspice reported singular matrices at the filter nodes, even though the final answers were right. Cutting each filter segment from 240 to 120 squares did not help, so this is not a conditioning problem of the long resistors.
- `.nodeset` on the internal nodes of the block, near the typical solution (the PMOS nodes written against `{vdd}`), made every operating point of `benches/outputs.sp` converge directly while the bench held only the core besides the outputs. The first VG of the outputs is set to 0.15 V, in the middle of the window, for the same reason.

The current core, comparator and bias in the same deck still need gmin stepping, with or without nodesets on their port nets. The results do not depend on the route. The nodesets on the port nets of those blocks took away the vmax warnings that their resistors printed while the direct solve failed (`python3 -m enkib.sim benches/outputs.sp --corner slow --vdd 1.08`: 30 warnings before, none after).

With the sink cascodes on a bias of their own and XRN gone, the nodesets moved to the new operating point (vgn
0.41 V, vcn 0.38 V, mains' drains 0.2 V) in the outputs, spread, stability and model decks. Every operating point of
`benches/outputs.sp` at typical, slow and fast, at 1.08 V, at typical 105 C and at ff, 1.08 V, 105 C, res wcs
converged (2026-12-24).
