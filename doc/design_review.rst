Design review
=============

The plan was reviewed before design work began, by working concrete cases
through it at the worst corner. The table keeps each fault that could be
shown, its severity, the fix and the run that covers it. A second review of
the plan, made by reading alone, added the trim headroom case at the end.

All figures below are from the schematic, in the ``signoff run
signoff/flash.toml`` of the results table in README.md unless another run is
named. "Now" means the run exists and is part of that sign-off run. "Waits"
names what is missing. The failing cases are the review's hand calculations,
not bench figures.

.. list-table::
   :header-rows: 1
   :widths: 12 30 10 24 24

   * - Name
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1 outer-offset
     - With both pairs of comparator 7 at 150 mV overdrive, storage at zero
       input leaves most of the pair mismatch, and the tail mismatch times
       150 mV is never stored.
     - blocks offset
     - Crossed differential-difference pairs: pair A compares HP with Rk,
       pair B compares R(8-k) with HN, so each pair is balanced at its own
       threshold.
     - Now: ``make preamp-dc`` gives a gain ratio of preamplifier 7 to 4 of
       0.999 at tt and at least 0.995 at every corner (row
       preamp_gain_match). The offset row at comparator 7 runs 30 seeds.
       Waits: the one-off offset runs at k = 1 and k = 4.
   * - DR2 latch-gain
     - The gain from the hold nodes to the latch nodes is 1.75 to 2.0, short
       of the 2.3 that the offset budget needs.
     - loses margin
     - Pairs near gm/ID of 14, a 0.45 V load drop, C_S of 50 to 55 fF,
       latch nodes of 15 fF or less.
     - Now: ``make latch-gain`` (rows latch_gain_4 and latch_gain_7). Unmet:
       1.48 and 1.46 at tt, 1.42 and 1.35 at ss_hot, listed in
       signoff/pending. Waits: the extracted slice.
   * - DR3 bias-temperature
     - A constant-gm bias lets the overdrive fall by a third at -40 C and
       pushes the pairs out of saturation at ss_hot above code 3.
     - blocks function at cold
     - A VGS-over-resistor reference, with the drop under 0.6 V at code 7 at
       ss_hot.
     - Now: preamp_dc at every corner, codes 0 and 7 (rows trim_gain and
       load_drop). The drop at code 7 is at most 0.47 V (ss_hot). Not run:
       the check that every device keeps VDSAT + 50 mV.
   * - DR4 code-errors
     - Judging a sample against the nearest threshold within 25 mV let a
       40 mV offset on comparator 4 pass.
     - voids function rows
     - A sample is a code error when its code is not the ideal code of any
       input within 25 mV of it.
     - Now: tests/test_ramp_codes.py moves one threshold by 30 mV (errors)
       and by 20 mV (none), both directions, at comparators 2, 4 and 7.
   * - DR5 dead-bias
     - With the start-up leg open, a ramp run can end at zero current and so
       can the reference run, and the ratio of two leakages passes.
     - lets startup pass
     - The reference run starts from initial conditions at the operating
       point, and no ratio is printed unless it reaches the intended current.
     - Now: the planted fault tests/faults/no_startup.patch. It fails the
       startup row at ss_cold only. At tt, ss_hot and ff_cold the core starts
       from its own leakage within the 10 us ramp, so the fault is not caught
       there; this miss is listed in signoff/pending.
   * - DR6 midrail-switches
     - Switches passing a 0.54 V VB have no drive at ss_cold, so the last
       decision leaks into the next.
     - blocks function at ss_cold
     - VB of about 0.8 V through PMOS switches for ZRX, LC and RST, and a
       T/H PMOS sized for ss_cold. VB was later raised to 0.78 of the supply
       (0.93 V at tt in the sign-off run, from the startup bench) because the latch reset still left 20 to 30 mV at the
       slow corners.
     - Now: th_settle at every corner (worst 2.7 mV at ss_cold), the
       overdrive bench after a full opposite decision (0.80 ns at ss_hot) and
       the function row at every corner.
   * - DR7 hold-load
     - Comparator gates of 0.39 pF on each hold node give 25 mV of error
       after a full-scale step.
     - blocks th_settle
     - C_H of about 1 pF, comparator load under 12 % of it, and the
       sampling edge late enough for the source to restore the charge.
     - Now: th_step with the seven comparators clocked, every corner: 1.5 mV
       at tt, 1.0 mV at ss_hot, 2.7 mV at ss_cold, 1.4 mV at ff_cold.
   * - DR8 ci-time
     - The CI run was estimated at 28 to 60 minutes on 8 cores.
     - loses margin
     - One deck for seven thresholds, few seeds, faults aimed at short rows,
       and a CPU budget per bench.
     - Now: the run time of each bench against its budget, in README.md.
       Waits: the model, its ENOB bench and the remaining faults.
   * - Trim headroom
     - Trim steps of (8 + code)/8 on a 0.4 to 0.5 V drop take the drop past
       0.6 V from code 3 at ss_hot, so the dice that need trim lose gain as
       the code rises.
     - blocks function at ss_hot
     - Trim steps of (32 + code)/32 and a 0.37 V drop at tt.
     - Now: with 22 um loads the gain ratio from code 0 to 7 at ss_hot was
       0.54 (preamp_dc, ``signoff sim`` on that design), which confirmed the case. After the fix it is 1.03 (row
       trim_gain at every corner), with a 0.47 V drop (row load_drop).

Changes after the review
------------------------

The latch window and VB were changed after the review. In the plan it ended when CLK
rose, which left about 0.5 ns to resolve at ss_hot (clockgen_phases,
``signoff sim`` on that design), and the overdrive bench
found no full-level decision there. LE now stays high from the delayed
falling edge of CLK to its delayed rising edge, half a period at every
corner. The reset, the latch connect and CKO follow it, and the
clockgen_phases bench holds their order (row clock_order). VB went from two
thirds to 0.78 of the supply so that the reset switches have drive at the slow
corners. These changes have not had a review of their own, which stands in
signoff/pending.
