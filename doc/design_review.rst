Design review
=============

The plan was reviewed before design work began, by working concrete cases
through it at the worst corner. The table keeps each fault that could be
shown, its severity, the fix and the run that covers it. A second review of
the plan, made by reading alone, added the trim headroom case at the end.

Figures in the last column are from the ``signoff run signoff/flash.toml`` of
the results table in README.md as it stood when the entry was made, unless
another run is named. The rows they cover run in every sign-off run, and the
results table holds their present figures. "Now" means the run exists and is part of that sign-off run. "Waits"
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
       0.999 at tt and at least 0.992 at every corner (row
       preamp_gain_match). The offset row at comparator 7 runs 30 samples,
       and ``make offset-k1-k4`` gives the same sigma at comparators 1 and 4
       (doc/characterization.rst).
   * - DR2 latch-gain
     - The gain from the hold nodes to the latch nodes is 1.75 to 2.0, short
       of the 2.3 that the offset budget needs.
     - loses margin
     - Pairs near gm/ID of 14, a 0.45 V load drop, C_S of 50 to 55 fF,
       latch nodes of 15 fF or less.
     - Now: ``make latch-gain`` (rows latch_gain_4 and latch_gain_7), read
       at the inputs of the new latch (DR10). Unmet on the extracted slice:
       1.68 and 1.62 at tt, 1.58 and 1.34 at ss_hot, listed in
       signoff/pending.
   * - DR3 bias-temperature
     - A constant-gm bias lets the overdrive fall by a third at -40 C and
       pushes the pairs out of saturation at ss_hot above code 3.
     - blocks function at cold
     - A VGS-over-resistor reference, with the drop under 0.6 V at code 7 at
       ss_hot.
     - Now: preamp_dc at every corner, codes 0 and 7 (rows trim_gain and
       load_drop). The drop at code 7 is at most 0.45 V (ss_hot).
       ``make headroom`` finds every pair and tail at VDSAT + 50 mV or more
       except the upper pair of comparators 1 and 7 at ss_hot and code 7
       (28 mV), listed in signoff/pending.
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
     - VB of about 0.8 V through PMOS switches, and a T/H PMOS sized for
       ss_cold. VB was later raised to 0.78 of the supply because the latch
       reset still left 20 to 30 mV at the slow corners. The latch now
       precharges to VDDD, and only the ZRX switches pass VB (DR9).
     - Now: th_settle at every corner (worst 5.3 mV at ss_cold), the
       overdrive bench after a full opposite decision (1.49 ns at ss_hot),
       the memory bench and the function row at every corner.
   * - DR7 hold-load
     - Comparator gates of 0.39 pF on each hold node give 25 mV of error
       after a full-scale step.
     - blocks th_settle
     - C_H of about 1 pF, comparator load under 12 % of it, and the
       sampling edge late enough for the source to restore the charge.
     - Now: th_step with the seven extracted comparators clocked, every
       corner: 3.6 mV at tt, 2.6 mV at ss_hot, 5.3 mV at ss_cold, 3.8 mV at
       ff_cold.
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
     - Trim steps of (32 + code)/32 and a 0.37 V drop at tt, later
       (64 + code)/64 and 0.39 V (DR12).
     - Now: with 22 um loads the gain ratio from code 0 to 7 at ss_hot was
       0.54 (preamp_dc, ``signoff sim`` on the schematic of that design), which
       confirmed the case. It is now at least 1.012 (row trim_gain at every corner), with
       at most 0.45 V of drop (row load_drop).

Changes after the review
------------------------

The latch window and VB were changed after the review. In the plan the window
ended when CLK rose, which left about 0.5 ns to resolve at ss_hot
(clockgen_phases, ``signoff sim`` on that design), and the overdrive bench
found no full-level decision there. LE now stays high from the delayed falling
edge of CLK to its delayed rising edge, half a period at every corner. VB went
from two thirds to 0.78 of the supply so that the reset switches of that latch
had drive at the slow corners. These changes were reviewed with the built
converter below.

Review of the built converter
-----------------------------

