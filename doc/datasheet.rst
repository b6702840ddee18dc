gwalia-flash datasheet
======================

gwalia-flash is a 3-bit, 200 MS/s differential flash ADC hard macro for IHP
SG13G2 at 1.2 V. It digitizes the IF signal of a low-IF receiver. Full scale is
0.4 V peak-to-peak differential at 0.85 V common mode, so one LSB is 50 mV. Each
of the seven comparators is a resistively loaded differential-difference
preamplifier that stores its own offset on series capacitors, followed by a
precharged track-and-latch whose capture stage takes only a decided latch. A
3-bit trim on pins sets the preamplifier current, and a tester procedure picks
its code.

Block diagram
-------------

.. code-block:: text

                TRK/TRKN                        AMP ZRO ZRX EQN        LE
                   |                                  |                 |
     VINP ---+-[T/H, 1 pF]--HP--+--------> preamp 1 --C_S--> latch 1 -- T1 --+
     VINN ---+-[T/H, 1 pF]--HN--+--------> ...                 ...          +--> encoder --> D[2:0]
                                +--------> preamp 7 --C_S--> latch 7 -- T7 --+   (thermometer
     REFP --[8 x rppd ladder]-- R1..R7, VCM = R4                                  register, bubble
     REFN --'                                                                     correction, code
     TRIM[2:0] --> bias --> VBN (tails), VB (latch input common mode)             register)
     CLK --> clockgen --> TRK TRKN ZRXN ZRO ZRON AMP AMPN EQN LE CKO

Comparator k compares VINP - VINN with (k - 4) x (REFP - REFN)/4, which is
(k - 4) x 50 mV with the nominal references. Its thermometer output T[k] is 1
above that threshold. While CLK is high the track-and-hold tracks. Each
preamplifier first zeroes with its inputs shorted to the ladder's middle tap,
then connects to the hold nodes and its own taps and follows the input, while
the hold nodes recover from the charge that its gates take. The
track-and-hold samples just after CLK falls, and the latches decide while CLK
is low.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Pin
     - Direction
     - Function
   * - VINP, VINN
     - analog in
     - Differential input, 0.85 V common mode, +-0.2 V full scale. Drive each
       side from 50 ohm or less, because the track-and-hold settles through
       the source.
   * - REFP, REFN
     - analog in
     - Ladder references, 0.95 V and 0.75 V. The ladder draws about 125 uA.
   * - CLK
     - digital in
     - Sampling clock, 200 MS/s, 50 % duty. High is track; the input is
       sampled after CLK falls.
   * - TRIM2..TRIM0
     - digital in
     - Preamplifier current trim, (64 + code)/64 of the base current. Static;
       set it by the trim procedure below.
   * - RST_N
     - digital in
     - Asynchronous reset of both encoder registers, active low.
   * - D2..D0
     - digital out
     - Offset binary code (0 is the most negative input).
   * - VDDA, VDDD, VSS
     - supply
     - Analog and digital 1.2 V (1.08 to 1.32 V), common ground.

Timing
------

Every internal phase is made by kit-cell delays from an edge of CLK. The
rising edge starts the preamplifiers' zeroing, which a chain of delay gates
ends inside the high half, and the falling edge starts the sample and the
latch. The table gives times at tt and ss_hot from the falling edge of CLK
that takes sample n, from the clockgen_phases bench (extracted clock
generator with the slices' and track-and-hold's gates as its load) in the run
of the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 54

   * - Event
     - tt (ns)
     - ss_hot (ns)
     - What happens
   * - TRK falls
     - 0.53
     - 0.84
     - The track-and-hold samples.
   * - LE rises
     - 0.65
     - 1.05
     - The latches decide and the capture stages take the decisions.
   * - CLK rises
     - 2.50
     - 2.50
     - LE falls and AMP opens (2.82 and 2.83 ns at tt), then ZRX and ZRO
       close, EQN shorts the preamplifier outputs and the preamplifiers
       zero. TRK rises 0.51 ns (tt) after CLK.
   * - CKO rises
     - 3.34
     - 3.83
     - The encoder registers the thermometer of sample n.
   * - AMP closes
     - 4.04
     - 4.90
     - ZRX and ZRO have opened and the offsets are stored. The preamplifiers
       follow the tracked input of sample n + 1.
   * - CKO rises again
     - 8.34
     - 8.83
     - The encoder registers the code of sample n on D2..D0.

