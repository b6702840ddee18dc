.. This file is written by doc/results.py from the run's report.json; do not edit it.

.. list-table::
   :header-rows: 1
   :widths: 16 20 14 34 16

   * - Row
     - About
     - Limit
     - Result
     - Netlist
   * - clock_order_300 (stretch)
     - The same at 300 MS/s
     - at least 0.0 ns
     - 0.073126 ns; printed, gates nothing
     - schematic
   * - rate_300 (stretch)
     - Ramp samples at 300 MS/s whose code is not the ideal code of any input within 25 mV, typical corner
     - at most 0 samples
     - 0 samples; printed, gates nothing
     - transistors, extracted slices, track-and-hold and ladder
   * - function_tt
     - Ramp samples whose code is not the ideal code of any input within 25 mV of them, typical corner
     - at most 0 samples
     - 0 samples (at most 0) at tt; met
     - transistors, extracted slices, track-and-hold and ladder
   * - function
     - Ramp samples whose code is not the ideal code of any input within 25 mV of them, every corner
     - at most 0 samples
     - 0 samples (at most 0) at tt; 4 values from 0 to 0; met
     - transistors, extracted slices, track-and-hold and ladder
   * - missing_codes
     - Codes missing from a slow ramp at 200 MS/s
     - at most 0 codes
     - 0 codes (at most 0) at tt; 4 values from 0 to 0; met
     - transistors, extracted slices, track-and-hold and ladder
   * - th_settle
     - Tracking error at the sampling edge after a full-scale differential step, 2.5 ns track
     - at most 12 mV
     - 6.2701 mV (at most 12) at ss_cold; 4 values from 3.1745 to 6.2701; met
     - transistors, extracted slices, track-and-hold and ladder
   * - offset
     - Offset of comparator 7 after cancellation, trim at the procedure's code for tt, mean plus and minus three sigma
     - -15 to 15 mV
     - -11.35012 mV (at least -15, at most 15) at tt, 3sigma of 30 samples; 2 values from -11.35 to 6.5336; met
     - transistors, extracted slices, track-and-hold and ladder
   * - overdrive
     - Latch edge to full logic level with 5 mV overdrive
     - at most 2.0 ns
     - 1.5907 ns (at most 2) at ss_hot; met
     - transistors, extracted slices, track-and-hold and ladder
   * - power
     - Power at 200 MS/s with ladder and clock drivers
     - at most 4.0 mW
     - 2.2273 mW (at most 4) at tt; met
     - transistors, extracted slices, track-and-hold and ladder
   * - startup
     - Bias current after a slow supply ramp from zero, over that of a run started at the intended operating point, which must itself reach the intended current
     - 0.95 to 1.05
     - 1 (at least 0.95, at most 1.05) at tt; 4 values from 1 to 1; met
     - schematic
   * - enob
     - ENOB of the model, -0.5 dBFS sine near Nyquist, parameters from block simulations
     - at least 2.7 bit
     - 2.961 bit (at least 2.7) at ss_hot sample 1; 12 values from 2.961 to 3.008; met
     - model, parameters from block decks with extracted slices
   * - model_agreement
     - Largest difference between model and transistor thresholds at the procedure's code
     - at most 10 mV
     - 3.7 mV (at most 10) at ss_hot; 4 values from 0.73 to 3.7; met
     - model against transistors, extracted slices
   * - logic_bench
     - Failed checks in the encoder's self-checking bench around the model
     - at most 0 checks
     - 0 checks (at most 0) at tt; met
     - RTL and the model in Icarus
   * - logic_reset
     - Output bits unknown after reset in Icarus
     - at most 0 bits
     - 0 bits (at most 0) at tt; met
     - RTL and the model in Icarus
   * - flow_routing
     - Violations of the routed encoder
     - at most 0 violations
     - 0 violations (at most 0) at tt; met
     - routed encoder, slow and fast Liberty
   * - flow_setup
     - Worst setup slack at the slow and fast corners with 5% derate
     - at least 0 ns
     - 0.313 ns (at least 0) at tt; met
     - routed encoder, slow and fast Liberty
   * - flow_hold
     - Worst hold slack at the slow and fast corners with 5% derate
     - at least 0 ns
     - 0.253 ns (at least 0) at tt; met
     - routed encoder, slow and fast Liberty
   * - capture_glitches
     - Changes of T other than to the latch's final decision, inputs of 1 nV to 1 mV about threshold 4 after full-scale decisions
     - at most 0
     - 0 (at most 0) at tt; 4 values from 0 to 0; met
     - transistors, extracted slices, track-and-hold and ladder
   * - memory_errors
     - Wrong 5 mV decisions at thresholds 1, 4 and 7 after a full-scale opposite decision
     - at most 0
     - 0 (at most 0) at tt; 4 values from 0 to 0; met
     - transistors, extracted slices, track-and-hold and ladder
   * - enob_tt
     - ENOB of the model near Nyquist at tt with nominal devices, parameters from block simulations
     - at least 2.7 bit
     - 3.019 bit (at least 2.7) at tt; met
     - model, parameters from block decks with extracted slices
   * - preamp_gain_match
     - Gain at threshold of preamplifier 7 over that of preamplifier 4, trim code 0
     - 0.9 to 1.1
     - 0.9986032 (at least 0.9, at most 1.1) at ss_hot; 4 values from 0.9986 to 0.99937; met
     - transistors, extracted slice and ladder, DC
   * - trim_gain
     - Gain at threshold of preamplifier 7 at trim code 7 over that at code 0
     - at least 1.0
     - 1.039659 (at least 1) at ss_hot; 4 values from 1.0397 to 1.0439; met
     - transistors, extracted slice and ladder, DC
   * - load_drop
     - Preamplifier load drop at trim code 7, which must leave the pairs in saturation
     - at most 0.6 V
     - 0.3606876 V (at most 0.6) at ss_hot; 4 values from 0.32285 to 0.36069; met
     - transistors, extracted slice and ladder, DC
   * - latch_gain_4
     - Gain from the hold nodes to the latch inputs, comparator 4
     - at least 2.3
     - 1.389103 (at least 2.3) at ss_hot; 2 values from 1.3891 to 1.4918, 2 outside; unmet, in signoff/pending
     - transistors, extracted slices, track-and-hold and ladder
   * - latch_gain_7
     - Gain from the hold nodes to the latch inputs, comparator 7
     - at least 2.3
     - 1.308942 (at least 2.3) at ss_hot; 2 values from 1.3089 to 1.4643, 2 outside; unmet, in signoff/pending
     - transistors, extracted slices, track-and-hold and ladder
   * - clock_order
     - Smallest margin of the required phase order in the clock generator, precharge included
     - at least 0.0 ns
     - 0.05011 ns (at least 0) at ff_cold; 4 values from 0.05011 to 0.1157; met
     - schematic
   * - clock_order_duty45
     - The same with CLK high for 45 percent of 5 ns
     - at least 0.0 ns
     - 0.05011 ns (at least 0) at ff_cold; 4 values from 0.05011 to 0.1157; met
     - schematic
   * - clock_order_duty55
     - The same with CLK high for 55 percent of 5 ns
     - at least 0.0 ns
     - 0.05011 ns (at least 0) at ff_cold; 4 values from 0.05011 to 0.1157; met
     - schematic
   * - encoder_bridges
     - Codes read wrong through the co-simulation bridges, thirteen thermometer words with and without bubbles
     - at most 0
     - 0 (at most 0) at tt; 4 values from 0 to 0; met
     - XSPICE bridges and the RTL in Icarus
   * - trim_code_tt
     - Trim code that the procedure picks on the model at the typical corner
     - at most 0
     - 0 (at most 0) at tt; met
     - model, parameters from block decks with extracted slices
   * - vb_min
     - Lowest VB over the ramp in the whole converter, the latch input common mode
     - at least 0.75 V
     - 0.756671 V (at least 0.75) at ss_cold; 4 values from 0.75667 to 0.90816; met
     - transistors, extracted slices, track-and-hold and ladder
   * - bias_phase_margin
     - Phase margin of the bias loop, the worse of trim codes 0 and 7
     - at least 45 deg
     - 61.7565 deg (at least 45) at ss_cold; 4 values from 61.757 to 122.34; met
     - schematic
   * - tie_distance
     - N+ areas outside a well with a part farther than 20 um from a substrate tie (LU.b)
     - at most 0
     - 0 (at most 0) at tt; met
     - slice layout
   * - wide_space
     - Spaces beside wide Metal1 to Metal5 and TopMetal2 lines under the kit's wide-line rules
     - at most 0
     - 0 (at most 0) at tt; met
     - slice layout
   * - tie_distance_th
     - The same on the track-and-hold's GDS
     - at most 0
     - 0 (at most 0) at tt; met
     - track-and-hold layout
   * - wide_space_th
     - The same on the track-and-hold's GDS
     - at most 0
     - 0 (at most 0) at tt; met
     - track-and-hold layout
   * - tie_distance_ladder
     - The same on the ladder's GDS
     - at most 0
     - 0 (at most 0) at tt; met
     - ladder layout
   * - wide_space_ladder
     - The same on the ladder's GDS
     - at most 0
     - 0 (at most 0) at tt; met
     - ladder layout
   * - slice_resolve
     - Latch edge to full logic level with 5 mV overdrive, the slice alone
     - at most 2.0 ns
     - 1.47466 ns (at most 2) at ss_hot; 3 values from 0.61667 to 1.4747; met
     - transistors, extracted slice alone
   * - th_track
     - Tracking error at the sampling edge after a full-scale step either way, the track-and-hold alone
     - at most 12 mV
     - 1.6639 mV (at most 12) at ff_cold; 3 values from 0.6343 to 1.6639; met
     - transistors, extracted track-and-hold alone
   * - ladder_taps
     - Largest tap error against the ideal division of the reference sources, DC and at the latch edge with seven slices' gates switched onto the taps; a tenth of half an LSB, since one LSB is 50 mV and a threshold moved by half an LSB is a code error
     - at most 2.5 mV
     - 0.9419 mV (at most 2.5) at ff_cold; 3 values from 0.8478 to 0.9419; met
     - transistors, extracted ladder alone

Run: ``.ci/run`` on a clean clone of commit 97b7e6d, signoff 1.6c.