The first complete converter was reviewed by reading its netlists and by runs
of the project's decks with more nodes saved. The five faults below led to a
new latch, a new trim split and a new clock generator. Figures in the last
column are from the sign-off run of the results table in README.md (extracted
comparator slices) unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 12 30 10 24 24

   * - Name
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR9 vb-load
     - VB came from a 17.6 kohm divider and the seven latch resets drew
       about 18 uA from it. Saved in the latch_gain stimulus at tt, it
       averaged 0.824 V and swung from 0.779 to 0.873 V, not the 0.93 V
       that the startup deck shows with 200 fF on VB.
     - voids the reset-residue evidence
     - The latch no longer resets to VB, and VB only sets the latch input
       common mode through the ZRX switches. Its capacitor went from 2 to
       4 pF because the latch inputs return to VB as ZRX closes.
     - The convert deck prints VB's mean and minimum over the ramp at every
       corner (row vb_min, at least 0.75 V). VB's lowest level is 0.833 V at tt, 0.797 V at ss_hot, 0.756 V at
       ss_cold and 0.908 V at ff_cold, around means of 0.922, 0.835, 0.828
       and 1.016 V.
   * - DR10 latch-offset
     - The 2/0.25 um latch pair alone is 7.8 mV across the pair, 5.3 mV at
       the input through a gain of 1.46. Scaling it loads the series
       capacitors, so sigma bottoms out near 4.9 mV at tt.
     - blocks offset
     - A precharged latch whose 4/0.5 um NMOS input pair takes the series
       capacitor far ends at its gates, with a current-limiting 2/1 um tail
       and a 4/0.25 um regenerative NMOS pair.
     - The offset row on the extracted slice, 30 samples at tt: a mean of -1.96 mV and a sigma of 3.71 mV, -13.09
       to +9.17 mV at three sigma.
       The budget by device group is in doc/characterization.rst. The rows
       latch_gain_4 and latch_gain_7 keep their 2.3 limit at the latch
       inputs and stay unmet (1.68 and 1.62 at tt, 1.58 and 1.34 at ss_hot), listed with three attempts.
   * - DR11 hidden-memory
     - Every ramp rises, so decision memory moves every threshold the same
       way and hides inside the 25 mV tolerance. A falling ramp at ss_cold
       put the transitions 7.8 to 11.0 mV below those of the rising one.
     - voids the memory evidence
     - The precharged latch starts every decision from VDDD. A memory bench
       on the whole converter follows each full-scale decision with a 5 mV
       one of the opposite sign at thresholds 1, 4 and 7.
     - Row memory_errors at every corner: 0 errors at all four corners. ``make convert-falling``
       compares a falling with a rising ramp at tt and ss_cold
       (doc/characterization.rst).
   * - DR12 trim-range
     - Steps of (32 + code)/32 moved the gain by 3 %, so the procedure could
       only pick code 0, and the 17 um loads it needed cost about 18 % of
       the gain.
     - loses margin on offset
     - Steps of (64 + code)/64 with 18 um loads. The suggested 22 um loads
       left the upper pair of comparators 1 and 7 below VDSAT at ss_hot
       (headroom bench, doc/failures.rst), so the loads were set by that
       headroom and not by the gain.
     - Rows trim_gain (at least 1.012, at ss_hot) and load_drop (at most 0.454 V, at ss_hot) at every corner, and
       ``make headroom``. The trim moves the tail current by up to 11 % and
       the preamplifier gain by 1 to 4 %.
   * - DR13 reset-length
     - The reset lasted what CLK high left after fixed delays. At 3.333 ns
       RSTN never pulsed at ss_hot and ss_cold, and at 200 MS/s a 45 % duty
       cycle cut it short.
     - blocks 300 MS/s beyond tt
     - The precharged latch needs no reset pulse. It precharges while LE is
       low, which lasts as long as CLK is high.
     - clockgen_phases, clockgen_duty45, clockgen_duty55 and clockgen_300
       hold the phase order with the precharge length (at least 0.3 ns)
       inside order_margin_ns: the smallest margin is 0.041 ns, at ff_cold, in all three 200 MS/s
       runs, and 0.071 ns at 300 MS/s at tt. The precharge lasts 2.26 ns at
       45 % duty and 1.68 ns at 300 MS/s (tt).

The review also found two wrong comments (the preamplifier input gates are 5 to
9 kohm, and the pairs run near gm/ID 12), which were corrected, and asked for
the stability of the bias loop to be shown. bias_loop breaks the loop at the
mirror gates with a Tian probe, and row bias_phase_margin reads at least 61.2 degrees (ss_cold) at codes 0 and 7.

Review of the revised comparator
--------------------------------

The new latch, clock generator and trim were reviewed in turn, by reading the
netlists and by runs of the project's benches (``signoff sim``). The failing
cases of DR14 and DR15 name their netlist. DR16 is from ``make headroom`` on
the schematic, and the figures of the closing paragraph are from runs on the
schematic of the first precharged latch unless marked.

.. list-table::
   :header-rows: 1
   :widths: 12 30 10 24 24

   * - Name
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR14 slow-regeneration
     - With a 3/0.5 um NMOS and a 1.5/0.5 um PMOS regenerative pair, LP and
       LN fell together to about 0.45 V and stalled near threshold. The
       overdrive bench read 1.90 ns at ss_hot against 2.0 ns on the extracted
       slice (1.69 ns on the schematic).
     - loses margin on overdrive
     - A 4/0.25 um NMOS and a 2/0.25 um PMOS pair, at the same gate area.
     - Row overdrive at ss_hot: 1.49 ns on the extracted slice.
   * - DR15 latch-budget
     - The regenerative NMOS reached the input with 0.70 of its own
       mismatch against 0.52 for the input pair (20 mV on one gate at a time,
       tt, schematic), so the latch budget that assumed the input pair divided
       the rest was wrong. The 3/0.5 um latch gave 4.23 mV sigma on the
       extracted slice and missed the offset row.
     - blocks offset
     - The 2/1 um tail limits the latch current, which raised the input
       pair's integration gain and cut the NMOS weight to 0.42 (schematic).
     - The offset row (DR10) and the budget in doc/characterization.rst.
   * - DR16 trim-headroom
     - At ss_hot and code 7 the upper pair of comparator 7 keeps 28 mV over
       VDSAT against 50 mV, so code 7 adds 10 % of current but only 1.2 % of
       gain there.
     - loses margin
     - None in this revision. The miss is listed in signoff/pending, and the
       trim's reach is stated in README.md.
     - ``make headroom`` (doc/characterization.rst).
   * - DR17 no-wire-loads
     - Between the drawn slice and its use in the converter, preamp.spice
       and latch.spice had lost their estimated wire loads while the
       converter still simulated the schematic.
     - voids those figures
     - The converter benches simulate the extracted slice.
     - Every converter bench of the sign-off run.