So D2..D0 carry the code of sample n from one register delay after the
second CKO rise that follows the CLK fall that took it, until the same point
one period later. CKO rises 0.84 ns (tt) to 1.33 ns (ss_hot) after CLK rises,
so read D on the next falling edge of CLK. The latch has its input and LE for
2.18 ns (tt) and 1.99 ns (ss_hot); LE falls with AMP, before ZRX returns the
latch inputs to VB.

Decisions near a threshold
--------------------------

A comparator whose input lies very close to its threshold decides late,
because its latch regenerates from a small difference. The capture stage
sets T only for a decided latch, with one node low and the other back above
an inverter's trip point, so a latch still undecided when LE falls leaves T
at its previous value, and T never moves away from the final decision and
back. The encoder then takes a code on one side of that threshold or the
other, which for an input that close is an error of at most one LSB. CKO
follows LE's fall by a delay gate, so a decision made as LE falls still
reaches T before the encoder registers it.

The capture bench searches the threshold of comparator 4 after full-scale
decisions of each sign, applies 1 nV, 0.3 uV, 1 uV, 10 uV, 100 uV and 1 mV
of each sign about it, and counts every change of T other than to the
latch's final decision (row capture_glitches, 0 at every corner). From the
times at which T changes for inputs of 10 uV and more it fits the latch's
regeneration time constant and the input whose decision reaches T just at
CKO. At ss_hot (the capture bench in the run of the table below) the time
constant is 230 ps and that input is 6.7 uV. There the 100 uV and 1 mV
decisions reached T 0.62 to 1.28 ns before CKO, the 10 uV ones were decided
only as LE fell and left T at its previous value, and so did every smaller
input. For a full-scale input spread evenly over +-0.2 V, a sample lies
within 6.7 uV of one of the seven thresholds with a probability of
7 x 2 x 6.7 uV / 0.4 V = 2.3 x 10^-4, about 47,000 samples a second at
200 MS/s, each then coded on one side of that threshold or the other. The
hold capacitors alone add about 64 uV rms of kT/C noise per side (by
calculation), far more than these distances, so in silicon such decisions
are random in any case.

Conversion rate
---------------

The macro is specified at 200 MS/s with a 50 % clock. The zeroing ends a
fixed delay after CLK rises, so AMP closes 1.54 ns (tt) and 2.40 ns
(ss_hot) after CLK rises whatever the period (clockgen_phases in the run of
the table below, extracted clock generator), and a shorter period first
costs the hold nodes' recovery from the comparator gates' charge. The
highest clean rate (no code error on the slow ramp, full-scale step error
within 12 mV, every phase in order) is 250 MS/s at ss_hot, 250 to 275 MS/s at
ss_cold, 300 to 350 MS/s at tt and at least 500 MS/s at ff_cold, at trim
codes 0 and 7 alike (the rate sweep's script on a clean clone of commit
9d75e18, extracted blocks, doc/characterization.rst). The
step error is what fails first at every corner. The trim moves neither the
zeroing time nor the recovery, so it does not move the rate, and the trim
procedure runs at 200 MS/s.

Electrical characteristics
--------------------------

The table lists every row of the specification and the project's own rows
from the design reviews, with the figure of one run: ``.ci/run`` on a clean
clone of the commit named below the table, 2026-12-26, at the locked corners
tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -40 C) and ff_cold
(1.32 V, -40 C). The result is the worst over the corners the row names, as the
sign-off report prints it. In every transistor bench the seven comparator
slices, the track-and-hold, the ladder and the clock generator are extracted
from their layouts (capacitance only, with the fingers of each transistor
merged into one device), the bias is a schematic, and the
routes between the blocks are estimated wire loads. The model's figures take their parameters from block decks of the
same kind at the same corner and mismatch sample. The rows read at tt alone
with no corner (logic, flow and layout) come from the RTL, the routed encoder
and the drawn blocks. Every transistor row is taken at trim code 0, which the
procedure picked at every corner and sample of this run.

.. include:: results.rst

Curves
------

The curves are drawn by doc/plots.py from the records of the run in the
table, and the layout pictures by layout/plot.py from the GDS that ``make``
builds.

.. figure:: ramp_codes.png

   Codes against a slow differential ramp at 200 MS/s and tt, transistors
   (extracted slices, track-and-hold, ladder and clock generator; bias as a
   schematic) and the model at the trim code the procedure picked. The
   model's transitions lie within 2.16 mV of the transistors' here and within
   3.70 mV at every corner (row model_agreement in the run of the table).

