Design failures
===============

Each note gives what failed, its cause and the fix. Every figure is from the
schematic, at the corner named, and names its bench. A ``signoff sim`` run of a
bench was made on the design as it stood at the time; "the sign-off run" is the
``signoff run signoff/flash.toml`` of the results table in README.md.

Preamplifier output memory
--------------------------

A full-scale decision left about 4 mV at the latch nodes in the next
conversion, in a schematic run of one slice at tt whose deck was not kept. The preamplifier outputs start zeroing from the last swing, and
the zeroing time constant leaves part of it on the series capacitors. A PMOS
equalizer (EQN) now shorts the outputs while the latch resolves, so zeroing
starts from a small difference.

Equalizer released too early
----------------------------

With EQN released as soon as the latch window closed, the outputs ran off
again before ZRO had shorted the gates to VCM, because the gates still held
the last input. EQN is now held low after CLK rises until ZRON has fallen.

Hold-node kick
--------------

The th_step bench first missed its 12 mV limit. The output swing of the preamplifiers
coupled back onto the hold capacitors through the drain overlap of the pairs,
and the gate charge drawn when AMP closed had too little time to be replaced
before the sample. Half-width neutralizing devices with drain and source on
the opposite output now cancel the overlap, the pairs went down to 12/0.2 um,
and TRK falls about 1.0 ns after CLK at tt. ``signoff sim`` of th_step then
read 2.8 mV at tt and 4.9 mV at ss_cold, and the sign-off run reads 1.5 mV and
2.7 mV.

Headroom at high trim codes
---------------------------

With 22 um loads (a 0.45 V drop at tt) the preamp_dc bench (``signoff sim``)
showed the gain of preamplifier 7 at ss_hot fall to 0.54 of its code 0 value at code 7, because the pair drains came down
to the common source. The loads are now 17 um (0.37 V at tt) and the trim
steps are (32 + code)/32, so code 7 adds 22 % of current. In the sign-off
run the gain at code 7 is 1.03 times that at code 0 at ss_hot, and the drop
is 0.47 V.

Capture flip-flop
-----------------

A kit flip-flop as the capture stage made the converter too slow to
simulate in the time allowed and added a clock edge that had to be ordered
with the latch. The capture stage is now a NAND set-reset latch gated by LE.

Latch window ended at the CLK edge
----------------------------------

The overdrive bench at ss_hot found no decision at full logic level. The
latch window ran from the delayed falling edge of CLK to its rising edge,
which leaves about 0.5 ns at ss_hot (clockgen_phases, ``signoff sim``). LE
now stays high for half a period, from the delayed falling edge to the delayed
rising edge, so the window is 2.25 ns at ss_hot in the sign-off run. The reset follows LE, LC closes only once the reset is off,
and CKO rises with the reset, when every capture stage holds. The threshold
measurement therefore reads the capture stage at the CKO edge, where the
register takes it, and not halfway to the next edge, which lands after the
next latch edge.

Reset residue
-------------

In an overdrive bench run at ss_hot, with the latch nodes and the series
capacitor far ends written out, the 0.74 ns reset left 30 mV of the last
decision between the latch nodes. When LC closed, charge sharing put about 10 mV of it on the series
capacitor far ends, which outweighed a 5 mV input (6 mV at the far ends). The
overdrive bench passed only because the nominal latch leaned the right way.
The latch equalizer went from 1 to 3 um.

The first whole sign-off run then found 109 code errors and one missing code
in the convert bench at ss_cold, with every threshold moved about 90 mV towards the last decision.
With VB at two thirds of 1.08 V the reset switches pass 0.72 V, where a cold
PMOS has about 0.2 V of overdrive, and the nodes still differed by 20 to 30 mV
when LC closed. The VB divider now sets 0.78 of the supply, which leaves about
1 mV at both slow corners in the same overdrive runs, and the sign-off run
converts with no error at every corner.

Latch offset with regenerative latch nodes
------------------------------------------

Latch pair devices of 3/0.3 um (NMOS) and 1.5/0.3 um (PMOS), with 3 um ZRX
switches, were tried to lower the offset. The gain from the hold nodes to the
latch nodes (latch_gain, ``signoff sim``) fell from 1.52 to 1.41 at tt, and with the 1 um equalizer of the
time the reset residue grew until the overdrive bench decided wrongly at
ss_hot. The change was withdrawn. This is the first recorded attempt at the
offset row and at the latch_gain rows. The latch was then replaced by one whose input pair takes the
series capacitors at its gates (see below).