Checked and found sound in this review: the phase order at every corner and at
45 % and 55 % duty, the latch input time (0.73 ns at ss_hot, 0.48 ns at 55 %
duty, from the clock generator benches on the schematic, with both 5 mV decisions right in a run with 10 mV of added
preamplifier offset), the kickback of the latch onto the series capacitors
(about 190 mV of common mode, the same in every cycle), the precharge kick and
the zeroing residue (about 2 mV at the input, under the 5 mV memory test), VB
under seven slices (no net charge per cycle), the capture stage and CKO, the
precharge length, the charge injection of the ZRX and precharge devices (under
0.05 mV per mV of their threshold mismatch), and the bias loop.

Review of the model and the encoder's register stage
----------------------------------------------------

The real-number model, its block decks, the trim procedure and the encoder's
new thermometer register were reviewed by reading the code and by runs of the
block decks (through scripts/spice_run.py), the model and the logic benches
at tt, ss_hot, ss_cold and ff_cold, with the comparator slices extracted.
Ramp figures in the failing cases are from the ``signoff run`` of commit
636cfe8 that preceded the fixes, with extracted slices for the transistors.

.. list-table::
   :header-rows: 1
   :widths: 12 30 10 24 24

   * - Name
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR18 memory-chatter
     - The model moved each threshold by the memory measured after a
       full-scale level whenever the last decision was a 1 or a 0, so on a
       slow ramp it toggled near each threshold: 15 crossings at ss_hot and
       21 at ss_cold against the transistors' 7. Without the memory term the
       model's thresholds were within 0.3 mV of the transistor ramp on
       average, so the transistors show no memory after a nearby sample.
     - voids a figure
     - The shift now follows the last sample. It grows linearly with the
       distance of that sample from the threshold and reaches the searched
       shift at +-200 mV. The threshold is taken midway between the two
       searches.
     - tests/test_model.py (full shift after every other sample at +-200 mV,
       none on a slow ramp, no toggling); model_agreement.
   * - DR19 hold-fit-history
     - Levels of two conversions left the step from two periods back in the
       fit, which booked it as gain error: -7.75 % on a clean exponential of
       1.56 ns. With the hold capacitor fault the staircase lost codes at
       ss_cold and the procedure went through every trim code.
     - voids a figure
     - The deck's record is fitted as the model tracks, each period from the
       last, with the time constant from the settling tail, and the gain
       error and pedestal are fitted on top.
     - tests/test_model_blocks.py (slow hold timed, known gain error and
       pedestal); the hold capacitor fault at tt.
   * - DR20 cosim-read-early
     - encoder_cosim read D one period early after the register stage was
       added (12 of 13 mismatches), and no row read its figure.
     - voided a figure
     - It reads D two edges after the load, and row encoder_bridges holds it
       to 0.
     - encoder_bridges at every corner.
   * - DR21 reset-one-edge
     - After release and one CKO edge the reset bench read the reset value
       passed through the thermometer register, so it no longer showed that
       the first loaded word comes out known.
     - loses coverage
     - Each case now also checks D after a second edge with a known
       thermometer.
     - logic_reset (12 check points).
   * - DR22 ramp-tail
     - With two register stages the ramp decks stopped one sample short, and
       convert judged 135 samples.
     - wording
     - The ramp decks stop three periods after the ramp.
     - convert's samples figure.
   * - DR23 input-delay-claim
     - The flow's constraint said that t settles 3.9 ns after CKO, which
       holds for 5 mV and more. A 1 mV decision settles at 4.11 ns and a
       smaller one as late as LE falling.
     - wording
     - The comment gives the 5 mV scope and the reason for the register.
     - flow_setup.
   * - DR24 trim-reach
     - The model loses a decision only when its resolve time exceeds the CLK
       low time, and the trim moves no threshold, so the procedure picks 0
       for every die that meets the overdrive row and otherwise ends without
       a code.
     - wording
     - The datasheet states the procedure's reach.
     - The trim procedure's section in doc/datasheet.rst.

Checked and found sound in this review: CKO against LE at every corner (LE
falls 0.041 to 0.128 ns before CKO rises, and t next changes at least 2.44 ns
after CKO), the reset of both registers, the model's pairing of each sample
with D two periods later, the slice deck's search range (at most about 20 mV
from nominal against +-31.5 mV), its level-change time and VB, the resolve
fit (56 trials from 1 to 16 mV, 1.473 ns at ss_hot against 1.49 ns from the
overdrive row), and the logic fault. Not checked: the OpenROAD run, the hold
capacitor fault at ss_hot and ff_cold, memory at trim codes above 0, and what
the capture stage does when LE falls on an unresolved latch.