.. figure:: model_spectrum.png

   Spectrum of the model for a -0.5 dBFS sine of 2047 cycles in 4096 samples
   (99.95 MHz), first mismatch sample at tt, its parameters from that
   sample's block simulations.

.. figure:: th_step.png

   Hold nodes after full-scale steps in the whole converter at tt (the
   model's track-and-hold deck, transistors, extracted blocks). The hold
   nodes step toward zero when AMP connects the comparator gates, 1.6 ns
   after CLK rises, and recover while the track-and-hold still tracks,
   before TRK falls.

.. figure:: offset_histogram.png

   Offset of comparator 7 after cancellation over 30 fixed-seed mismatch
   samples at tt, extracted slice, track-and-hold and ladder, trim code 0.
   The dashed lines are the mean plus and minus three sigma.

.. figure:: comparator_layout.png

   The comparator slice as drawn (preamplifier, series capacitors, input
   switches, latch and capture stage), 1650.9 um2, DRC clean and LVS matched
   in the comparator's own sign-off run (``signoff run
   signoff/comparator.toml``, SIGNOFF PASS, in the run of the table).

.. figure:: th_layout.png

   The track-and-hold as drawn: the two sides mirrored about one axis, each
   with its transmission gate and dummies in one row above its 1 pF MIM hold
   capacitor, 3246.8 um2, DRC clean and LVS matched in its own sign-off run
   (``signoff run signoff/th.toml``, SIGNOFF PASS, in the run of the table).

.. figure:: clockgen_layout.png

   The clock generator as drawn: the kit's standard cells in abutted rows,
   read from cells/clockgen.spice, with the TRK and TRKN drivers and their
   pre-drivers mirrored side by side in the top row and the ten phase outputs
   leaving on its top edge, 1155.9 um2, DRC clean and LVS matched in its own
   sign-off run (``signoff run signoff/clockgen.toml``, SIGNOFF PASS, in the
   run of the table).

.. figure:: ladder_layout.png

   The ladder as drawn: eight equal rppd segments in one row with a dummy at
   each end, 297.2 um2, DRC clean and LVS matched in its own sign-off run
   (``signoff run signoff/ladder.toml``, SIGNOFF PASS, in the run of the
   table).

Trim procedure
--------------