Bench traps
-----------

ngspice reads ``le`` as an operator, so a deck net of that name breaks the
expressions that use it. The benches call the latch enable ``latch_enable``.
In control blocks, ``>`` in an ``if`` is read as output redirection, so the
benches compare with ``gt`` and ``lt``. Every ``meas`` line that is not a
figure sends its output to ``/dev/null``, because the sign-off reads any
printed ``name = value`` line as a figure.

A print step of 10 ps in the ramp decks held the time step to 10 ps and made
the converter run take about 20 minutes. A copy of the convert deck cut to 12
conversions, run directly in ngspice at tt, gave the same codes with a 50 ps
print step, where the error control sets the step, in 0.7 times the time.

Set-reset capture loaded the latch unequally
--------------------------------------------

The first precharged latch decided wrongly on both 5 mV inputs of the
overdrive bench at tt (``signoff sim``, schematic): with 14 mV at its inputs it
repeated the previous decision. The NAND set-reset latch that captured the
decision loaded LP and LN by amounts that depend on its stored state, so the
node that had won last time was the lighter one. Two equal inverters now buffer
the latch nodes into a NOR set-reset latch, and the same bench resolves both
inputs in 0.52 ns.

Wider preamplifier pairs
------------------------

Pairs of 20/0.2 um (from 12/0.2 um) raised the DC gain of preamplifier 4 from
2.47 to 2.66 (preamp_dc, tt) but the gain to the latch inputs only from 2.05 to
2.07 (latch_gain, tt), because the larger drains slowed the outputs in the
0.85 ns between AMP closing and the latch edge. The hold-node kick grew with
the gates, and th_step read 9.1 mV at ss_cold against 2.7 mV before. The change
was withdrawn. This is the second recorded attempt at the latch_gain rows.

Loads of 22 um out of saturation at ss_hot
------------------------------------------

With 22 um loads the headroom bench (``signoff sim``, schematic) found the
upper pair of comparators 1 and 7, whose gates sit at 0.925 V, 20 mV below
VDSAT at code 0 and 62 mV below at code 7, at ss_hot. At 1.08 V the drains sit
0.12 V lower than at tt while the sources follow the gates. The loads are now
18 um, which leaves 54 mV at code 0 and 28 mV at code 7 there, and costs about
9 % of the preamplifier gain.

First offset run of the precharged latch
----------------------------------------

With 2/0.25 um NMOS and 1/0.25 um PMOS in the regenerative pair, the offset
bench at tt (30 samples, schematic, 22 um loads) read a sigma of 4.11 mV and
-15.06 mV at the mean less three sigma, just outside the limit. That run took
the offset against the ideal 150 mV, which includes 1.7 mV of ladder error
from the 10 ohm reference sources; the bench now takes it against the
comparator's own taps. Runs with the
mismatch of one group of devices at a time showed the latch at 3.7 mV of the
total. The regenerative devices went to 3/0.5 um and 1.5/0.5 um (sigma 3.68 mV
in the same bench), which made the latch too slow at ss_hot (1.90 ns against
2.0 ns in the overdrive bench on the extracted slice). They are now 4/0.25 um
and 2/0.25 um, with a 2/1 um tail that limits the latch current (sigma 3.71 mV
on the extracted slice in the sign-off run, 1.49 ns at ss_hot).

Gain to the latch inputs
------------------------

The precharged latch takes the series capacitors at its gates, so the divider
at the latch inputs improved from about 0.68 to 0.87. With 22 um loads the gain
from the hold nodes to the latch inputs read 2.05 and 2.01 at tt (latch_gain,
``signoff sim``, schematic), still short of 2.3. The loads then went to 18 um
for headroom, and the extracted slice adds about 6.5 fF to each latch input,
so the sign-off run reads 1.68 and 1.62 at tt and 1.58 and 1.34 at ss_hot. This
is the third recorded attempt at the latch_gain rows. With the drop held near
0.4 V by the headroom of the upper pair, the preamplifier gain is about
(gm/ID) x drop / 2, or 2.25 at tt, before the divider and the settling in the
0.85 ns before the latch edge, so 2.3 at the latch inputs is out of reach for
this preamplifier.

VB dip at ss_cold
-----------------

