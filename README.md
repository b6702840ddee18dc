# gwalia-flash

gwalia-flash is a 3-bit, 200 MS/s differential flash ADC hard macro for IHP SG13G2 at 1.2 V, made as the IF digitizer of a low-IF receiver. Full scale is 0.4 V peak-to-peak differential at 0.85 V common mode, so one LSB is 50 mV. The seven comparators are differential-difference preamplifiers with output offset storage on series capacitors, each followed by a precharged track-and-latch whose input pair takes the series capacitors at its gates. A 3-bit trim on pins sets the preamplifier current.

```
            TRK/TRKN                        AMP ZRO ZRX EQN        LE
               |                                  |                 |
 VINP ---+-[T/H, 1 pF]--HP--+--------> preamp 1 --C_S--> latch 1 -- T1 --+
 VINN ---+-[T/H, 1 pF]--HN--+--------> ...                 ...          +--> encoder --> D[2:0]
                            +--------> preamp 7 --C_S--> latch 7 -- T7 --+    (thermometer
 REFP --[8 x rppd ladder]-- R1..R7, VCM = R4                                  register, bubble
 REFN --'                                                                     correction, code
                                                                              register, on CKO)
 TRIM[2:0] --> bias --> VBN (tails), VB (latch input common mode)
 CLK --> clockgen --> TRK TRKN ZRXN ZRO ZRON AMP AMPN EQN LE CKO
```

Comparator k compares HP - HN with Rk - R(8-k). Its two input pairs are crossed (pair A takes HP and Rk, pair B takes R(8-k) and HN), so each pair is balanced at the comparator's own threshold, as it was while zeroing. While the preamplifiers zero, the far ends of the series capacitors are held at VB, and the latch input pair sees the amplified difference from there. The latch precharges every inner node to VDDD while LE is low, so it keeps no trace of its last decision.

## Results

All figures in this table come from one run of `.ci/run` on a clean clone of commit 6ebce86 with an empty HOME (signoff 1.6c, 2026-12-26), at the corners of the locked limits: tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -40 C) and ff_cold (1.32 V, -40 C). In that run every transistor bench simulates the seven comparator slices, the track-and-hold, the ladder and the clock generator as extracted from their layouts (capacitance only, fingers merged as in the Layout section below), and the bias as a schematic; the sign-off report labels a row "on the schematic" whenever any block of its bench is a schematic. Where a row reads only blocks that stay schematic, or the model, the RTL or the routed encoder, the Netlist column says so. The model takes its parameters from block decks with the same extracted blocks at the same corner and mismatch sample. The figure is the worst over the corners the row names. doc/datasheet.rst holds the same run's full table, written from its report by doc/results.py.

