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
     - 0.04151 ns; printed, gates nothing
     - extracted clock generator
   * - rate_300 (stretch)
     - Ramp samples at 300 MS/s whose code is not the ideal code of any input within 25 mV, typical corner
     - at most 0 samples
     - 0 samples; printed, gates nothing
     - transistors, extracted slices, track-and-hold, ladder and clock generator
   * - function_tt
     - Ramp samples whose code is not the ideal code of any input within 25 mV of them, typical corner
     - at most 0 samples
     - 0 samples (at most 0) at tt; met
     - transistors, extracted slices, track-and-hold, ladder and clock generator
   * - function
     - Ramp samples whose code is not the ideal code of any input within 25 mV of them, every corner
     - at most 0 samples
     - 0 samples (at most 0) at tt; 4 values from 0 to 0; met
     - transistors, extracted slices, track-and-hold, ladder and clock generator
   * - missing_codes
     - Codes missing from a slow ramp at 200 MS/s
     - at most 0 codes
     - 0 codes (at most 0) at tt; 4 values from 0 to 0; met
     - transistors, extracted slices, track-and-hold, ladder and clock generator
   * - th_settle
     - Tracking error at the sampling edge after a full-scale differential step, 2.5 ns track
     - at most 12 mV
     - 1.3687 mV (at most 12) at ss_hot; 4 values from 0.2801 to 1.3687; met
     - transistors, extracted slices, track-and-hold, ladder and clock generator
   * - offset
     - Offset of comparator 7 after cancellation, trim at the procedure's code for tt, mean plus and minus three sigma
     - -15 to 15 mV
     - -10.89902 mV (at least -15, at most 15) at tt, 3sigma of 30 samples; 2 values from -10.899 to 8.1589; met
     - transistors, extracted slices, track-and-hold, ladder and clock generator
   * - overdrive
     - Latch edge to full logic level with 5 mV overdrive
     - at most 2.0 ns
     - 1.49898 ns (at most 2) at ss_hot; met
     - transistors, extracted slices, track-and-hold, ladder and clock generator
   * - power
     - Power at 200 MS/s with ladder and clock drivers
     - at most 4.0 mW
     - 2.36772 mW (at most 4) at tt; met
     - transistors, extracted slices, track-and-hold, ladder and clock generator
   * - startup
     - Bias current after a slow supply ramp from zero, over that of a run started at the intended operating point, which must itself reach the intended current
     - 0.95 to 1.05
     - 1 (at least 0.95, at most 1.05) at tt; 4 values from 1 to 1; met
     - schematic
   * - enob
     - ENOB of the model, -0.5 dBFS sine near Nyquist, parameters from block simulations
     - at least 2.7 bit
     - 2.867 bit (at least 2.7) at ff_cold sample 1; 12 values from 2.867 to 3.012; met
     - model, parameters from block decks with extracted slices
   * - model_agreement
     - Largest difference between model and transistor thresholds at the procedure's code
     - at most 10 mV
     - 4.88 mV (at most 10) at ff_cold; 4 values from 1.91 to 4.88; met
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
     - transistors, extracted slices, track-and-hold, ladder and clock generator
   * - memory_errors
     - Wrong 5 mV decisions at thresholds 1, 4 and 7 after a full-scale opposite decision
     - at most 0
     - 0 (at most 0) at tt; 4 values from 0 to 0; met
     - transistors, extracted slices, track-and-hold, ladder and clock generator
   * - enob_tt
     - ENOB of the model near Nyquist at tt with nominal devices, parameters from block simulations
     - at least 2.7 bit
     - 2.938 bit (at least 2.7) at tt; met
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
     - 0.3606877 V (at most 0.6) at ss_hot; 4 values from 0.32285 to 0.36069; met
     - transistors, extracted slice and ladder, DC
   * - latch_gain_4
     - Gain from the hold nodes to the latch inputs, comparator 4
     - at least 2.3
     - 1.471858 (at least 2.3) at ss_hot; 2 values from 1.4719 to 1.601, 2 outside; unmet, in signoff/pending
     - transistors, extracted slices, track-and-hold, ladder and clock generator
   * - latch_gain_7
     - Gain from the hold nodes to the latch inputs, comparator 7
     - at least 2.3
     - 0.613825 (at least 2.3) at tt; 2 values from 0.61382 to 0.77403, 2 outside; unmet, in signoff/pending
     - transistors, extracted slices, track-and-hold, ladder and clock generator
   * - clock_order
     - Smallest margin of the required phase order in the clock generator, precharge included
     - at least 0.0 ns
     - 0.02759 ns (at least 0) at ff_cold; 4 values from 0.02759 to 0.06849; met
     - extracted clock generator
   * - clock_order_duty45
     - The same with CLK high for 45 percent of 5 ns
     - at least 0.0 ns
     - 0.02759 ns (at least 0) at ff_cold; 4 values from 0.02759 to 0.06849; met
     - extracted clock generator
   * - clock_order_duty55
     - The same with CLK high for 55 percent of 5 ns
     - at least 0.0 ns
     - 0.02759 ns (at least 0) at ff_cold; 4 values from 0.02759 to 0.06849; met
     - extracted clock generator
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
     - 0.80232 V (at least 0.75) at ss_cold; 4 values from 0.80232 to 1.0006; met
     - transistors, extracted slices, track-and-hold, ladder and clock generator
   * - bias_phase_margin
     - Phase margin of the bias loop, the worse of trim codes 0 and 7
     - at least 45 deg
     - 61.775 deg (at least 45) at ss_cold; 4 values from 61.775 to 122.39; met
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
   * - tie_distance_clockgen
     - The same on the clock generator's GDS
     - at most 0
     - 0 (at most 0) at tt; met
     - clock generator layout
   * - wide_space_clockgen
     - The same on the clock generator's GDS
     - at most 0
     - 0 (at most 0) at tt; met
     - clock generator layout
   * - slice_resolve
     - Latch edge to full logic level with 5 mV overdrive, the slice alone
     - at most 2.0 ns
     - 1.38161 ns (at most 2) at ss_hot; 3 values from 0.60782 to 1.3816; met
     - transistors, extracted slice alone
   * - th_track
     - Hold error at the latch edge after a full-scale step either way, the track-and-hold alone with seven comparator input networks
     - at most 12 mV
     - 1.2265 mV (at most 12) at ss_hot; 3 values from 0.1684 to 1.2265; met
     - transistors, extracted track-and-hold alone
   * - ladder_taps
     - Largest tap error against the ideal division of the reference sources, DC and at the latch edge with seven slices' gates switched onto the taps; a tenth of half an LSB, since one LSB is 50 mV and a threshold moved by half an LSB is a code error
     - at most 2.5 mV
     - 0.9333 mV (at most 2.5) at ff_cold; 3 values from 0.7935 to 0.9333; met
     - transistors, extracted ladder alone
   * - clockgen_order
     - Smallest margin of the phase order at 200 MS/s, the clock generator alone with its slices' and track-and-hold's load on each output
     - at least 0 ns
     - 0.02759 ns (at least 0) at ff_cold; 3 values from 0.02759 to 0.06707; met
     - extracted clock generator

Run: ``.ci/run`` on a clean clone of commit 6ebce86, signoff 1.6c.