With the precharged latch the convert bench at ss_cold (``signoff sim``,
extracted slices) found VB dipping to 0.725 V, under the 0.75 V of row vb_min,
around a mean of 0.830 V. The fourteen latch inputs return to VB each time
ZRX closes, and the 2 pF capacitor gave up about 0.1 V to them. The capacitor
is now 4 pF, and the sign-off run reads 0.756 V there.

Slice layout
------------

The first extraction of the drawn slice decided the -5 mV step of its own
resolve bench wrongly, because XP coupled 0.73 fF to LE against 0.12 fF for
XN, and LP more than LN. Grounded tracks now lie between the lines, the second
latch row is mirrored and LE runs up both sides, so the latch node pairs match
within 0.05 fF. When the latch tail later grew to 2/1 um, the substrate tie
columns, placed from the first row's dummies only, landed on the second row's
dummies and the kit's deck reported contact and extension errors there. Each
tie column is now placed beyond the outer dummy of its side.

Converter command in a fresh clone
----------------------------------

Once the comparator was simulated from its layout, ``make convert-tt`` in a
fresh clone stopped at once, because nothing had built the slice's GDS. The
targets that simulate the converter now depend on build/gds/comparator.gds.

Bench traps of this revision
----------------------------

In a control block, ``@n.$slice.xpre...`` does not expand the variable inside
a device parameter, so the headroom deck writes out one line per device. A
command bench of kind analog must read the extracted netlist, so the layout
rule measurement, which reads only the GDS, is a bench of the models
configuration with no corners.

Model thresholds inside the converter's
---------------------------------------

The first block deck of the model drove each of the seven slices straight onto
its own hold capacitors and measured the track-and-hold on a fixed capacitive
load. Its outer thresholds came out about 4 mV inside those of the transistor
ramp at tt (146.1 against 151.9 mV for comparator 7, convert in a
``signoff sim`` at tt, extracted slices). A run of the whole converter at a
fixed input of 150 mV showed the hold nodes losing 4.2 mV, about 3 % of the
signal, as the switches open with seven clocked comparators on them, while the
fixed load lost only 0.1 %. The track-and-hold step now runs on the whole
converter (benches/model_hold.inc), and the model applies the hold gain error
that it measures there (-3.1 % at tt). The model then agreed within 2.2 mV at
tt.

Threshold search read too early
-------------------------------

The search first read each trial's decision 0.3 ns after CLK rose. A trial a
fraction of a millivolt from its threshold was still resolving then, because
LE stays high until about 1.4 ns after CLK rises at tt, and the record showed
the output at 0.94 V (the slice deck at tt, extracted slices, run by hand
through scripts/spice_run.py). The decision is now read from the capture stage 0.3 ns
after CLK falls in the next conversion, after LE has fallen and before the
next decision, so the search reads what the encoder would register.

Encoder setup at the slow corner
--------------------------------

With one register stage the encoder missed setup by 0.287 ns at the slow
corner in the stock flow (``bash flow/run.sh``, routed encoder). The capture stages can change t[7:1] until LE
falls, just before CKO rises, and a 5 mV decision settles about 3.9 ns after
the CKO edge before, which left 1.1 ns for the bubble correction and the ones
count. The encoder now registers the thermometer on CKO and encodes the
registered word into D on the next edge. The setup slack is then 1.02 ns, and
D follows the sample one period later than before.

First circuit fault of the model
--------------------------------

The first fault planted for the model narrowed the track-and-hold switches.
Besides slowing the tracking it raised the hold error to -11 % (ff_cold), so at
some samples the staircase itself lost code 0 and the trim procedure went on
to further codes, each with new block simulations. Its ENOB at ff_cold was
only 2.63 to 2.70 (``signoff sim`` of enob at ff_cold on a patched copy, the
model with block decks on extracted slices). The fault now widens the hold capacitors instead, which
slows the tracking without moving the thresholds at DC.

Icarus traps of the model
-------------------------

Icarus 13 stopped with a segmentation fault on an automatic function that
returns a real and declares an initialised variable, and on a queue of reals
in the bench. The model and its bench use static functions and fixed arrays.
A ``wait`` on an expression of ``$realtime`` never wakes, because no event
changes it, so the bench waits by a computed delay.

Flow traps
----------

The stock IHP power grid stopped with PDN-0185 (no room for the TopMetal1
straps) at 30 % and 45 % core utilization for this small block and passes at
25 %. OpenROAD 26Q2's ``report_worst_slack`` takes no corner, so the script
times each corner in its own session. The clock tree's dummy load has no net
and is left out of the parasitics check. When routing is clean the route
report is empty, and the violation count is read from the route step's
metrics.