The bias already holds the tail current within 5 % over the locked corners,
and the preamplifier loads follow its resistor spread, so the gain holds
without the trim. The conversion rate is set by the clock generator's fixed
zeroing time and delay gates, which the trim does not move (see Conversion
rate above). The trim is
a rescue for a die whose preamplifier gain comes out low: every code raises
the gain (trim_gain in the table, and 1.035 to 1.041 at the crossings of the
specification's ranges that the locked corners leave out), and every input
pair and tail keeps at least 52.7 mV over VDSAT at code 7 at every corner and
crossing (``make headroom`` and ``make crossings``, schematic). The trim moves
no threshold, so the procedure can only recover a die whose latch is too slow
to resolve the staircase's samples near a threshold. On the model it picks
code 0 for every die that meets the overdrive row. Run it on every die as
follows.

1. Apply the nominal references and supplies and a 200 MS/s clock, and hold
   RST_N low for at least one clock period, then release it.
2. Set TRIM2..TRIM0 to code 0.
3. Apply a staircase of the eight code centres, -175, -125, ..., +175 mV
   differential at 0.85 V common mode, each for at least four conversions.
4. Record the codes. If all eight codes 0 to 7 appear, keep this trim code
   and stop.
5. Otherwise raise the code by one and repeat from step 3.
6. If no code up to 7 gives all eight codes, reject the die.

CI runs the same procedure on the model (scripts/trim.py) with the parameters
of each corner and mismatch sample, then confirms the chosen code on
transistors with a slow ramp (bench convert). The staircase holds each level
for four conversions, so a code seen only while the track-and-hold settles
still counts. The procedure does not look for code errors, which the
transistor ramp judges.

Using the model
---------------

model/flash_model.sv is a real-number SystemVerilog model of the macro, for
system simulation in Icarus Verilog or any simulator with real ports. Its
module ``flash_model`` has the macro's pins, with VINP, VINN, REFP, REFN,
VDDA, VDDD and VSS as ``real`` inputs in volts, and it contains rtl/encoder.sv
itself. The analog part, ``flash_analog``, computes the following at each CLK
edge:

- While CLK is high, the hold voltage follows VINP - VINN with the time
  constant tau. When CLK falls, the held value is multiplied by
  1 + hold_gain_error and offset by the hold pedestal.
- Comparator k has the threshold (k - 4) x (REFP - REFN)/4 plus its own
  offset. The last sample moves it by a shift that grows linearly with that
  sample's distance from the threshold and reaches the searched shift after
  +200 mV (after_high) or after -200 mV (after_low) at memory_level_mv.
- Its decision takes resolve_ns - regeneration_ns x ln(overdrive / 5 mV)
  after LE rises. A decision that would take longer than the last CLK low
  time is lost, and T[k] keeps its previous value, as the capture stage does.
- T changes latch_delay_ns plus the resolve time after CLK falls, and CKO
  rises cko_delay_ns after CLK rises.

The parameters are read at time 0 from the file named by the plusarg
``+model_params=FILE``, one ``name = value`` a line. Thresholds, shifts and
resolve figures are given per trim code (``code0.threshold7_mv``), and the
model stops with an error when TRIM selects a code that the file does not
hold. CI writes such a file for each corner and mismatch sample from two block
simulations on transistors (scripts/model_blocks.py). benches/model_slices.inc
searches the seven thresholds by halving, after a +200 mV and after a -200 mV
level, on seven slices that each have their own input. benches/model_hold.inc
steps the whole converter between full-scale levels and reads the
track-and-hold's time constant and hold error at the latch edge. No model
figure is typed in. A run's file is kept as model_params.txt in its sign-off
run folder, for example build/signoff/flash/spec/convert/tt/model_params.txt.

model/flash_tb.sv shows the use. It drives a ramp, a staircase, a sine or a
ramp interleaved with a fixed level (``+stimulus=``) and writes the input at each sampling edge with the code that
D shows for it::

    iverilog -g2012 -s flash_tb -o flash_model.vvp model/flash_model.sv model/flash_tb.sv rtl/encoder.sv
    vvp -n flash_model.vvp +model_params=model_params.txt +stimulus=sine \
        +conversions=4096 +amplitude=0.188806 +cycles=2047 +record=codes.txt

The model's thresholds agree with the transistors' within the model_agreement
figure of the table above at every corner.

Limitations
-----------

The model holds no noise, and no noise analysis has been run. The hold
capacitors' kT/C noise is about 64 uV rms per side by calculation, a small
fraction of an LSB.

The thresholds are searched on slices driven straight onto their own hold
capacitors, and the track-and-hold is characterized separately in the whole
converter. The model's shift after a sample is measured at +-200 mV only and
taken as linear in the distance from the threshold in between, which a slow
ramp confirms at its end near the threshold. The track-and-hold has one time
constant, fitted on the tail of a full-scale step, and no slewing.

The rows latch_gain_4 and latch_gain_7 are unmet and stand in signoff/pending
with their figures and the analysis of three attempts (doc/failures.rst).
The extraction's junction booking, which makes the extracted slice's
figures pessimistic, is listed there as well. At the crossings ff_hot_low
and ss_bcs the bias loop's gain stays below unity at every frequency (0.952
and 0.995 at 10 Hz), so the loop is stable with no crossover, and the
start-up bench starts at every crossing (doc/characterization.rst).

The seven comparator slices (1650.9 um2 each), the track-and-hold
(3246.8 um2), the ladder (297.2 um2) and the clock generator (1155.9 um2) are
drawn. The bias is a schematic, and the routes between the drawn blocks are
estimated wire loads, because no top-level layout exists.

The track-and-hold's gain error at the latch edge is -0.95 to +0.03 % over the
locked corners (hold_gain_error in the model's parameter files of the run of
the table, from the model's hold deck with the extracted blocks). The
comparator gates, which wait at VCM while the preamplifiers zero, take 11 to
13 % of the hold nodes' charge when AMP closes, and the hold nodes recover
from it for 0.94 ns (ss_hot) to 1.82 ns (ff_cold) before the sample. The
model includes the remaining error. With CLK high for 45 % of the period the
recovery at ss_hot is 0.68 ns and the hold error at LE's rise 3.54 mV
(doc/characterization.rst, clock duty cycle).

The preamplifiers zero for 0.65 ns (tt) to 0.98 ns (ss_hot) between EQN
releasing their outputs and ZRX opening, which leaves part of a full-scale
swing at the latch inputs in the next conversion. It is counted by the
memory row (5 mV decisions after full-scale opposite ones, met) and by the
model's searched shift after +-200 mV, and it lowers latch_gain_7, whose
bench reads +145 mV after +5 mV.
