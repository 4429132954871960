Design review
=============

These are the faults found in the plan before any circuit was drawn, by working concrete cases through it at the
worst corner and by recomputing its budgets, and three more cases (13 to 15) from a second reading of the plan. Each
row gives the failing case, its severity, the fix taken or the reason for none, and the test or run that covers it.
A row that is measured and not met is listed in ``signoff/pending``.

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
     - The model takes n and its thermal-voltage factor from a source sweep of MB, fits I_spec and VT0 to MA's
       current by least squares, reads R(T) at the crossing, and solves the crossing itself at 0, 27 and 105 C.
     - ``model_agreement`` on bench ``model``; tests in ``tests/test_model.py`` that n off by 5% breaks 1%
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
     - ``ready``; ``logic_bench``, with crossings 1 LSB from each level of the two-cycle trials
   * - 8
     - With the crossing within one LSB of a window end, a lock flag that follows the end code toggles at 500 kHz.
     - minor
     - ``lock`` falls only after four outward decisions in a row at code 0 or 511.
     - ``logic_bench`` at both ends; ``make review``, where with the crossing below the window (typical, shift
       +300 LSB) and above it (slow, shift -100 LSB) lock stays low for the whole run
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
     - ``signoff/enkib_core.toml``: DRC, LVS and ``core_gmr`` on the drawn cells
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
     - ``logic_bench``, with the crossing beyond code 511 for 60 cycles and then at 250
   * - 15
     - If reset holds code 0, the comparator's bias is off when the first trial is decided, and a wrong first
       decision costs hundreds of microseconds of tracking.
     - major
     - Reset holds code 511, so the bias nodes are charged before the first trial.
     - ``powerup`` at slow; ``make review``, where a mismatch sample at slow with the latch forced either way
       through the ramp locks at the same edge and gives the same ready time
   * - 16
     - gm of MA is read as dI_A/dVG along the loaded sweep, in which the comparator moves MA's drain by -1.4 to -3
       V/V, so the figure holds g_ds times that slope. About three points of the worst -4.52% were the method's.
     - blocking
     - gm at MA's drain held at its decision-point voltage, in the same ngspice run as the crossing so that a mismatch
       sample keeps its draws. R stays V(sb)/I_B. The worst ``gmr_spread`` point is now -3.55%.
     - moving-drain cases in ``tests/test_measure.py``; ``gmr_spread``, ``gmr_mismatch``, ``gmr_loop``
   * - 17
     - Transistors against passives were run only at slow-cold and fast-hot. At ss, 105 C, 1.08 V with the low
       resistor the old figure read about -9%.
     - major
     - ``make crossings`` runs ``crossover`` at all nine supply and temperature points with ss against res, cap and hbt
       bcs and ff against wcs. The worst point is -4.63% at ss, bcs, 1.08 V, 105 C, inside the row.
     - ``make crossings``; the crossings table in the design notes
   * - 18
     - The comparator is not memoryless. The clamp's transresistance on the latch input is one pole at 211 ns at slow,
       against about 74 ns needed, so the bit-5 trial at typical is decided wrong and tracking cycles over three codes.
     - major
     - The cause is measured and named. A memoryless comparator (low-capacitance preamplifier, or lower
       transresistance with a tighter clamp) changes the architecture and waits until the specification stands.
     - ``benches/tia_recovery.sp`` (``tau_output_ns``, pending); the loop rows
   * - 19
     - The simulated reset is not silicon's. Under d_cosim the flip-flops start at 0 and see the asynchronous reset
       only on an edge, so the code sat at 0 until the first clock, where silicon holds the reset code from power-on.
       With the reset code held, the outputs followed VG during reset and the search and peaked at 6.4 times their
       locked current at fast.
     - major
     - The cosim wrapper starts the synchroniser released and the bench gives reset an edge at 2 ns, so code 511 holds
       from power-on. The outputs stay off until the first lock (rows 23 to 26).
     - ``peak_ratio`` of ``powerup`` at every corner and window shift
   * - 20
     - No bench showed the stability of the feedback loops. The TIA's common-mode loop peaks at about 660 kHz at slow.
     - major
     - A loop-gain bench by double injection over the TIA's common-mode loop, the bias amplifier and both output
       references. The worst margin is 52.8 degrees, on the common-mode loop at slow.
     - ``stability``; the planted fault of the bias amplifier's length
   * - 21
     - The window pins need a low source resistance, because the ladder draws a current that changes with the code,
       from none at code 0 to its most at the codes of alternating bits. DNL at slow is 0.05, 0.27, 0.82 and 2.73 LSB
       at 1, 10, 30 and 100 Ohm.
     - major
     - Window inputs that draw no code-dependent current change the architecture and wait until the specification
       stands. The port table states the requirement with the curve of DNL against source resistance.
     - ``make dnl``
   * - 22
     - ``dac.sp`` stepped the code at 304 at every corner and loaded the TIA with 10 fF in place of the latch.
     - minor
     - The deck finds its corner's crossing code with a DC sweep and steps there, with the latch clocked as in the
       loop. The latch's reset kicks VG by 1.2 to 2 LSB at each code change, so the time constant is read as the last
       exit from the 1/e band before the strobe.
     - ``filter_tau``