Model memory on a slow ramp
---------------------------

The model first moved each threshold by the shift searched after a full-scale
level whenever the last decision was a 1 or a 0. On a slow ramp the modelled
comparator then toggled near its threshold (15 crossings at ss_hot and 21 at
ss_cold against the transistors' 7, the model against extracted slices in a
sign-off run of commit 636cfe8),
because the transistors show no shift after a nearby sample. The shift now
grows with the distance of the last sample from the threshold, and the
model's ramps cross each threshold once at every corner (clean-clone run of
commit c881fe3).

Hold error fitted with the settling
-----------------------------------

The hold deck's levels last two conversions, and the first fit of its gain
error allowed for one period of settling only. With a slow track-and-hold the
step from two periods back was read as gain error, -7.75 % on a synthetic
record of a clean exponential of 1.56 ns, and with the planted hold capacitor fault the
staircase lost codes at ss_cold, so the trim procedure ran block decks at
every code. The record is now tracked as the model tracks it, each period from
the last, and only the gain error and pedestal are fitted on top.

Sign-off time
-------------

The first sign-off run with the model took 26.8 minutes for the flash
configuration's rows alone. The rows run in the order of the locked limits,
so convert_300 starts only after the offset and enob runs have been handed
out, and it ended last. The offset deck now takes 48 conversions after 30 ns,
the threshold search six trials a pass after 15 ns, the step deck starts its
steps at 30 ns, and the planted fault of the model is aimed at a row with one
nominal enob run at tt instead of the twelve of the locked row. Sign-off
runs a fault on two workers, so twelve enob runs of about 3 minutes would
have taken about 18 minutes (an estimate from the run times, because that
fault run was stopped). The clean-clone run then took 27.0 minutes in all.

Bench traps of the model's revision
-----------------------------------

After the thermometer register was added, encoder_cosim still read D one
edge after the load and found 12 of 13 codes wrong, which no row read then.
It now reads D two edges after the load, and row encoder_bridges holds it to
0. The ramp decks stopped two periods after the ramp, so with the second
register stage convert judged 135 samples instead of 136; they now stop three
periods after it. The first slice deck was failed by its own log check,
because ngspice prints "doAnalyses: pause requested" at every stop, and that
pattern is no longer searched. The unit tests of the model found three
parameter-reading faults, each mended: a plane fit that solved a singular set
within rounding, a parameter name with any suffix after its numbers read as
millivolts, and text after a value ignored.

Capture of an undecided latch
-----------------------------

With a latch input of 1 nV to 10 uV at ss_hot, both latch nodes dip to about
0.47 V for 1 to 1.5 ns before they part, below the 0.54 V trip point of the
two capture inverters. Both inverter outputs rose, the NOR pair went to
T = TN = 0, and T dropped for about 0.8 ns before the decision landed
(reproduced at ss_cold in a schematic deck of the latch alone, with T of the
old capture dipping to 0.7 V). Inverters skewed six to one still trip at 0.47
V at ss_cold, where the dip sits at 0.45 V, so no single-node threshold
separates a dipping latch from a decided one at every corner. Each side now
sets T only while its own node is low and the other node is back above an
inverter's trip point, which only a decided latch gives.

Capture later than CKO
----------------------

The new capture stage reaches T through two gates, and the first capture
bench at ss_hot (schematic) showed a T change 212 ps after CKO for a latch
that decided as LE fell. CKO is now LE delayed by a dlygate4sd3_1 and
inverted. A dlygate4sd1_1 first left the last change only 12 ps ahead of CKO
at ss_hot, so the longer gate was kept (342 ps ahead at ss_hot, schematic).

Capture bench search
--------------------

The first version of the capture bench steered its threshold search by T.
An undecided latch leaves T alone, so near the threshold the search read the
decision before last. It now reads the sign of the latch nodes 20 ps before
LE falls.

Mirror ratio in the bias benches
--------------------------------

After the tails went to 0.5 um with the bias's diode, bias_trim still loaded
VBN with thirteen 1 um tails of its own and read 57.4 uA at tt. The copies of
the tail in bias_trim, bias_loop and startup were made to follow the cell
(79.5 uA at tt). slice_resolve kept its own 1 um diode, so its tails ran at
about 1.5 times their current until the review of these changes found it; it
now has the cell's 0.5 um diode.

