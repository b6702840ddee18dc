Characterization
================

The runs on this page are made outside CI by the make targets named in each
section. Each figure says whether it comes from the schematic or from the
extracted comparator slice, and names the run that made it. All runs are at
trim code 0 unless another code is given.

Offset budget
-------------

The offset of comparator 7 is its threshold less the difference of its own
ladder taps (R7 - R1), read at the CKO edge on a ramp of about 0.94 mV a
conversion (offset bench, 30 fixed-seed mismatch samples at tt). The runs of
this page and the next section used that ramp of 64 conversions after 60 ns.
The bench now takes 48 conversions of 1.25 mV after 30 ns, which gave the
same 30 offsets within 0.25 mV at the first three samples (sigma 3.79 against
3.71 mV, ``signoff sim`` of the offset bench at tt on a copy of the project). To split it,
``make offset-budget`` runs the same bench on copies of the project in which
only one group of devices keeps its mismatch (``mm_ok=0`` on every other
device of cells/). The kit's standard cells in the clock generator and the
capture stage keep their mismatch in every run. The figures are from the
schematic of 2026-12-25 (``make offset-budget``, build/offset-budget).

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Sigma (mV)
   * - Track-and-hold
     - switches, dummies and hold capacitors
     - 0.45
   * - References
     - ladder and bias
     - 0.34
   * - Preamplifier residual
     - pairs, neutralizers, tails, loads, series capacitors
     - 0.42
   * - Switch injection
     - input, zeroing, ZRX and equalizer switches
     - 0.51
   * - Latch, referred through the preamplifier
     - input pair, regenerative pair, tail, precharge
     - 3.31
   * - Sum of squares
     -
     - 3.44

Note that the ramp step alone leaves about 0.27 mV of sigma, so the four
small terms lie near the floor of the measurement. The latch dominates. Within
it, runs of the previous latch sizes with one device pair at a time (schematic,
``signoff sim`` on variant copies) gave 2.24 mV for the 4/0.5 um input pair,
3.45 mV for a 3/0.5 um NMOS regenerative pair and 0.87 mV for the PMOS pair.
The regenerative NMOS mismatch is divided only by the integration gain of the
input pair, which is low when that pair runs in strong inversion. The 2/1 um
tail now limits the latch current, which raises the input pair's gm/ID and
with it that gain.

The kit's mismatch coefficients (3.9 mV um for sg13_lv_nmos and 2.2 mV um for
sg13_lv_pmos) give 3.9 mV across the 4/0.5 um input pair and 2.8 mV across the
4/0.25 um NMOS pair, at the latch inputs. The gain from the hold nodes to the
latch inputs is 1.92 at tt on the schematic (latch_gain, ``signoff sim``) and
1.68 on the extracted slice (sign-off run), so the input pair alone is 2.0 to
2.3 mV at the converter input.

Offset of comparators 1, 4 and 7
--------------------------------

The outer comparators have one pair at the top and one at the bottom of the
input range, so they are where the crossed pairs must still cancel their own
offset. Comparators 1 and 4 run the same deck as the offset row at comparator
7, with 30 samples at tt on the extracted slice (``make offset-k1-k4``,
build/offset-k1-k4, 2026-12-25). Comparator 7 is from the sign-off run of the
results table in README.md.

.. list-table::
   :header-rows: 1

   * - Comparator
     - Mean (mV)
     - Sigma (mV)
     - Mean less and plus three sigma (mV)
   * - 1
     - -1.53
     - 3.70
     - -12.65, +9.58
   * - 4
     - -1.72
     - 3.79
     - -13.10, +9.66
   * - 7
     - -1.96
     - 3.71
     - -13.09, +9.17