Review of the drawn slice, the model and the trim
-------------------------------------------------

The converter with its drawn comparator slice, model, trim procedure and
routed encoder was reviewed by reading the netlists, the layout script, the
model and the procedure, and by short runs of the latch and capture stage
with a vanishing input and of the project's own benches at the corners and
crossings. Two faults were shown, one lesser asymmetry was found in the
layout, and the fixes change the architecture in three places (the capture
stage, the CKO delay and the preamplifier's loads and tails), so the changes
had a review of their own, below this table.

.. list-table::
   :header-rows: 1
   :widths: 12 30 10 24 24

   * - Name
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR25 trim-idle
     - bias_trim gave 80.3, 77.0 and 83.9 uA of tail current at code 0 (tt,
       ss_hot, ff_cold) and 10.6 % more at code 7, while the VGS-over-R bias
       already holds the current within 5 % and the rppd loads follow the
       resistor spread. The procedure's staircase does not depend on the
       trim, so it kept code 0, and where code 7 would act (ff_hot_low,
       ss_bcs) it lowered the gain (trim_gain 0.984 and 0.996), because the
       outer comparators' upper pair was 10 to 19 mV from VDSAT.
     - the trim did no work, and its one action made a die worse
     - The rate is set by the clock generator's fixed delays, which the trim
       does not move (``make rate-sweep``, doc/characterization.rst), so the
       trim is a rescue. The loads went from 18 to 14 um and the tails and
       the bias's diode from 1 to 0.5 um, so every pair and tail keeps at
       least 52.7 mV over VDSAT at both codes at every locked corner and
       crossing, and code 7 raises the gain everywhere.
     - ``make rate-sweep`` at codes 0 and 7, tt and ss_hot; ``make
       headroom`` (100 mV at code 7, ss_hot) and ``make crossings`` (52.7 mV
       at ff_hot_low, trim_gain 1.036 to 1.041 at the crossings); the
       trim_gain and offset rows.
   * - DR26 capture-undecided
     - A latch input of 1 nV to 10 uV at ss_hot held both latch nodes near
       0.46 to 0.5 V for 1 to 1.5 ns, below the trip point of both capture
       inverters, so the set-reset pair went to T = TN = 0 and T fell for
       about 0.8 ns before the decision landed. A latch still undecided at
       LE fall released both inputs of the pair together while CKO clocked
       the thermometer register.
     - voided the model's lost-decision rule and the encoder's timing
       constraint
     - Each side sets T only while its own node is low and the other is
       back above an inverter's trip point, which only a decided latch
       gives, so an undecided latch leaves T as it was, as the model
       assumes. CKO now follows LE's fall by a delay gate, so a decision
       made as LE falls reaches T before the register takes it; the
       constraint's input delay is 4.66 ns.
     - capture_glitches at every corner (capture bench, extracted slice:
       1 nV to 1 mV of each sign after full-scale decisions of each sign);
       the undecided input and its error rate at ss_hot in
       doc/datasheet.rst; flow_setup.
   * - DR27 output-symmetry
     - The neutralizers of OUTN sat in the main pair row and those of OUTP
       in a chain of their own (85.5 against 90.5 um of extracted
       perimeter), and the two loads stood side by side with no dummy.
     - loses margin (systematic offset, about -2 mV on the extracted slice)
     - All four neutralizers sit in the pair row, each between two drain
       strips of its own output, and a dummy rppd strip flanks each load.
     - The extracted netlist: 119.83 um of terminal perimeter on both OUTP
       and OUTN, 13.72 and 13.66 fF of wiring; the offset row's mean.

The capture stage, the CKO delay, the preamplifier's new loads and tails,
the capture bench, the rate sweep and the two new layouts were then reviewed
by reading the diffs and by short schematic runs of the project's decks and
of copies of them with other inputs. Six faults were shown.

.. list-table::
   :header-rows: 1
   :widths: 12 30 10 24 24

   * - Name
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR28 capture-runt
     - With 250 nV after a -200 mV decision at ss_hot the latch had decided
       at LE fall (0.735 V apart), but T rose only to 0.474 V and fell back,
       because the set pulse that the precharge cut short drove T's wire
       through the set-reset pair. The bench's inputs (1 nV, 1 uV, 10 uV,
       1 mV) missed that band.
     - would block capture_glitches
     - The pair carries only its own inputs and an inverter drives T; the
       bench adds 0.3 uV cases of each sign.
     - capture_glitches at every corner, with undecided and late cases in
       the ss_hot record.
   * - DR29 capture-levels
     - alter takes six significant digits, so near a 0.42 mV threshold the
       levels moved in 1 nV steps and the +-1 nV cases could land on one
       level.
     - voided a figure
     - Whole microvolts on one source and the rest on another; the
       measurement fails a run in which an input of 10 uV or more decides
       against its sign.
     - tests/test_capture.py; capture at every corner.
   * - DR30 slice-resolve-mirror
     - slice_resolve kept a 1 um diode against the 0.5 um tails, so its
       tails ran at 1.45 to 1.51 times their current (108 against 74 uA at
       tt in a copy of its mirror).
     - voided a figure
     - The bench's diode follows the cell.
     - slice_resolve in the comparator's configuration.
   * - DR31 rate-verdict
     - The rate sweep called 300 MS/s at ss_hot clean although its own
       phase run printed "EQN fell while CLK was low" (latch input -0.10 ns).
     - voided a figure
     - A rate is clean only when the clock phases print an order margin of
       0 or more.
     - tests/test_rate_sweep.py; ``make rate-sweep``.
   * - DR32 offset-margin
     - Scaling the sign-off offset (-1.90 mV mean, 3.79 mV sigma) by the
       schematic's sigma growth with 14 um loads (3.05 to 3.53 mV) gave
       -15.1 mV against 15 mV.
     - would block offset
     - None needed: with the symmetric outputs the extracted slice reads
       -9.45 to +7.59 mV (mean -0.93, sigma 2.84 mV, 30 samples at tt,
       ``signoff sim`` of the offset bench before the output inverter was
       added).
     - The offset row: -11.35 to +6.53 mV with the extracted slice,
       track-and-hold and ladder.
   * - DR33 stale-wording
     - The README's CKO and D times, its 0.39 V drop, the constraint's
       0.1 uV and 2.2 ns, and the bias's zero-TC comment no longer held.
     - wording
     - Each is rewritten from the runs named beside it.
     - This revision's documents.