Review of the output gating
---------------------------

Holding the outputs off until the first lock changes the architecture, so the change was reviewed in the same way by
a reader with no part in it, who ran whole-circuit and block simulations of the first version, gated by ``lock``
itself.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - With the crossing between codes 510 and 511 at slow, the filter's charging current at each rise of ``lock``
       pulls VG down by 11 to 12 LSB, four outward decisions at 511 drop ``lock``, and the cycle repeats every 6 us
       with the outputs between 0.3 and 3.9 uA against 8.3 uA.
     - major
     - The controller's ``enable`` rises when the search ends and falls only at reset, and gates the outputs in place
       of ``lock``.
     - ``make review`` at slow, window shift -76.25
   * - 24
     - With the crossing just beyond an end of the window the outputs stayed off for the whole run, and comparator
       noise at an end code would switch them off for about 12 us at each fall of ``lock``.
     - major
     - The sticky ``enable`` of row 23. The outputs are off only until the search ends, which the port table states.
     - ``make review`` with the crossing outside the window
   * - 25
     - With the switch alone, the outputs carried 12% of their locked current through reset at fast, because the
       replica conducts at zero gate voltage there.
     - minor
     - Two small devices hold the mirror gates off until ``enable`` rises.
     - ``peak_ratio``; ``make review``
   * - 26
     - ``dac.sp`` leaves the outputs out, whose filter takes about 2.4% of each step with its own 1.5 us time
       constant.
     - minor
     - The outputs, enabled and loaded by diodes, are part of the DAC bench's load.
     - ``filter_tau``
   * - 27
     - Over mismatch at slow the sinking outputs spread 3.5% sigma and the sourcing ones 1.6% (``make spread``), so a
       consumer sees about ±10% at 3 sigma, twice the IP's own bound on gm·R. A hand budget puts most of the sinks'
       variance in the one 4/2 um sink reference.
     - major
     - Not yet mended. Reference and output units of one W/L with about four times the gate area, and a larger PMOS
       hop and replica, then stability and compliance again.
     - ``output_spread`` (pending)
   * - 28
     - No bench holds a delivered current against I_A. Every output row is relative to the output's own value, so a
       mirror at the wrong ratio passes them all. The sinks sit at 2.028 I_A at typical and 2.047 at fast.
     - major
     - Not yet mended. ``outputs`` to print each output over its multiple of I_A, with a planted wrong-ratio fault.
     - ``output_ratio`` (pending)
   * - 29
     - ``lock`` rose 9 to 12 us before the outputs were usable, because the track switch closed with ``lock`` and the
       discharged output filter pulled VG down by 8 to 11 LSB.
     - major
     - The track switch closes when the search ends, and ``lock`` first rises 12 decisions later, once the output
       filter and the loop have settled.
     - ``lock_means_ready`` (``powerup.lock_to_ready_us`` at most 0 at every corner and shift); ``vg_switch_step_lsb``
       printed; the logic bench's check that lock stays low for 12 decisions after the search
   * - 30
     - ``filter_tau`` measured the latch's reset kick on VG, not the RC: 70.5 ns at typical but 31.6 ns at slow, where
       the RC is largest.
     - major (bench)
     - τ taken with the latch held in reset. The kick is printed on its own, with its remainder at the strobe.
     - ``filter_tau``; ``vg_kick_strobe`` (at most 0.02 LSB)
   * - 31
     - The drift of gm·R from 27 to 105 C is the core's own. The model splits it into U_T, n, I_spec, R and m, and
       shows that both a lower inversion level and MB's body on its own source shrink it. The worst point of the ±5%
       row over every crossing is −4.63%.
     - major
     - Five unit devices of W 100 um, L 2 um at an inversion coefficient of 0.11, each in an isolated p-well of its
       own with MB's body on ``sb``, and the window moved to 5 to 205 mV. The n term of the drift fell from −1.22% to
       −0.04% and the worst of the 27 points from −3.55% to −1.68% on the schematic (gmr-stretch note). The model
       carries the drain's pull on MB's V_T as a source gain.
     - ``gmr_spread_stretch``; ``core_gmr`` on the drawn wells; ``model`` decomposition figures; the wells'
       junctions, which extraction leaves out, placed beside the core in every bench (pending, 'tool:')
   * - 32
     - Lock waited a fixed twelve decisions set on an older, smaller replica. The outputs then entered their 1.5% band
       only 0.12 to 0.47 us before lock at slow, ``lock_to_ready_us`` read 0 for any margin and also when lock never
       rose, and the wait was not reloaded after a window end.
     - major
     - ``enable`` rises at the first reversal after the search, lock waits sixteen decisions counted from there, and
       the wait is reloaded after a window end. ``powerup`` prints the band time and the margin and fails when lock is
       low at the end of the run.
     - ``lock_margin`` (at least 2 us at every corner and shift, 4.51 us at slow, shift 0.5, in the lock note's runs);
       ``lock_means_ready``; the margin at both extreme crossings in ``make crossings``; the wait checks of the logic
       bench
   * - 33
     - ``enable`` rose at the end of the search even when no crossing was found, so a window that came up after reset
       turned the outputs on at code 511, at several times their current, for as long as tracking took to walk back.
     - major
     - ``enable`` from the first reversal after the search. The port table states that the window must be valid
       before ``rst_n`` rises.
     - the logic bench's enable checks (fixed and far crossings); ``make review`` case ``window_after_reset_typical``
       (outputs under 0.04 uA until tracking found the crossing, peak 1.0015 of final)
   * - 34
     - Statements in comments and notes no longer held after the fourth landing: the outputs' filter and sizing
       comments, the lock note's unnamed run, the crossings note's ready times, the README's "twelve decisions" and
       peak figure, and ``vg_switch_step_lsb``, which also holds the latch kick and the last search step.
     - minor
     - Each corrected or dated with the run that it comes from. ``powerup`` also prints the switch's pull with the code
       step taken out (``vg_switch_pull_lsb``). ``scripts/datasheet.py`` shows a configuration without a run as "not
       run yet".
     - each listed statement corrected in place; the datasheet and README table regenerated from the clean-clone run
   * - 35
     - The TIA's output held the last decision (first review, findings 15 and 19): the clamp's 1 MOhm a side on the
       latch input made one pole of 211 ns at slow, and tracking visited three codes at typical, window shift 0.5,
       with 0.70% ripple.
     - major
     - A PMOS pair with diode loads, on a 1.2 uA tail from ``vbp``, between the clamp and the latch, so the clamp no
       longer carries the latch's capacitance. The output pole fell to 98 ns at slow. Supply rose by 1.25 uA.
     - ``tia_recovery`` (one tracking step, ``residue_track_lsb``; the saturated start stays pending); ``powerup``
       ``tracking_codes`` and ripple at every shift; the stability bench
   * - 36
     - The sink mains sat at the edge of saturation at every corner. No value of XRN could put both the sink cascode
       and the reference mains in saturation, so the sinks read +1.65% at typical and +3.30% at fast against 2 I_A.
     - major
     - The sink cascodes take their gate from a bias of their own (half a PMOS unit at 0.2 I_A into a long diode),
       XRN is dropped, and each main is two 4/8 um devices in series. Reference and sink drains now sit within 8 mV;
       ``output_ratio`` reads at most 0.75% (typical). The plan's knee budget is missed (264 mV at typical, 333 mV at
       fast), while the compliance row holds.
     - ``output_ratio`` at every corner, at typical 105 C and at ff, 1.08 V, 105 C with res wcs; compliance; the
       planted ``sink_unit_missing`` (caught at about 19% at every corner)
   * - 37
     - The outputs' spread over mismatch is beyond the chain at any reference current the supply can pay, and the
       fourfold replica had doubled the reference branches to 16 uA.
     - major
     - The stage budget stands in the outputs spread budget note and is checked by ``make spread-budget``, one group
       at a time. The reference branches are back to 8.9 uA at typical and the PMOS units are at L = 4 um, paid in
       area. MA and the replica alone give 1.35% at slow, so the rows stay pending for the offsets work.
     - ``output_spread_*`` (pending, with the budget); ``supply_current``
   * - 38
     - One tracked code under a chopped comparator does not cancel its offset. With the decision point at c + o in
       one phase and c − o in the other, every code between them is stable (up, down, up, down), so the loop keeps a
       dead band of ±o. A code step only after both phases agree keeps the same band.
     - blocking
     - One tracked code a chop phase, each moved only by its own phase's decisions, so each settles about its own
       point and the DAC alternates between them. The outputs' filter takes the mean, in which the offset cancels. A
       study of the rule in Python (``enkib/tracking.py``, ``model.averaged_sigma``) leaves 0.2 LSB of quantisation
       whatever the offset, and what a bang-bang loop leaves of the rotation.
     - ``tests/test_tracking.py`` (the dead band of one tracker from either side, the mean of two); the logic bench's
       offset cases (within 0.5 LSB with a chop offset up to ±3 LSB); ``crossover`` ``gmr_loop_rule_error_pct``
   * - 39
     - A chopper phase out of step: the decision is undone with the wrong ``chop``, or steps the other phase's code,
       so one phase's decisions are inverted and the loop runs to an end or doubles the offset.
     - blocking
     - The decision is ``cmp`` exclusive-or the registered ``chop`` of the cycle in which the latch decided, and each
       decision steps only its own phase's code.
     - ``logic_bench`` (the reference model every cycle, ``chop`` alternating every cycle, the offset cases); planted
       ``ctrl_chop_not_restored`` (34,218 failed checks)
   * - 40
     - A rotation that skips a device or holds one too long weights the devices' offsets unequally, so the mean keeps
       part of the core's mismatch.
     - major
     - A one-hot ring from 5'b00001 that advances as ``chop`` falls, with no decoder, so every device holds A's place
       for both phases once in ten cycles.
     - ``logic_bench`` (one-hot every cycle, each state of device and phase exactly once in every ten cycles, device
       offset cases within 1 LSB); a variant skipping device 4 gave 51,448 failed checks
   * - 41
     - The chopper's switches could move the decision point through their resistance on the source and cascode
       drains, their leakage and the charge left at the strobe. Switches in series with the loads raised the
       transresistance by 5 to 26%, and a source swap that breaks before it makes kicked VG by 10 LSB.
     - major
     - The sources' drains swap through PMOS 4/0.13 um switches that make before they break, and the cascode drains
       cross to the stage through 2/0.13 um transmission gates, so the loads, clamp, buffer and latch are chopped too.
       Without mismatch the switches move the point by at most 0.006 LSB and the two phases agree within 0.0013 LSB.
     - own rows ``chop_phase_shift`` and ``chop_residue`` (``benches/tia_chop.sp``) at every corner; ``tia_dc`` and
       ``tia_recovery``; the stability bench
   * - 42
     - The rotation switches sit in series with the unit devices. Unequal drops in A's and B's sources move the point,
       the switch resistance enters gm read against VG, off switches carry current past R, and a common drop raises
       every output, which mirrors VG onto units without a switch (``output_ratio`` 3.0 to 3.3%).
     - major
     - The ``vss`` switch is 4/1.15 times the ``sb`` switch, whose source sits on ``sb`` with its body on ``vss``, and
       the ``da`` switch four times the ``db`` switch, so the drops are common to A and B (within 0.08 mV from slow to
       fast). gm is taken against each device's own VGS. The output replica has a copy of A's
       ``vss`` switch, always on, scaled to its current (``output_ratio`` 0.30 to 0.54%).
     - own row ``rotation_spread`` (at most 0.25 LSB, every corner) and planted ``rotate_switch_narrow`` (13 LSB at
       typical); ``core_gmr``, ``gmr_spread``, ``output_ratio``
   * - 43
     - A crossing nearer an end of the window than the chop offset pins one tracked code at the end, so ``enable``
       never rises and the mean is biased.
     - minor
     - None in the logic: the window keeps at least 10 LSB to each end at every crossing, against a chop offset of
       0.65 LSB sigma at typical (``model`` bench, 16 samples).
     - ``crossover`` ``window_margin_lsb``; the logic bench's end case with no crossing
   * - 44
     - Documents claimed more than runs showed: ``lock`` as outputs valid with mismatch, the ladder's current range,
       and ready without its reset release.
     - minor
     - README and datasheet narrowed.
     - none; documents only