Runts on T
----------

A latch that decides in the last 200 ps or so before LE falls starts a set
or reset that the precharge cuts short. With the set-reset pair driving T's
wire, such a pulse left a runt of up to 0.47 V on T that fell back (capture
deck with 150 to 700 nV inputs at ss_hot, schematic). The pair now carries
only its own inputs and an inverter drives T, so a cut-short pulse settles
inside the pair, and the capture bench takes 0.3 uV cases too, which put the
decision near LE's fall at ss_hot.

Nanovolt levels
---------------

ngspice substitutes a control variable into alter with six significant
digits, so a level near the 0.42 mV threshold of the capture bench moved in
1 nV steps and the last halvings of the search changed nothing. The level is
now split into whole microvolts on one source and the rest on another.


Overlapping vias after the tail change
--------------------------------------

With 0.5 um tails, a tail's source strip and a pair's source strip fell 20 nm
apart on the same Metal2 track, and their two Via1 cuts merged into one
0.21 um shape (the kit's V1.a, two places). A drop now joins a cut already
within 0.45 um on its track instead of placing its own.

Rate sweep settings
-------------------

signoff refuses a run whose deck does not use a parameter given with --at,
so the clock-phase deck, which has no trim code, runs apart from the ramp and
step decks at each rate. The first verdict judged only the ramp and the step,
and called 300 MS/s at ss_hot clean while the clock phases there were out of
order (EQN fell while CLK was low); a rate is now clean only with every phase
in order. The headroom bench reads device operating points,
which the extracted slice renumbers, so it stays a schematic run outside CI
(make headroom, make crossings).

Register edge after the clock falls
-----------------------------------

With CKO one delay gate behind LE's fall, CKO rises 2.45 ns after CLK at
ss_cold and more than 2.5 ns after it at ss_hot, where CLK has already fallen
again. The model's block parameters sought that edge within half a period of
CLK's rise, so in the clean-clone run of commit 6cef27b the convert run and
the three enob runs at ss_hot stopped with "no rising cko edge". The edge is
now sought over a whole period, and a test draws it 0.2 ns past CLK's fall.
In the model CKO then still rises before the next decision reaches T, which
changes only a latch delay after CLK falls, as in the circuit. The hold
deck reads the hold nodes as CKO falls, one delay gate after LE rises, and at
ss_hot that too lies past the end of the sample's period: the three enob
runs at ss_hot of the next clean-clone run (commit eee67bb) stopped with "no
falling cko edge". That edge is now sought within half a period after the
sample edge, and a test draws it 0.3 ns into the next period.

Hold gain error and the memory row
----------------------------------

In the same run memory_errors read 1 at ff_cold: comparator 1 called
-155 mV high after a +200 mV sample. The model's slice deck showed no memory
there (after_high1 0 mV), but a slice threshold of -148.5 mV and a hold gain
error of -4.02 % put comparator 1's threshold at -155.1 mV at the input. Most
of the gain error comes from the comparator gates: when AMP closes they pull
the hold nodes 6 % of the way toward VCM, and the hold nodes recover for only
about 0.4 ns before TRK falls (the model's hold deck at tt in that run: for
-200 mV, -187.5 mV just after AMP closes, -195.0 mV as TRK falls and
-193.7 mV held). The half-size dummies also took back more channel charge
than reaches the hold node through a 50 ohm source. With dummies of 20, 15
and 10 um the gain error was -4.02, -3.76 and -3.48 % at ff_cold and -3.12,
-2.93 and -2.74 % at tt (the convert command's hold deck, extracted blocks,
one ``signoff sim`` each on the tree of commit 6cef27b with KLU). The dummies
are now 10 um, and the memory bench passes at every corner (clean-clone run of
commit 97b7e6d, extracted blocks). The rest of the gain error, about -3 %, still moves the outer
thresholds 4 to 5 mV outward at the input, which is most of the 5 mV that the
memory bench allows; a longer recovery before TRK falls or lower-resistance
gate switches on the hold side would remove it.

Sign-off time with the drawn blocks
-----------------------------------

The clean-clone run of commit 6cef27b took 30.4 minutes although the convert
run and three enob runs at ss_hot had stopped early; with them the rows
would have ended about three minutes later. The extraction gives every finger
a device of its own (48 transistors for the track-and-hold's 12), and with the
three drawn blocks a whole-converter deck ran 54 % longer than on schematics
(the memory bench at tt on the tree of commit 6cef27b, four ``signoff sim``
runs side by side: 113 s with every block a schematic, 158 s with the slices
extracted, 174 s with all three blocks extracted). The rows run in the
locked order, so convert_300, behind the twelve enob runs, started at 13.5
minutes and ran for 14.1. The 300 MS/s ramp now runs as four overlapping
segments side by side, each on one thread (4.6 minutes at tt in a
``signoff sim`` of the tree of commit eee67bb, extracted blocks), and every
deck is solved with KLU (the memory bench at ff_cold on the tree of commit
6cef27b, extracted blocks, two runs side by side: 142 s against 158 s with the
default solver, the same figure). In the clean-clone run of commit e209efc the whole of CI
then took 28.8 minutes, but the four capture runs, whose row stood last but
one, were handed out at 20 to 22 minutes and ended the rows at 26.0 minutes,
before the faults' 2.8 minutes. The project's rows with the longest runs
(capture, memory and the nominal enob run) now come first among its rows.

Crossings after the bias change
-------------------------------

The crossings table of doc/characterization.rst came from a run of commit
083eb29, before the bias's core resistor was shortened to bring the tail
current at code 0 back to 80 uA at tt. Run again on the final tree, the
crossings show that the shorter resistor also raised the current at ss_bcs
(slow transistors, 85 C, 1.08 V, bcs passives) to 100.7 uA per tail. There
the bias loop gain falls below unity at every frequency (0.995 at 10 Hz), so
bias_loop finds no phase margin, as at ff_hot_low, and the start-up bench,
which accepts a reference run only between 60 and 100 uA, prints no ratio,
although its ramp run ends at the same current as the reference. Every other
bench works at ss_bcs, and no locked corner is affected. A bias whose current
spreads less with the passives, which would bring ss_bcs back inside the
window, is not made yet; both crossings stand in signoff/pending. A change to
a shared block now gets its crossing runs again before its figures are
quoted.

Zeroing squeezed by the high half
---------------------------------

The first clock generator with phases from both CLK edges ended the zeroing
two delay gates after CLK rose, so that AMP closed early in the high half and
the hold nodes had time to recover. Zeroing then left only 0.13 ns between
EQN releasing the preamplifier outputs and ZRX opening at tt, and the offset
of comparator 7 spread from -9.8..+0.6 mV to -18.5..+0.7 mV over eight
mismatch samples (sigma 3.36 against 6.28 mV, ``signoff sim`` of the offset
bench at tt, extracted blocks, clock generator as schematic): most of each
preamplifier's offset was still on its way to the outputs when the series
capacitors stored them. A longer delay chain restores the offset at tt but,
because kit-cell delays grow by about 1.55 times at ss_hot, it pushes AMP
past the CLK fall there. Two changes resolved it. The preamplifier's input
and zeroing switches went from 1/0.5 um to 2/1 um, which resets the gates to
VCM and lets them follow the hold nodes in half the time (eight samples then
read -6.9..+0.1 mV, sigma 2.72). The sample moved one delay gate after the
CLK fall, which gives the hold nodes 1.13 ns to recover at ss_hot, and LE
became half a period wide from just after the sample, so that a small input
still had the full half period to regenerate (later cut back, see "Latch
enabled after its input" below). Switches of 4/2 um settled no
faster in the converter (4.40 against 4.31 mV of hold error at ss_hot) and
spread the offset to sigma 4.99 mV over the same eight samples.

Hold nodes floating at the operating point
------------------------------------------

With the sample taken as CLK falls, the hold nodes float at time zero, where
every bench starts with CLK low. The converter's operating point at ss_cold
then failed in gmin and source stepping, with the latch nodes of comparator 1
singular, and the transient operating point failed too (th_step at ss_cold).
A run of the same deck without KLU, or with ``rshunt=1e12``, converged. The
converter's sign-off options now add 1 Tohm from every node to ground, which
gives the hold capacitors a time constant of a second.

Step during the sample
----------------------

The first th_step and th_track of the new timing changed their input 0.8 ns
after CLK fell, which was during the hold at tt but before TRK fell at
ss_hot, once the sample had moved one delay gate later. th_track then read
7.1 mV at ss_hot from the step itself. Both benches now change the input
0.25 ns after CLK rises, before TRK rises at every corner, so the
track-and-hold sees every step from the start of its tracking time.

Equalizer gate too weak
-----------------------

Driving EQN straight from a nand2_2, to release the outputs sooner after the
gates are reset, made EQN rise 0.32 ns after ZRON fell at tt instead of
0.2 ns with the and2 and inv_8 it had, because a nand2_2 pulls 100 fF of
equalizer gates up slowly (clockgen_phases, schematic). A nor2_1 from ZRON's
pre-driver into the inv_8 releases EQN 0.08 ns after ZRON falls and 0.18 ns
after ZRO closes.

Latch enabled after its input
-----------------------------

With LE half a period wide, it stayed high 0.5 ns (tt) to 0.8 ns (ss_hot)
after AMP had opened. In the clean-clone run of commit b3b5263 the capture
bench stopped at every corner because a trial of +1 mV above the searched
threshold was decided against its sign: the equalizer and ZRX moved the
inputs of a latch still deciding a small input. In the same run vb_min read
0.722 V at ss_cold. Every latch input stood about 0.1 V below VB when ZRX
closed, pulled down through the latch input pair as LE rose, and the
101 kohm divider could not replace fourteen such charges each period. LE is
now gated by the zeroing phase and falls with AMP, before EQN and ZRX move
the latch inputs, and the VB divider has a quarter of its impedance
(48 uA). A copy of th_step at ss_cold with VB saved read 0.764 V at its
lowest after the change.

Sign-off time with the drawn clock generator
--------------------------------------------

The extraction gives every finger of the clock generator's kit cells a
device of its own, 348 against about 100 in the schematic, and every deck
carries the clock generator. The one-slice offset deck ran 179 s against
100 s for the previous design, side by side on the same machine. Smaller
cells on the light phases and 20 um fingers in the track-and-hold brought
the clock generator to 292 devices and that deck to 151 s, but the
clean-clone run of commit b3b5263 took 64.8 minutes, the convert runs
about 30 minutes each, against the 30 minutes that CI aims at. The convert
bench's time-out is now 45 minutes so that its runs finish. The run time was
later cut by merging the extracted fingers and by keeping event-driven
instances out of the converter decks (below).

Memory beyond the capture search
--------------------------------

In the clean-clone runs of commits b3b5263 and 4faba15 the capture bench
stopped at every corner with "+1 mV decided against its sign". Its searches
of threshold 4 after +200 mV and after -200 mV ended at +4.0 and -4.0 mV,
the most that 24 halvings from a 2 mV step can reach: with the shorter
zeroing of the two-edge clock, a full-scale decision moves the next
threshold by more than 4 mV, so the searched thresholds were wrong and the
1 mV cases about them fell on the wrong side. The memory row, 5 mV after a
full-scale opposite decision, still reads 0 errors at every corner. The
search now starts from an 8 mV step and halves 26 times, which reaches
16 mV and ends at the same 0.24 nV step as before.

In a ``signoff sim`` of the mended bench at the four corners (working tree
of commit 83660cc) capture_glitches reads 0 at tt, ss_cold and ff_cold, with
thresholds after +200 and -200 mV of +6.0 and -9.0 mV at tt and +9.9 and
-12.0 mV at ss_cold. At ss_hot the bench prints nothing: no 10 uV or 1 mV
case changed T twice, because a 10 uV decision does not finish within the
1.67 ns latch window there, so the regeneration fit has no points. The
shorter latch window and the larger memory both come from fitting zeroing
and recovery into CLK's high half. The window was then lengthened by a
shorter sample delay (below).

Latch window against hold recovery
----------------------------------

The latch window ends a few gates after CLK rises and starts one delay gate
after CLK falls, so every picosecond of the sample delay is taken from the
window and given to the hold nodes' recovery. With dlygate4sd3_1 the window
was 1.67 ns at ss_hot. Replacing it with dlygate4sd1_1 gave 2.05 ns, but the
recovery from AMP closing to the sample fell from 1.20 to 0.81 ns and the hold
error at LE's rise rose to 3.73 mV at ss_hot and 2.56 mV at ss_cold
(``signoff sim`` of th_step, clock generator extracted per finger), above the
2.5 mV that the hold repair set. dlygate4sd2_1 leaves a window of 1.98 ns and
0.94 ns of recovery at ss_hot, and 2.30 mV of hold error there with the clock
generator merged and the slice and track-and-hold extracted per finger
(clockgen_phases and th_step in one ``signoff sim``).

Even the 2.05 ns window did not give the capture bench its regeneration fit
at ss_hot. A 10 uV input is decided as LE falls there, too late for the
capture stage, which keeps T as it was, so only the 1 mV case of each sign
changed T. The bench now also runs 100 uV cases. At ss_hot the 100 uV and
1 mV decisions then change T 0.62 to 0.76 ns and 1.15 to 1.28 ns before CKO,
and the 10 uV ones stay out of T, with no glitch in any case (``signoff sim``
of the tree of commit f9c5223). A copy of the bench with a 50 ps time step in
place of 10 ps ran 2.3 times as fast, but it decided 1 nV and 0.3 uV inputs,
which the 10 ps run leaves undecided, and its searched thresholds moved by
0.7 mV, so the decisions below 10 uV came from the simulator's own error. The
bench keeps its 10 ps step.

Extracted fingers and run time
------------------------------

With the drawn clock generator the converter's decks held 889 transistors in
the slices, the track-and-hold and the clock generator, because Magic gives
each finger of a kit transistor a device of its own. A four-conversion copy
of the convert deck at tt spent 91 % of its time evaluating devices. The decks now take Magic's netlists
with the fingers of each transistor merged into one device (578 transistors),
with the same gate area and all of the extracted wiring. With the clock
generator merged alone, the one-slice offset deck ran in 120 s against 165 s
side by side. With all three merged, the convert run at
ff_cold in about 21 minutes against 37 (``signoff sim`` of the tree of
commit f9c5223 with seven other runs beside it). The merged netlists also
read less hold error than the per-finger ones (1.37 against 2.30 mV at
ss_hot), because the kit's model wrapper recomputes both junction areas of any
finger that Magic gives as=0, which adds junction capacitance that the layout
does not have. The blocks' own configurations still simulate Magic's
netlists as they come, and both forms keep the hold error within 2.5 mV.

An event-driven instance doubles the time points
------------------------------------------------

Even with merged fingers a whole-converter deck took about 1.8 times as long
as one of seven slices for the same simulated time. An eight-conversion copy
of the convert deck at tt took 7,319 time points and 117 s with the encoder
co-simulated and 3,149 time points and 65 s without it. The bridges' delays,
the outputs' edges and which pins were sensed made no difference: a single
adc_bridge on a constant source, with no Icarus at all, gave the same
7,170 points, so any event-driven instance changes ngspice's step control for
the whole circuit. The decks that read no code (th_step, memory, model_hold,
latch_gain and the rate benches' steps) now keep only the encoder's pin
loads, and the ramp decks record T1 to T7 and CKO, whose thermometer
scripts/ramp_codes.py reads at each CKO rise and clocks through
rtl/encoder.sv in Icarus (benches/encoder_replay.sv). The encoder has no
path back into the analog blocks, so the codes are the same, and the
encoder_cosim bench still checks the bridges themselves. The convert run at
tt then gave the same seven transitions to within 0.01 mV and no code error
in 9.8 minutes beside two other runs, and th_step at tt read 0.280 against
0.281 mV in 2.4 minutes (``signoff sim`` of the working tree after commit
905a01e).

Capture bench at the end of the run
-----------------------------------

With the decks faster, the clean-clone run of commit 9d75e18 took 31.1
minutes, of which 27.7 minutes of sign-off benches used 206.7 core-minutes.
The sign-off hands its benches out in the order of the rows, the locked
ones first, so the capture bench, the first of the project's rows, started
16.5 minutes into the benches and its four runs of 8 to 11 minutes ended the
run with half of the cores idle. Its two passes, after +200 mV and after
-200 mV, now run side by side in one bench (scripts/capture_run.py), each
searching its own threshold, and .ci/run runs the unit tests beside the
sign-off. A ``signoff sim`` of the bench at ss_hot gave the same cases and
fit as the single deck (regeneration time constant 230.3 ps) in 5.6 minutes.

Extraction for the merged netlists
----------------------------------

The first Makefile rule extracted each block with ``signoff extract`` on the
block's own configuration. Once that configuration named the merged netlist
as its ``extracted`` file, the extraction refused to run, because that file
did not exist yet. make now extracts from layout/extraction.toml, which lists
the drawn blocks with their schematics and layouts only. ``signoff sim`` of
th_step at tt alone then printed no row figure: 0.28 mV is so far below the
12 mV limit that the sign-off took it for a missing unit prefix. The bench
now lists settle_error_mv in as_printed, since it is printed in mV.