Checked and found sound in this review: an undecided latch at LE fall (both
nodes rise through equal precharge devices and no pulse of the wrong sign
appears), the capture bench's search reading and case windows, the phase
order with the delayed CKO at 45 % and 55 % duty and at 300 MS/s at tt, the
encoder register's setup (0.26 ns) and hold (0.24 ns) slack with the new
input delay, the tail-to-diode ratio in every other bench, the headroom of
devices the headroom bench does not probe, and the loads of the
track-and-hold and ladder benches. Not checked in this review: the capture
row on extracted slices, DRC and LVS of the new layouts beyond their own
sign-off runs, and the rate sweep above 450 MS/s.

The first two clean-clone runs of the design above (commits 6cef27b and
eee67bb) showed three more faults, each found by a run rather than by
reading. Their fixes were then read against the diffs and run in full in the
sign-off run of the results table.

.. list-table::
   :header-rows: 1
   :widths: 12 30 10 24 24

   * - Name
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR34 clock-window
     - With CKO one delay gate behind LE's fall, CKO rises 2.78 ns after CLK
       at ss_hot and falls past the end of the sample's period, but the
       model's block parameters sought both edges in the windows of the old
       timing, so the convert run and the enob runs at ss_hot stopped.
     - voided function, enob, model_agreement and vb_min at ss_hot
     - CKO's rise is sought over a whole period after CLK rises, and its
       fall within half a period after the sample edge.
     - tests/test_model_blocks.py (edges drawn 0.2 and 0.3 ns into the next
       period); convert and enob at ss_hot.
   * - DR35 hold-gain
     - memory_errors read 1 at ff_cold: comparator 1 called -155 mV high,
       because its threshold at the input lay at -155.1 mV (-148.5 mV on the
       slice and a hold gain error of -4.02 %; clean-clone run of 6cef27b,
       extracted blocks).
     - blocked memory_errors at ff_cold
     - The track-and-hold's dummies went from half size to 10 um, which
       matches the charge that reaches the hold node through a 50 ohm source
       (-3.48 % at ff_cold, ``signoff sim`` of convert, extracted blocks).
       The rest of the gain error, from the comparator
       gates' charge when AMP closes, stays and is described in the
       datasheet and in doc/failures.rst.
     - memory_errors at every corner; hold_gain_error in the convert runs'
       parameter files (-2.1 to -3.6 %).
   * - DR36 signoff-time
     - With the three drawn blocks a converter deck ran 54 % longer, and
       convert_300, handed out behind the twelve enob runs, started at 13.5
       minutes and ran for 14.1; the run of 6cef27b took 30.4 minutes with
       its ss_hot runs stopped early.
     - would break the 30-minute CI time
     - Every deck is solved with KLU, the 300 MS/s ramp runs as four
       overlapping segments side by side, and the project's rows with the
       longest runs come first among its rows.
     - tests/test_convert_rate.py; the run time in README.md.

Review of the hold charge and the clock phases
----------------------------------------------

