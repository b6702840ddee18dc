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
conversion (offset bench, 30 fixed-seed mismatch samples at tt). To split it,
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
latch inputs is 1.9 at tt (latch_gain), so the input pair alone is 2.0 mV at
the converter input.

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
