Design review
=============

These are the faults found in the plan before any circuit was drawn, by working concrete cases through it at the
worst corner and by recomputing its budgets, and three more cases (13 to 15) from a second reading of the plan. Each
row gives the failing case, its severity, the fix taken or the reason for none, and the test or run that covers it.
A row whose test is not built yet is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The TIA output is a high-impedance node with no reset. At tens of megohms on 40 fF it integrates over more
       than one clock period, so after an opposite decision half an LSB cannot turn it round before the strobe, and
       the loop settles into a cycle of three to five codes.
     - blocking
     - A clamp of kit devices between ``outp`` and ``outn`` gives the TIA a defined transresistance of 1 to 3 MOhm and
       a time constant under 100 ns. A switched reset was left out because it needs a third timing event.
     - ``powerup`` rows at four window shifts; ``benches/tia_recovery.sp`` at slow 0 C and fast 105 C 1.08 V, which
       still misses its budget and is listed as pending
   * - 2
     - One whole-circuit run a corner tests one arbitrary position of the crossing between two codes, so a multi-code
       cycle passes or fails by luck.
     - blocking
     - The loop rows run at window shifts of 0, 1/4, 1/2 and 3/4 LSB.
     - ``gmr_loop``, ``ready``, ``ripple``
   * - 3
     - At gm/I of 24 to 30 /V one LSB is 1.0 to 1.3% of current, and a bang-bang loop visits three codes, so the
       output ripple would be about 2.6%.
     - major
     - The output mirrors take VG through their own rppd and cap_cmim filter of about 3 us.
     - ``ripple`` at every corner and shift
   * - 4
     - 10 kOhm and 10 pF on VG give 100 ns at typical and up to 120 ns at wcs.
     - major
     - The outputs sit behind their own filter, the bias replicas are scaled down and the gate load stays under 7 pF.
     - ``filter_tau`` on bench ``dac``
   * - 5
     - A model fed only with offset, DAC step, filter corner and noise cannot predict gm*R, which depends on the slope
       factor and the inversion level.
     - blocking
     - The model fits n, I_spec, VT0 and R(T) from device sweeps at each corner and solves the crossing itself.
     - ``model_agreement`` (not built)
   * - 6
     - At fast 105 C 1.08 V the current is about 1.45 times typical, so a sourcing output that shares the TIA's gate
       bias leaves saturation.
     - major
     - The outputs have their own low-overdrive reference, and each output stack has at most 0.3 V at that corner.
     - ``compliance`` at every corner at 1.08 V
   * - 7
     - A 256-LSB step with a 100 ns time constant is still several LSB away after 400 ns, so the first trials can be
       decided wrong.
     - minor
     - The trials of bits 8, 7 and 6 take two cycles each.
     - ``ready``; the controller bench (not built)
   * - 8
     - With the crossing within one LSB of a window end, a lock flag that follows the end code toggles at 500 kHz.
     - minor
     - ``lock`` falls only after four outward decisions in a row at code 0 or 511.
     - the controller bench (not built); a run with the crossing outside the window (not run)
   * - 9
     - Sink consumers fed from ``vdd`` add their current to the supply figure.
     - minor
     - Every consumer and both window voltages have bench sources of their own. ``idd_ua`` is i(vdd) less the
       currents of ``isrc0`` and ``isrc1``.
     - ``supply_current``
   * - 10
     - The measurement could pass a broken run: a probe inside the core, a transient that ended early, a sweep with no
       crossing or two.
     - minor
     - B's source is port ``sb`` of ``enkib_core``. ``enkib/measure.py`` fails unless the data reach the requested end
       and the sweep has exactly one sign change.
     - ``tests/test_measure.py``
   * - 11
     - A configuration of kind models runs no DRC, LVS or extraction, so a drawn core would never be checked.
     - blocking
     - The drawn core gets a configuration of kind analog with one row of its own.
     - ``enkib_core_layout`` (not built)
   * - 12
     - The TIA's NMOS load needs long devices beyond the kit's documented length, and its gate pole adds to the
       decision time.
     - minor
     - Long devices are series stacks of instances within the kit's range, and the pole is counted in the decision
       budget.
     - ``benches/tia_recovery.sp``
   * - 13
     - The window was sized only at corners where the resistor follows the transistors. VG at the crossing is highest
       at slow, 0 C with the low resistor and lowest at fast, 105 C with the high resistor, where the code would
       saturate and ``lock`` fall.
     - major
     - The window is sized from ``vg_cross_mv`` at those crossings too, with margin for mismatch. ``crossover`` fails
       when the decision point lies outside the window, and ``powerup`` is run at both crossings.
     - ``crossover``; ``make crossings``, whose figures are recorded in the design notes
   * - 14
     - Reset released while the chip's window reference is still low ends the search at code 511 and raises ``lock``,
       which then stays high while tracking walks a long way back to the crossing.
     - major
     - After the search, and after leaving an end code, ``lock`` rises only once the tracking decisions have
       reversed direction.
     - the controller bench (not built)
   * - 15
     - If reset holds code 0, the comparator's bias is off when the first trial is decided, and a wrong first
       decision costs hundreds of microseconds of tracking.
     - major
     - Reset holds code 511, so the bias nodes are charged before the first trial.
     - ``powerup`` at slow; two mismatch samples at slow; runs with each initial latch state forced (not run)