A review of the design with the track-and-hold and ladder drawn, by reading
the netlists, benches, layout scripts and documents and by short runs of
copies of th_step and overdrive with more nodes saved, found the three faults
below. Their fixes change the clock generator's phases, so the new phases had
a review of their own, made by reading the changed netlists, benches and
scripts and by short runs of the clock generator, track-and-hold and slice
decks on the tree of commit 1a30f73 (DR40 to DR42). The sign-off run of
that tree found DR43 and DR44, the clean-clone run of commit b3b5263
found DR45 and DR46, and that of commit 4faba15 found DR47. Figures in the last column are from the
sign-off run of the results table in README.md unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 12 30 10 24 24

   * - Name
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR37 hold-kick
     - th_step at ss_cold read 6.90 to 7.46 mV of error at LE's rise (3.7 %
       of a 200 mV step), because AMP closed only 0.63 ns before TRK fell
       and the seven comparators' gates took their charge from the hold
       nodes too late to be restored. The dummies had been cut to a quarter
       of the main switches to offset part of it, and th_track, with fixed
       capacitors on the hold nodes, read 1.66 mV.
     - loses margin; a specified part changed; two rows under-read
     - The preamplifiers now zero early in CLK's high half and AMP closes
       1.71 ns (tt) and 1.27 ns (ss_hot) before the sample. The
       track-and-hold switches are 80 um with half-size 40 um dummies and
       inv_16 drivers, and the preamplifier's input and zeroing switches
       2/1 um, so that the gates follow the hold nodes in time. th_step reads
       the hold nodes at LE's rise, and th_track loads them with seven
       comparator input networks that the clock generator switches from VCM.
     - th_settle at every corner (0.03 mV at tt to 1.35 mV at ss_cold); th_track (0.742 mV, th.toml in the run of the table);
       hold_gain_error in the convert runs' parameter files (-0.79 % at ss_hot to +0.03 % at ff_cold).
   * - DR38 rate-fixed-delays
     - LE rose a fixed 1.36 ns (tt) and 2.06 ns (ss_hot) after CLK fell and
       the latch's input ended shortly after CLK rose, so the highest clean
       rate was 356 MS/s at tt and 225 MS/s at ss_hot at any trim code.
     - loses margin
     - CLK's rising edge ends the latch window and starts the zeroing, and
       its falling edge starts the sample, one delay gate later, and LE, one
       short delay gate after the sample. The latch has its input for
       1.98 ns (tt) and 1.69 ns (ss_hot) of the 2.5 ns low half, and AMP
       closes inside the high half at every locked corner (2.50 ns after CLK
       rises at ss_hot, clockgen_phases).
     - clock_order, clock_order_duty45, clock_order_duty55 and
       clock_order_300; ``make rate-sweep`` and ``make memory-duty``
       (doc/characterization.rst).
   * - DR39 crossing-benches
     - At ss_bcs the bias loop's gain stays below unity (0.995 at 10 Hz), so
       bias_loop printed no margin, and the start-up bench accepted its
       reference only between 60 and 100 uA and printed nothing at
       100.7 uA.
     - two pending reasons void; wording
     - bias_loop prints the low-frequency loop gain of both codes beside the
       phase margin. The start-up bench accepts its reference once it
       carries 100 times the current of a third bias held off. The README
       gives the crossings' spread of the tail current.
     - ``make crossings``; crossing_startup closed, and crossing_bias_loop
       closed because a loop gain below unity at every frequency is stable
       (doc/characterization.rst).
   * - DR40 fixed-zeroing
     - The zeroing ends a fixed delay after CLK rises, so at 300 MS/s AMP
       closed 0.82 ns after CLK fell at ss_hot and left the hold nodes
       0.38 ns to recover; a copy of th_track at a 3.333 ns period read
       12.2 mV at ss_hot and 8.97 mV at ss_cold against 0.16 mV at tt (tree
       of commit 1a30f73, drawn clock generator).
     - loses margin at rates above 200 MS/s at the slow corners
     - Smaller drivers on the light phases brought AMP's closing 0.12 ns
       earlier at ss_hot. A shorter zeroing time left part of the offset
       uncancelled at tt (doc/failures.rst), so the zeroing time stays, and
       the slow corners' highest clean rate is stated.
     - ``make rate-sweep`` (doc/characterization.rst).
   * - DR41 equalizer-window
     - The clock generator's comment said that EQN stays off while CLK is
       low so that the latch is never shorted while it resolves, but LE now
       stays high until 0.84 ns (tt) to 1.33 ns (ss_hot) after CLK rises,
       after EQN has fallen, and the phase bench's message said the same
       of a window that ends as CLK rises.
     - wording
     - The comment and the message now speak of the latch's input, which
       ends as CLK rises. A review deck of seven comparator-4 slices at
       ss_hot decided all 28 trials of 0.25 to 6 mV right after full-scale
       levels with LE still high (tree of commit 1a30f73), but the capture
       bench did not (DR46), and LE now falls with AMP.
     - clockgen_phases; capture_glitches and memory_errors at every corner.
   * - DR42 stale-phases
     - benches/ladder_taps.sp still drove the old phases, the model deck's
       comment placed its read after LE's fall where LE fell later, the
       track-and-hold's comment claimed 1.1 ns of recovery that a 45 % clock
       at ss_hot cut to 0.88 ns (commit 1a30f73), th_track's row spoke of the sampling
       edge, and the README's and datasheet's timing no longer held.
     - wording
     - Each is rewritten from the runs named beside it, and ladder_taps
       drives the phases of clockgen_phases at tt.
     - ladder_taps; this revision's documents.
   * - DR43 decision-read
     - The convert run at ss_hot stopped: the model's slice deck read each
       trial's decision 1 ns after CLK rose, where T3 stood at 0.696 V,
       because LE now falls 1.33 ns after CLK rises there and a decision can
       still be captured after it (sign-off run of commit 1a30f73).
     - voided function, enob and model_agreement at ss_hot
     - The decision is read 2.3 ns after CLK rises, after CKO at every
       corner and before the next decision.
     - tests/test_model_blocks.py; convert and enob at every corner.
   * - DR44 clock-extraction-time
     - The extraction gives every finger of the clock generator's cells a
       device of its own, 348 against about 100 in the schematic, and the
       one-slice offset deck ran 1.8 times as long as before (179 s against
       100 s side by side); the convert command passed its 30-minute
       time-out in the sign-off run of commit 1a30f73.
     - would break the 30-minute CI time
     - The light phases (AMP, ZRO, EQN) are driven by inv_4 and ZRXN by an
       inv_8, which leaves 292 devices, and the track-and-hold has fingers of
       20 um. The convert bench's time-out is 45 minutes.
     - The run time in README.md.
   * - DR45 vb-sag
     - vb_min read 0.722 V at ss_cold against its 0.75 V (clean-clone run
       of commit b3b5263). Each latch input returns to VB about 0.1 V low
       as ZRX closes, because LE's rise pulls it down through the latch
       input pair, and fourteen of them each period drew more than the
       101 kohm divider could replace.
     - broke vb_min
     - The divider is a quarter of that impedance (48 uA, 0.06 mW). A copy
       of th_step at ss_cold with VB saved, full-scale steps every period,
       read 0.764 V at its lowest.
     - vb_min at every corner.
   * - DR46 capture-after-input
     - The capture bench stopped at every corner with "+1 mV decided against
       its sign" (clean-clone run of commit b3b5263): LE stayed high 0.5 ns
       (tt) after the preamplifier inputs left, and the equalizer and ZRX
       then pushed XP and XN of a latch that was still deciding a small
       input.
     - broke capture_glitches
     - LE is gated by the zeroing phase and falls with AMP, 0.22 ns (tt) to
       0.37 ns (ss_cold) before ZRX closes (row clock_order's le_zrx
       margin).
     - capture_glitches at every corner.
   * - DR47 capture-search-reach
     - With LE gated, the capture bench still stopped at every corner
       (clean-clone run of commit 4faba15): its searches of threshold 4 ended
       at +-4.0 mV, the most its halving reaches, because a full-scale
       decision now moves the next threshold by more than that.
     - voided capture_glitches
     - The search starts from an 8 mV step and halves 26 times (reach
       16 mV, last step 0.24 nV). The larger memory itself is the shorter
       zeroing's (doc/failures.rst).
     - capture_glitches at every corner.