| Row | Limit | Figure | Where | Netlist | Status |
|---|---|---|---|---|---|
| function_tt: code errors on a 136-sample ramp, 200 MS/s | 0 | 0 | tt | extracted blocks | met |
| function: the same at every corner | 0 | 0 | all four | extracted blocks | met |
| missing_codes | 0 | 0 | all four | extracted blocks | met |
| th_settle: hold error at LE's rise after a full-scale step (mV) | 12 | 1.37 | ss_hot | extracted blocks | met |
| offset: comparator 7, mean and 3 sigma of 30 samples (mV) | +-15 | -10.90 to +8.16 | tt | extracted slice, track-and-hold, ladder and clock generator | met |
| overdrive: 5 mV resolved to full level (ns) | 2.0 | 1.50 | ss_hot | extracted slice, track-and-hold, ladder and clock generator | met |
| power at 200 MS/s (mW) | 4.0 | 2.37 | tt | extracted blocks | met |
| startup: current after a slow ramp over the reference | 0.95 to 1.05 | 1.00 | all four | schematic | met |
| enob: -0.5 dBFS near Nyquist, 3 samples a corner (bit) | at least 2.7 | 2.867 (up to 3.012) | ff_cold | model | met |
| model_agreement: model against transistor thresholds (mV) | 10 | 4.88 (1.91 at best) | ff_cold | model and extracted blocks | met |
| rate_300: code errors at 300 MS/s (stretch) | 0 | 0 | tt | extracted blocks, ramp in four segments | met |
| logic_bench, logic_reset: failed checks, unknown bits | 0 | 0, 0 | | RTL and model in Icarus | met |
| flow_routing, flow_setup, flow_hold: violations, slack (ns) | 0, at least 0 | 0, 0.313, 0.253 | slow and fast | routed encoder | met |
| capture_glitches: changes of T other than to the final decision, 1 nV to 1 mV about threshold 4 | 0 | 0 | all four | extracted slice, track-and-hold, ladder and clock generator | met |
| memory_errors: 5 mV after a full-scale opposite decision | 0 | 0 | all four | extracted blocks | met |
| enob_tt: ENOB with nominal devices (bit) | at least 2.7 | 2.938 | tt | model | met |
| preamp_gain_match: gain of preamplifier 7 over 4 | 0.9 to 1.1 | 0.999 | ss_hot | extracted slices and ladder, DC | met |
| trim_gain: gain at code 7 over code 0 | at least 1 | 1.040 | ss_hot | extracted slices and ladder, DC | met |
| load_drop at code 7 (V) | 0.6 | 0.361 | ss_hot | extracted slices and ladder, DC | met |
| latch_gain_4, latch_gain_7: hold nodes to latch inputs | at least 2.3 | 1.47, 0.61 | ss_hot, tt | extracted blocks | unmet, pending |
| clock_order, clock_order_duty45, clock_order_duty55 (ns) | at least 0 | 0.028 | ff_cold | extracted clock generator | met |
| clock_order_300 (ns, stretch) | at least 0 | 0.042 | tt | extracted clock generator | met |
| encoder_bridges: codes read wrong through the co-simulation bridges | 0 | 0 | all four | bridges and RTL | met |
| trim_code_tt: the procedure's code at tt | at most 0 | 0 | tt | model | met |
| vb_min: lowest VB over the ramp (V) | at least 0.75 | 0.802 | ss_cold | extracted blocks | met |
| bias_phase_margin (degrees) | at least 45 | 61.8 | ss_cold | schematic | met |
| tie_distance, wide_space: violations on the GDS of the slice, track-and-hold, ladder and clock generator | 0 | 0 each | | layout | met |
| slice_resolve: the slice alone, 5 mV to full level (ns) | 2.0 | 1.38 | ss_hot | extracted slice alone | met |
| th_track: hold error at LE's rise, seven comparator input networks (mV) | 12 | 1.23 | ss_hot | extracted track-and-hold alone | met |
| ladder_taps: largest tap error (mV) | 2.5 | 0.93 | ff_cold | extracted ladder alone | met |
| clockgen_order: phase order margin, the clock generator alone (ns) | at least 0 | 0.028 | ff_cold | extracted clock generator alone | met |

The first eleven rows and the logic and flow rows are the specification's; the others are the project's own, from its design reviews (doc/design_review.rst); the last four are the rows of the comparator's, track-and-hold's, ladder's and clock generator's own configurations, each of which ends SIGNOFF PASS in the same run (DRC clean in the kit's deck, LVS matched). "Extracted blocks" means the seven slices, the track-and-hold, the ladder and the clock generator. The trim procedure picked code 0 at every corner in convert and at every corner and sample in enob. The planted faults are caught: the start-up fault (startup row, at ss_cold only, a listed miss), the hold capacitor fault (enob_tt), the logic fault (logic_bench) and the layout fault in the comparator's configuration. The flash configuration ends SIGNOFF OPEN, with latch_gain_4 and latch_gain_7 as its only failing rows, both in signoff/pending, which CI prints with its other open items.

Runs made outside CI, with their make targets, are recorded in doc/characterization.rst: the offset budget by device group, one-off offset runs at comparators 1 and 4, the headroom of every preamplifier device, a falling against a rising ramp, the block benches at the crossings of the ranges, the clock duty cycle, and the highest clean conversion rate at every locked corner.

## Layout

Four blocks are drawn with the kit's cells, each by a short KLayout script in layout/, and each has its own sign-off configuration of kind analog with one row on the block alone (DRC clean in the kit's deck, LVS matched, extracted with capacitance only). The comparator slice, track-and-hold and ladder use the kit's device cells. The clock generator places the kit's standard cells in abutted rows by coordinates, read from cells/clockgen.spice, and joins them with one Metal3 track per net, with the TRK and TRKN drivers and their pre-drivers mirrored side by side and the phase outputs leaving on the edge that faces the slices. The bias stays a schematic, and the routes between the blocks (the hold nodes past seven slices, the ladder taps, VB and VBN) are estimated wire loads in cells/flash.spice, because no top-level layout exists yet. Magic gives every finger of a kit transistor a device of its own, so `make layout` also writes each drawn block's netlist with the fingers of each transistor merged into one device with the summed width and areas (scripts/merge_fingers.py), as the kit's own cell netlists give them. The converter's decks and the track-and-hold's and clock generator's own configurations simulate these, with all of Magic's wiring capacitance; the slice's own configuration simulates Magic's netlist as it comes. The two forms differ in the kit model's gate fringe, which it divides by the finger count (doc/design_review.rst, DR48).