The sigma is the same at the three comparators, so the crossed pairs leave no
extra offset at the outer thresholds. The extracted slice shows a systematic
offset of about -2 mV, which the schematic does not (-0.36 mV in the latch-only
budget run). The extracted wiring gives XP 6.51 fF against 5.87 fF on XN, and
OUTP 14.02 fF against 13.44 fF on OUTN (comparator sign-off run, summed from
its extracted netlist), so the two sides of the slice are not loaded alike.

Headroom
--------

The headroom bench holds comparators 1 and 7 at their thresholds in the
amplify phase (DC) and prints, for each pair device and tail, VDS less the
VDSAT that the kit's model reports, at trim codes 0 and 7. The load drop
grows with the code, so codes 0 and 7 bound every code between. The smallest
margin at each code is below (``make headroom``, schematic, 2026-12-26, on
commit 0621789, with 14 um loads and 0.5 um tails).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0 (mV)
     - Code 7 (mV)
   * - tt
     - 162
     - 149
   * - ss_hot
     - 114
     - 100
   * - ss_cold
     - 111
     - 100
   * - ff_cold
     - 204
     - 193

Two devices set the margin. The upper pair of comparator 7 (xma1, gate at
0.925 V) and its mirror in comparator 1 (xmb2) run short of drain voltage
with fast devices at 1.08 V and 85 C, where the load drop stays while the
source follows the gate up. The tail under the lower pair (xmtb, gate at
0.775 V) and its mirror run short with slow devices, 85 C and bcs passives,
where the pair's VGS is largest and the bias gives 99 uA.

How the loads and tails were chosen
-----------------------------------

With 18 um loads and 1 um tails the upper pair fell to 19 mV below VDSAT at
ff_hot_low and code 7, and the tail to 10 mV below at ss_bcs, so code 7
lowered the gain there (trim_gain 0.984 and 0.996). Three sizes were run in a
scratch deck of the preamplifier at every locked corner and crossing, with
the bias at codes 0 and 7 (schematic, 2026-12-26). Each figure is the
smallest margin over the pairs and tails at code 7.

.. list-table::
   :header-rows: 1

   * - Loads, tails
     - ff_hot_low (mV)
     - ss_bcs (mV)
     - Gain at tt
   * - 18 um, 1 um (before)
     - -19
     - -10
     - 2.25
   * - 16 um, 1 um
     - 22
     - -6
     - 2.11
   * - 16 um, 0.5 um
     - 14
     - 63
     - 2.11
   * - 14 um, 0.5 um (kept)
     - 56
     - 66
     - 1.95

A shorter tail, with the bias's diode shortened alike so that the mirror
ratio stays, lowers the tail's VDSAT, and a shorter load lowers the drop.
The kept sizes cost 13 % of the preamplifier gain at tt. Narrower pairs
(8 um) helped the upper pair but took the tails below VDSAT at ss_bcs, and
wider tails without a wider diode doubled the current, so neither was kept.
The offset row at tt went from -9.16 to +9.12 mV (sigma 3.05) to -10.45 to
+10.74 mV (sigma 3.53) on the schematic (30 samples each), which is within
its 15 mV. The bias's core resistor then went from 95 to 94 um, because the
shorter tails had lowered the code 0 tail current by 1 % (bias_trim, 79.5
against 80.3 uA at tt), and that takes 3 to 4 mV off the margins (52.7 mV at
ff_hot_low and code 7).

Conversion rate
---------------

``make rate-sweep`` finds the highest clock rate at which the converter is
clean, at trim codes 0 and 7 and at the four locked corners, by bisection. A
rate is clean when the 136-sample ramp has no code error and no missing code,
the track-and-hold's full-scale step error stays within the 12 mV of
th_settle, and the clock generator keeps every phase in order (its phase deck
at that period prints an order margin of 0 or more). The runs below were made
by its script on a clean clone of commit 9d75e18 (2026-12-26, slice,
track-and-hold and clock generator extracted with merged fingers), in two
calls with their own ranges: ``scripts/rate_sweep.py --corners tt,ff_cold
--codes 0,7 --low 400 --high 500 --resolution 50`` and ``--corners
ss_hot,ss_cold --codes 0,7 --low 300 --high 400 --floor 200 --resolution 25``.
The last rate of each search at tt, ss_hot and ss_cold ran while a sign-off
run held every core at normal priority and the sweep's own runs at the
lowest, and its ramps reached the 30-minute time-out; their step runs
finished.