Checked and found sound in the review of the new phases (tree of commit
1a30f73, drawn clock generator): the phase order with CLK high for 45 % and
55 % of the period at ss_hot and ff_cold and at 300 MS/s at ss_hot; with 55 %
at ss_hot the latch has its input for 1.47 ns and precharges for at least
2.24 ns. The capture stage holds while XP and XN return to VB with LE still
high. The encoder register's timing against CKO: LE rises 1.94 ns after CKO
at ff_cold with a 45 % clock, which the constraint's minimum input delay of
1 ns covers, and CKO follows LE's fall by 0.30 to 0.73 ns. The places where
the model's block decks read the hold value and the AMP window for the time
constant, the fixed-time stimuli of every bench (each changes at least
0.14 ns before TRK rises), the loads of the phase bench against the
netlists, and the four planted faults' patches, which still apply. Not
checked in that review: the whole-converter decks, mismatch, DRC and LVS of
the clock generator's layout beyond its own sign-off run, and the effect of
the 2/1 um preamplifier switches on offset, which the offset row covers.

Review of the latch window and the merged extraction
----------------------------------------------------

The sample delay went from dlygate4sd3_1 to dlygate4sd2_1, which lengthens
the latch window at ss_hot from 1.67 to 1.98 ns and shortens the hold
nodes' recovery there from 1.20 to 0.94 ns (doc/failures.rst, "Latch window
against hold recovery"), and the converter's decks took Magic's netlists
with their fingers merged. Both were reviewed by reading the change of
commit f9c5223, the kit's model files and the benches, and by short review
decks on its tree: the track-and-hold with one comparator kicked by AMP at
ss_hot in three netlist forms, and the merged clock generator with the
loads of clockgen_phases at every locked corner with CLK high 45, 50 and
55 %.