| Block | Drawn by | Area (um2) | Extracted wiring (fF) | Own row |
|---|---|---|---|---|
| comparator slice (preamplifier, series capacitors, switches, latch, capture) | layout/comparator.py | 1650.9 | 146.4 | slice_resolve |
| track-and-hold | layout/th.py | 3246.8 | 92.5 | th_track |
| ladder | layout/ladder.py | 297.2 | 15.7 | ladder_taps |
| clock generator | layout/clockgen.py | 1155.9 | 194.6 | clockgen_order |
| bias | schematic | | | |

## Pins

| Pin | Direction | Function |
|---|---|---|
| VINP, VINN | analog in | differential input, 0.85 V common mode |
| REFP, REFN | analog in | ladder references, 0.95 V and 0.75 V |
| CLK | in | sampling clock, 50 % duty; the input is sampled after CLK falls |
| TRIM2..TRIM0 | in | preamplifier current trim, (64 + code)/64 |
| RST_N | in | asynchronous reset of both encoder registers, active low |
| D2..D0 | out | binary code of each sample, registered at the second CKO rise after the CLK fall that took it; CKO rises 0.84 ns after CLK rises at tt and 1.33 ns at ss_hot (clockgen_phases, extracted clock generator, in the run of the results table), and D follows it by the register's delay |
| VDDA, VDDD, VSS | supply | analog and digital 1.2 V, ground |

## Timing

Every phase is made by kit-cell delays from an edge of CLK. CLK's rising edge ends the latch window and starts the preamplifiers' zeroing, which ends a fixed delay later inside the high half, and its falling edge starts the sample and, one short delay later, the latch. Times are from the falling edge of CLK that takes sample n, as printed by the clockgen_phases bench (extracted clock generator, the slices' and track-and-hold's gates as its load) in the sign-off run of the results table.

| Event | tt (ns) | ss_hot (ns) | What happens |
|---|---|---|---|
| TRK falls | 0.53 | 0.84 | the track-and-hold samples |
| LE rises | 0.65 | 1.05 | the latches decide and the capture stages take the decisions |
| CLK rises | 2.50 | 2.50 | |
| LE falls, AMP opens | 2.82, 2.83 | 3.02, 3.04 | the latches precharge and the capture stages hold, and the preamplifier inputs leave the hold nodes and taps |
| ZRX, ZRO close, EQN falls | 3.01, 3.03, 3.05 | 3.32, 3.35, 3.40 | the series capacitors' far ends go to VB, the gates to VCM, and EQN shorts the outputs: the preamplifiers zero |
| TRK rises | 3.01 | 3.29 | the track-and-hold tracks sample n + 1 |
| EQN rises | 3.20 | 3.62 | the outputs settle to the amplified offset |
| CKO rises | 3.34 | 3.83 | the encoder registers the thermometer of sample n |
| ZRX, ZRO open | 3.85, 3.89 | 4.60, 4.67 | the series capacitors store the offset |
| AMP closes | 4.04 | 4.90 | the gates follow the tracked input, and the hold nodes recover from their charge before the next sample |
| CKO rises again | 8.34 | 8.83 | the encoder registers the code of sample n on D |