.. list-table::
   :header-rows: 1

   * - Corner
     - Clean (MS/s)
     - Failing (MS/s), and what fails
     - Not decided
   * - tt
     - 200, 300
     - 400: step error 16.8 mV
     - 350: step error 5.9 mV, ramp timed out
   * - ss_hot
     - 200, 250
     - 275: step error 18.6 mV; 300: 22.0 mV
     -
   * - ss_cold
     - 200, 250
     - 300: step error 19.2 mV
     - 275: step error 10.7 mV, ramp timed out
   * - ff_cold
     - 400, 500
     -
     - above 500, the top of the search

The highest clean rate is therefore 250 MS/s at ss_hot, 250 to 275 MS/s at
ss_cold, 300 to 350 MS/s at tt and at least 500 MS/s at ff_cold, against aims of 300 MS/s at
the slow corners and 400 MS/s at tt, which are not met (signoff/pending). What
fails first at every corner is the hold error, never the phase order (the
smallest margin stays 0.028 to 0.069 ns at every rate tried) and never the
ramp at a rate whose step was clean. The zeroing ends a fixed delay after CLK
rises, so AMP closes 1.54 ns (tt) and 2.40 ns (ss_hot) after CLK rises
whatever the period, and a shorter high half leaves the hold nodes less time
to recover from the comparator gates' charge before the sample: 0.94 ns at
ss_hot at 200 MS/s, 0.44 ns at 250 MS/s, 0.28 ns at 275 MS/s and 0.20 ns at
300 MS/s (the sweep's phase runs), and 0.23 ns at tt at 400 MS/s. A faster converter needs a
zeroing time that tracks the preamplifier outputs' RC rather than gate
delays, or a faster preamplifier output.

Codes 0 and 7 gave the same verdict at every rate tried, and their step
errors differ by at most 0.2 mV (16.78 against 16.88 mV at tt at 400 MS/s,
22.01 against 22.16 mV at ss_hot at 300 MS/s). The preamplifier current
moves neither the zeroing delay nor the hold nodes' recovery, so it moves the
rate by less than the 25 MS/s step of the search at ss_hot, under 10 %. The
trim therefore stays a rescue for a die whose preamplifier gain comes out
low, and its procedure runs its staircase at 200 MS/s.

Range crossings
---------------

The locked corners leave out three crossings of the specification's ranges:
fast transistors at 85 C and 1.08 V with bcs passives (ff_hot_low), slow
transistors at 85 C and 1.08 V with bcs passives (ss_bcs), and fast
transistors at -40 C and 1.32 V with wcs passives (ff_wcs). ``make crossings``
runs each block's shortest bench there. The table is from its run on a clean
clone of commit 905a01e (2026-12-26, build/crossings with the slice,
track-and-hold and clock generator extracted with merged fingers and the
ladder extracted, and build/headroom-crossings on the schematic).

.. list-table::
   :header-rows: 1

   * - Bench (row)
     - ff_hot_low
     - ss_bcs
     - ff_wcs
   * - th_step (th_settle, mV)
     - 0.20
     - 1.40
     - 0.54
   * - overdrive (ns)
     - 1.28
     - 1.55
     - 0.62
   * - memory (memory_errors)
     - 0
     - 0
     - 0
   * - startup (current ratio)
     - 1
     - 1
     - 1
   * - bias_trim (tail current at code 0, uA)
     - 83.2
     - 100.6
     - 65.7
   * - bias_loop (loop gain at 10 Hz, code 0)
     - 0.951, no crossover
     - 0.995, no crossover
     - 3.02, 49.9 degrees
   * - clockgen_phases (order margin, ns)
     - 0.042
     - 0.066
     - 0.028
   * - clockgen_phases (latch input, recovery, ns)
     - 2.18, 1.42
     - 1.98, 0.94
     - 2.29, 1.82
   * - preamp_dc (gain of preamplifier 4)
     - 1.59
     - 1.78
     - 2.29
   * - preamp_dc (trim_gain)
     - 1.035
     - 1.039
     - 1.041
   * - preamp_dc (load_drop at code 7, V)
     - 0.33
     - 0.38
     - 0.31
   * - headroom (code 0 and code 7, mV)
     - 77, 53
     - 80, 64
     - 226, 216

Every pair and tail keeps at least 52.7 mV over VDSAT at both trim codes,
and code 7 raises the gain at each crossing. ss_bcs is the slowest place for
the phases, as ss_hot is among the locked corners, with the same 1.98 ns of
latch input and 0.94 ns of recovery, and the hold error there stays within
1.4 mV. At ff_hot_low and ss_bcs the bias loop gain is below unity at every
frequency, so the loop cannot oscillate and bias_loop prints the gain in
place of a phase margin (DR39). At ss_bcs the bias gives 100.6 uA per tail
at code 0, 25 % over the 80 uA it gives at tt, and the start-up bench takes
its ratio there against a reference run held to 100 times a bias that is
held off, as below. An earlier run, of commit 083eb29, came before the
bias's core resistor was shortened.

The two bias benches were then changed to print what they see, and run again
on the working tree of commit bc5a90a with uncommitted changes to
benches/bias_loop.sp and benches/startup.sp, the bias on the schematic
(2026-12-26, ``signoff sim signoff/flash.toml bias_loop startup --corner
tt,ss_hot,ss_cold,ff_cold -j 2`` and ``signoff sim
signoff/studies/studies.toml bias_loop startup --corner ff_hot_low,ss_bcs,ff_wcs
-j 2``, with bias_trim at the same corners for the tail current). bias_loop now
prints each trim code's loop gain at 10 Hz beside its phase margin, and says
in its log where the gain never reaches unity. The startup bench no longer
accepts its reference run by a fixed 60 to 100 uA window. It takes the ratio
once the reference carries 100 times the current of a third bias held off
with its mirror gate line on the supply, which carries at most 75 nA (at
ff_hot_low).

.. list-table::
   :header-rows: 1

   * - Corner
     - Loop gain at 10 Hz, code 0
     - Phase margin (degrees)
     - Start-up ratio
     - Tail current at code 0 (uA)
   * - tt
     - 1.79
     - 87.5
     - 1.00
     - 80.6
   * - ss_hot
     - 1.24
     - 122.3
     - 1.00
     - 77.4
   * - ss_cold
     - 2.45
     - 61.8
     - 1.00
     - 76.7
   * - ff_cold
     - 2.60
     - 62.0
     - 1.00
     - 84.2
   * - ff_hot_low
     - 0.952
     - no crossover
     - 1.00
     - 83.2
   * - ss_bcs
     - 0.995
     - no crossover
     - 1.00
     - 100.7
   * - ff_wcs
     - 3.02
     - 49.8
     - 1.00
     - 65.7

Code 7 gives the same loop gains within 0.005 and margins 1 to 3 degrees
wider. At ff_hot_low and ss_bcs the loop gain stays below unity at every
frequency, so the loop cannot reach -1 and is stable; the bias_phase_margin
row, which runs at the locked corners only, has no figure there, and the
current I R = VGS1 does not depend on the loop gain. The ramp run starts at every
corner, ss_bcs included, so this replaces the startup cell of the first table.
Against tt, the tail current at code 0 moves by -4.8 to +4.5 % over the locked
corners and by -18.5 to +24.9 % over the crossings, and the rppd loads follow
the same spread. On a copy of the same tree with tests/faults/no_startup.patch
applied, the startup bench still gives a ratio of 3.1e-7 at ss_cold and 1.00
at tt, ss_hot and ff_cold.

Falling against rising ramp
---------------------------

A rising ramp hides decision memory, because residue from the last decision
moves every threshold the same way. ``make convert-falling`` runs the convert
deck with the ramp rising and falling at tt and ss_cold (extracted slices,
2026-12-25, build/convert-falling) and prints the input at each code
transition. The ramp steps 3.09 mV a conversion, so a transition is known to
within that step.

.. list-table::
   :header-rows: 1

   * - Transition
     - tt rising (mV)
     - tt falling (mV)
     - ss_cold rising (mV)
     - ss_cold falling (mV)
   * - 1
     - -153.80
     - -155.02
     - -153.60
     - -155.22
   * - 2
     - -101.30
     - -102.52
     - -101.10
     - -102.72
   * - 3
     - -51.89
     - -53.11
     - -51.69
     - -53.31
   * - 4
     - -2.48
     - -0.61
     - -2.28
     - -0.81
   * - 5
     - 50.02
     - 48.80
     - 50.22
     - 48.60
   * - 6
     - 99.44
     - 98.21
     - 99.63
     - 101.10
   * - 7
     - 151.94
     - 150.71
     - 152.13
     - 150.51

The largest difference between the two directions is 1.87 mV at tt and
1.62 mV at ss_cold, both under one ramp step, with no code error and no
missing code either way. The latch that was replaced showed 7.8 to 11.0 mV at
ss_cold in the same comparison.

Clock duty cycle
----------------

The clock generator keeps every phase in order with CLK high for 45 % and
55 % of a 5 ns period at every locked corner, with at least 0.028 ns of
margin (ZRX opening ahead of ZRO at ff_cold). The duty cycle moves the
latch window against the hold nodes' recovery: the latch has its input from
LE until AMP opens after CLK rises, and LE falls with AMP, so a longer high
half shortens the latch window and lengthens the recovery (clockgen_phases,
clockgen_duty45 and clockgen_duty55 in the sign-off run of the README's
results table, clock generator extracted with merged fingers).

.. list-table::
   :header-rows: 1

   * - Corner
     - Latch input, 50 / 45 / 55 % (ns)
     - Recovery before the sample, 50 / 45 / 55 % (ns)
   * - tt
     - 2.18 / 2.43 / 1.93
     - 1.49 / 1.24 / 1.74
   * - ss_hot
     - 1.99 / 2.24 / 1.73
     - 0.94 / 0.68 / 1.19
   * - ss_cold
     - 2.00 / 2.25 / 1.75
     - 1.11 / 0.86 / 1.36
   * - ff_cold
     - 2.29 / 2.54 / 2.04
     - 1.82 / 1.57 / 2.07

``make memory-duty`` runs the memory bench with CLK high for 45 % and 55 %,
and th_step with 45 %, at ss_hot and ss_cold (2026-12-26, clean clone of
commit 905a01e, slice, track-and-hold and clock generator extracted with
merged fingers). Every 5 mV decision after a full-scale opposite one is
right with both duty cycles at both corners (memory_duty45 and
memory_duty55 read 0). With 45 % the hold error at LE's rise grows to
3.54 mV at ss_hot and 2.15 mV at ss_cold (row th_settle_duty45), against
1.37 and 0.94 mV with a 50 % clock, because AMP closes only 0.68 ns before
the sample at ss_hot. That is within the specification's 12 mV but above
the 2.5 mV that the 50 % clock keeps. With 55 % the latch has its input for
1.73 ns at ss_hot, more than the 1.50 ns that a 5 mV decision takes there
(overdrive row), so the capture stage still takes such a decision. The
converter's rows are taken with a 50 % clock, which is the specification's.