.. list-table::
   :header-rows: 1
   :widths: 12 30 10 24 24

   * - Name
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR48 finger-fringe
     - The kit's model divides the outer gate fringe by ng (cfrw in the
       low-voltage MOS parameters) and PSP multiplies the per-finger charge
       by the finger count, so a transistor given as one instance of ng
       fingers carries 1/ng of the fringe that Magic's per-finger netlist
       gives it. In the review deck one comparator's kick onto the held
       hold nodes was 3.62 mV per finger and 3.25 mV merged, and the
       track-and-hold's differential pedestal -0.005 and +0.257 mV, because
       the ng=2 dummies then outweigh the ng=4 switches. th_settle read
       2.30 mV at ss_hot with the slice and track-and-hold per finger and
       1.37 mV merged.
     - figures depend on the netlist form
     - The merged form is how the kit's own cell netlists and device cells
       give fingers, and the converter's decks and the track-and-hold's and
       clock generator's own configurations now take it. The slice's own
       configuration keeps Magic's netlist, because its layout fault must
       reach LVS and a merged netlist can only be made from a matching
       layout. Both forms keep the hold error within 2.5 mV. Not made:
       dummies with the switches' finger count (40 um as ng=4), which
       would balance the pedestal in both forms.
     - th_settle, th_track and clockgen_order on the merged form.
   * - DR49 as-zero-groups
     - A group whose fingers Magic all gave as=0 (the track-and-hold's NMOS
       dummies, two preamplifier neutralizers) was written with as=0, and
       the kit's model then recomputes all four junction areas and
       perimeters from w and ng, which discards Magic's drain area and
       adds a source junction that the layout does not have (39.4 um2 of
       NMOS junction on each hold node merged, 45.4 per finger, 25.8 in
       Magic's numbers). Keeping Magic's areas moved the kick by 2 % in the
       review deck.
     - accuracy
     - scripts/merge_fingers.py writes a negligible source area
       (1e-24 m2) where Magic gave none, so that the model keeps Magic's
       areas.
     - tests/test_merge_fingers.py.
   * - DR50 model-decks-cores
     - The model's slice and hold decks now run side by side inside one
       convert or enob run, which the sign-off counts as one core, so each
       of those 17 runs takes two cores for its first 3 to 4 minutes. A
       slice deck that fails is reported only after the hold deck ends.
     - run-time accounting
     - README.md's run time counts the two decks. The late report is
       kept, because the hold deck ends within minutes.
     - The run time in README.md.
   * - DR51 recovery-duty45
     - With CLK high 45 %, AMP closes 0.68 ns before the sample at ss_hot
       and 0.86 ns at ss_cold, less than the 0.81 ns that left 3.7 mV of
       hold error at 50 % with dlygate4sd1_1, and no run read the hold
       error with a 45 % clock.
     - case not covered
     - make memory-duty also runs th_step with CLK high 45 % at ss_hot
       and ss_cold (study row th_settle_duty45).
     - doc/characterization.rst, duty cycle.
   * - DR52 stimulus-timing
     - At ff_cold TRK rises 0.34 ns after CLK rises, so the levels that the
       benches change 0.3 ns after CLK rises with 50 ps edges now end as
       tracking starts, where the previous review found each at least
       0.14 ns ahead; th_step's 0.25 ns steps end 0.04 ns ahead. At the
       slow corners LE falls 0.52 ns after CLK rises, so a decision still
       pending then (the 10 and 100 uV capture cases at ss_hot) sees the
       next full-scale level through the 17 fF between VINP and HP in the
       extracted track-and-hold, as it did before the change.
     - wording; tracking at most 0.05 ns shorter, which is conservative
     - Not changed. No fixed time is both after LE's fall at the slow
       corners and before tracking starts at ff_cold, and the 100 uV cases
       at ss_hot still decide with their own sign.
     - capture_glitches and memory_errors at every corner.
   * - DR53 stale-sample-delay
     - The README's and datasheet's timing tables, the latch window and
       recovery figures, the capture paragraphs, the run time, the
       settling figure beside the zeroing chain and the latch edges written
       into ladder_taps and slice_resolve still gave the timing of the
       dlygate4sd3_1 sample delay or of Magic's per-finger netlists.
     - wording
     - Each is rewritten from the runs named beside it.
     - This revision's documents.

Checked and found sound in this review: the merge keeps every device's
total width, finger count and terminal areas as Magic wrote them, with
drain equal to source, VSS dummies, single and reversed fingers, and refuses
m other than 1; the unit tests catch a dropped drain-source swap, a factor
of 2 in w or in the areas, garbled input and a missing file. The kit draws
mismatch per instance with a sigma in 1/sqrt(m l w), so n fingers in
parallel and one merged instance have the same statistics and only the
draws change. No bench probes a device that the merge removes, and every
fault patch still applies. The two side-by-side decks write separate decks,
logs and records, and the encoder image is copied once before either
starts. Every phase order holds at every locked corner with CLK high 45, 50
and 55 %, and at 300 MS/s at tt: le_trk is at least 0.121 ns (ff_cold),
CKO follows LE's fall by at least 0.337 ns, LE rises again at least 1.97 ns
after CKO (ss_hot, 45 %), and the model's decision read 2.3 ns after CLK
rises comes after CKO and before the next LE. Not checked in this review:
the hold error with a 45 % clock (DR51), the per-finger clock generator
with the new delay, the sign-off's LVS of the merged netlists, and any
mismatch run.