The latch has its input from LE until AMP opens after CLK rises, 2.18 ns at tt and 1.99 ns at ss_hot, and LE falls with it, before ZRX returns the latch inputs to VB. The hold nodes have 1.49 ns at tt and 0.94 ns at ss_hot from AMP closing to the sample, and the outputs settle for 0.65 ns at tt and 0.98 ns at ss_hot between EQN rising and ZRX opening (same run). With a 50 % clock at 200 MS/s every phase order holds at every locked corner with at least 0.028 ns of margin (ZRX opening ahead of ZRO at ff_cold; row clock_order), and the order also holds with CLK high for 45 % and 55 % of the period and at 300 MS/s (rows clock_order_duty45, clock_order_duty55 and clock_order_300). The zeroing time is fixed, so a shorter high half leaves the hold nodes less time to recover: doc/characterization.rst gives the highest clean rate at each corner.

## Trim

The trim adds (64 + code)/64 of the base tail current, up to 11 % at code 7. The VGS-over-R bias already holds the tail current within 5 % over the locked corners (76.7 to 84.2 uA at code 0 against 80.6 uA at tt, bias_trim, schematic), because they pair slow transistors with wcs passives and fast ones with bcs. At the crossings of the specification's ranges the spread is -18.5 % (ff_wcs) to +24.9 % (ss_bcs), and the rppd loads follow it, so the load drop holds without any trim (doc/characterization.rst). What sets the highest conversion rate is the hold nodes' recovery after AMP closes, whose time the clock generator's fixed zeroing delay sets: codes 0 and 7 gave the same verdict at every rate that the rate sweep (scripts/rate_sweep.py on a clean clone of commit 9d75e18, extracted blocks) tried at the four locked corners, and the same step error within 0.2 mV where a rate failed (doc/characterization.rst). The trim is therefore a rescue for a die whose preamplifier gain comes out low. Every code raises the gain (trim_gain 1.03 to 1.04 at every locked corner and at the crossings of the specification's ranges), and the 14 um loads and 0.5 um tails keep every input pair and tail at least 52.7 mV above VDSAT at code 7 everywhere (`make headroom` and `make crossings`, schematic). The extra current does not move the thresholds, the zeroing time or the track-and-hold.

The tester sets the code by this procedure, which CI runs on the model at every corner and mismatch sample before it confirms the code on transistors:

1. Reset the encoder with RST_N, then apply the nominal supplies, references and a 200 MS/s clock.
2. Set the trim to code 0.
3. Apply a staircase of the eight code centres (-175 to +175 mV in steps of 50 mV), each for at least four conversions, and record the codes.
4. If every code from 0 to 7 appears, keep the trim code. Otherwise raise it by one and repeat from step 3.
5. If no code up to 7 shows every code, reject the die.

Because the trim moves no threshold, the procedure mostly screens for a latch too slow to resolve near a threshold. It picks code 0 for every die that meets the overdrive row, and at every corner and sample of the sign-off run below it picked code 0. Every transistor bench runs at code 0, and row trim_code_tt holds the procedure's code at tt to 0, so that the offset row is taken at the procedure's code.

## Model

model/flash_model.sv is a real-number SystemVerilog model of the macro, with the macro's pins and rtl/encoder.sv itself inside. It tracks the input with one time constant while CLK is high, applies the track-and-hold's gain error and pedestal as it samples, compares the sample with seven thresholds scaled from REFP - REFN, each with its own offset and a shift that follows the last sample, and loses a decision whose resolve time exceeds the CLK low time. Its parameters come only from two block decks that the convert and enob benches run through the sign-off header and netlist at the corner and mismatch sample of the run: benches/model_slices.inc searches each of seven slices' thresholds by halving, once after +200 mV and once after -200 mV, and benches/model_hold.inc steps the whole converter between full-scale levels. scripts/model_blocks.py turns their records into the parameter file, and doc/datasheet.rst gives the model's equations and how to run it.

## Running it

You need ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog 13, Python 3 with pytest, NumPy and the klayout module, OpenROAD with its flow scripts under `$FLOW_HOME`, Yosys and KLayout, GNU make, and `signoff`, the project's sign-off command. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

Run the block decks, the trim procedure on the model and the slow ramp at the chosen code at the typical corner, and print each sample's input, code and ideal code (the same run as the convert bench's at tt: 9.8 minutes beside two other runs, on the working tree after commit 905a01e, and 13.6 minutes beside seven other runs in the sign-off run of the results table):

    make convert-tt

The target reads the codes from the ramp record, which only a finished transistor run writes.

Run the unit tests of the measurement scripts, the model and the trim procedure, and the encoder testbench (CI runs this):

    make test

Run the encoder's self-checking bench around the model and its reset test, and take the encoder through the stock OpenROAD flow:

    make logic
    make flow

CI (`.ci/run`) builds the encoder's images, the GDS of the slice, the track-and-hold, the ladder and the clock generator, and their extracted netlists with merged fingers from source, runs `make test` on one core beside `make signoff` (`signoff run` on each configuration in signoff/), and prints the tests' output and signoff/pending. It fails on a failed test, SIGNOFF FAIL or ERROR. Other targets record design runs: `make preamp-dc`, `make latch-gain`, `make th-corners`, `make headroom`, `make offset-k1-k4`, `make offset-budget`, `make convert-falling`, `make crossings`, `make memory-duty`, `make capture-ss-hot` and `make rate-sweep` (signoff/studies/studies.toml holds their extra corners and benches). The datasheet's curves are drawn from a sign-off run by `python3 doc/plots.py build/signoff/flash/spec`, which needs matplotlib.

## Run time

The whole of `.ci/run` on a clean clone of commit 6ebce86 with an empty HOME took 29.2 minutes on 8 cores (2026-12-26, the run of the results table). The flash configuration's sign-off sets the wall time: 27.3 minutes of benches and 1.6 minutes of planted faults after them, while the slice's, track-and-hold's, ladder's and clock generator's configurations end within its first 4 minutes and the unit tests run on one core beside it. Within the benches the capture bench ends last: the sign-off hands out the benches in the order of the rows, the locked ones first, so capture starts 18 to 20 minutes in, and its runs end 25 to 27 minutes in. Each run's time below is read from its run folder (the time between its first and last file), and the budget is the plan's, in core-minutes. The convert and enob runs each start their model's two block decks side by side, and each capture run its two passes, so those runs hold two cores for part of their time.

| Bench | Runs | Core-minutes | Budget |
|---|---|---|---|
| convert | 4 | 54.6 (longest 16.0) | 48 |
| enob | 13 | 44.0 (longest 4.8) | 72 |
| offset | 30 | 37.9 | 30 |
| capture | 4, each as two passes side by side | 29.0 (longest 7.4) | none |
| th_step and startup | 8 | 18.4 | 8 |
| memory | 4 | 11.4 | none |
| convert_300 | 1, as four segments side by side | 6.4 of wall time | 8 |
| latch_gain, flow, overdrive, clockgen benches and the rest | 34 | 15.1 | 10 for logic and flow |
| total | 98 | 216.8 | about 200 |

The benches take less than half of the 457 core-minutes of the clean-clone run of commit 4faba15, which took 65.9 minutes, for two reasons (doc/failures.rst). The extraction gives every finger of a kit transistor a device of its own, and the decks now take the extracted netlists with the fingers merged, 578 transistors in place of 889 in the slices, track-and-hold and clock generator. Any event-driven instance made ngspice take about twice as many time points, so the encoder is co-simulated only in the encoder_cosim bench, and the ramp decks record the thermometer, which scripts/ramp_codes.py encodes with rtl/encoder.sv in Icarus. Convert, offset and th_step still exceed their budgets by more than half, which the plan counts as a design problem: the remaining cost is the PSP evaluation of the seven slices and the clock generator at every time point.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block; flash.spice is the top level |
| layout/ | the KLayout scripts of the comparator slice, track-and-hold, ladder and clock generator, their shared drawing helpers, the script that draws a layout's picture, and the cell list from which make extracts the drawn blocks |
| rtl/ | encoder and its co-simulation wrapper |
| model/ | real-number model of the macro and its bench |
| flow/ | the encoder's OpenROAD flow script, configuration and constraints |
| benches/ | ngspice decks, one per figure, the model's block decks, the encoder's logic benches and the replay that encodes a ramp deck's thermometer |
| scripts/ | ramp code, threshold, capture, ENOB and layout rule measurements, the model's parameter extraction, the trim procedure, the convert and enob benches, the rate sweep, the offset budget runs, the merging of extracted fingers |
| tests/ | unit tests, encoder testbench, cases, planted faults |
| signoff/ | configurations, the locked limits, open items, studies outside CI |
| doc/ | datasheet and its curves, design review, design failures, characterization |
