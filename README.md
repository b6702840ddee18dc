# gwalia-flash

gwalia-flash is a 3-bit, 200 MS/s differential flash ADC hard macro for IHP SG13G2 at 1.2 V, made as the IF digitizer of a low-IF receiver. Full scale is 0.4 V peak-to-peak differential at 0.85 V common mode, so one LSB is 50 mV. The seven comparators are differential-difference preamplifiers with output offset storage on series capacitors, each followed by a track-and-latch. A 3-bit trim on pins sets the preamplifier current.

```
            TRK/TRKN                        AMP ZRO ZRX EQN      LC LE RST
               |                                  |                 |
 VINP ---+-[T/H, 1 pF]--HP--+--------> preamp 1 --C_S--> latch 1 -- T1 --+
 VINN ---+-[T/H, 1 pF]--HN--+--------> ...                 ...          +--> encoder --> D[2:0]
                            +--------> preamp 7 --C_S--> latch 7 -- T7 --+    (bubble
 REFP --[8 x rppd ladder]-- R1..R7, VCM = R4                                  correction,
 REFN --'                                                                     register on CKO)
 TRIM[2:0] --> bias --> VBN (tails), VB (0.93 V, switch level)
 CLK --> clockgen --> TRK TRKN ZRXN ZRO ZRON AMP AMPN EQN LCN LE LEN RSTN CKO
```

Comparator k compares HP - HN with Rk - R(8-k). Its two input pairs are crossed (pair A takes HP and Rk, pair B takes R(8-k) and HN), so each pair is balanced at the comparator's own threshold, as it was while zeroing.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VINP, VINN | analog in | differential input, 0.85 V common mode |
| REFP, REFN | analog in | ladder references, 0.95 V and 0.75 V |
| CLK | in | sampling clock; the input is sampled after CLK falls |
| TRIM2..TRIM0 | in | preamplifier current trim, (32 + code)/32 |
| RST_N | in | asynchronous reset of the output register, active low |
| D2..D0 | out | binary code of the sample taken after the previous CLK fall, changes about 1.9 ns after CLK rises (tt) |
| VDDA, VDDD, VSS | supply | analog and digital 1.2 V, ground |

## Timing

Every phase is made by kit-cell delays from an edge of CLK, so the order of events does not depend on the clock period. Times are at tt, from the falling edge of CLK, as printed by the clockgen_phases bench in the sign-off run of the results table (schematic).

| Event | Time (ns) | What happens |
|---|---|---|
| ZRX, ZRO open, AMP closes | 0.19 to 0.48 | series capacitor far ends released, gates to the held input and taps |
| RST released, LC closes | 0.57, 0.80 | latch nodes follow the series capacitor far ends |
| TRK falls | 1.05 | track-and-hold samples |
| LC opens, LE rises | 1.46, 1.59 | the latch regenerates |
| CLK rises | 2.50 | AMP opens, ZRO and ZRX close, the preamplifiers zero |
| LE falls, RST on, CKO rises | 3.93, 4.21, 4.30 | the capture stages hold, the encoder register loads |

The latch has half a period to resolve at every corner (2.25 ns at ss_hot in the same run).

## Results

All figures in this table come from one run of `signoff run signoff/flash.toml` (signoff 1.6c, 2026-12-25) on the schematic, at the corners of the locked limits: tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -40 C) and ff_cold (1.32 V, -40 C). The figure is the worst over the corners the row names. Schematic means the transistor netlists of cells/ with estimated wire loads and the kit's models. No figure comes from an extracted layout or from the model yet.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| function_tt: code errors on a 136-sample ramp, 200 MS/s | 0 | 0 | tt | met |
| function: the same at every corner | 0 | 0 | all four | met |
| missing_codes | 0 | 0 | all four | met |
| th_settle: error after a full-scale step (mV) | 12 | 2.71 | ss_cold | met |
| offset: comparator 7, 3 sigma of 30 samples (mV) | +-15 | -25.5 to +23.4 | tt | missed, pending (the row asks for the extracted slice) |
| overdrive: 5 mV resolved to full level (ns) | 2.0 | 0.80 | ss_hot | met on the schematic; the extracted slice is pending |
| power at 200 MS/s (mW) | 4.0 | 2.09 | tt | met |
| startup: current after a slow ramp over the reference | 0.95 to 1.05 | 1.00 | all four | met |
| enob, model_agreement | | not built | | pending |
| rate_300: code errors at 300 MS/s (stretch) | 0 | 0 | tt | met |
| logic_bench, logic_reset, flow_routing, flow_setup, flow_hold | | not built | | pending |
| preamp_gain_match: gain of preamplifier 7 over 4 | 0.9 to 1.1 | 0.995 | ss_hot | met |
| trim_gain: gain at code 7 over code 0 | at least 1 | 1.028 | ss_hot | met |
| load_drop at code 7 (V) | 0.6 | 0.465 | ss_hot | met |
| latch_gain_4, latch_gain_7: hold nodes to latch nodes | at least 2.3 | 1.42, 1.35 | ss_hot | missed, pending (1.48 and 1.46 at tt) |
| clock_order: smallest phase-order margin (ns) | at least 0 | 0.050 | ff_cold | met |

The first eight rows and rate_300 are the specification's; the last five are the project's own, from its design review (doc/design_review.rst). What is open, with its reason, is in signoff/pending, which CI prints. The run ends SIGNOFF OPEN.

## Running it

You need ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog 13, Python 3 with pytest, GNU make, and `signoff`, the project's sign-off command. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

Convert a slow ramp at the typical corner and print each sample's input, code and ideal code:

    make convert-tt

Run the unit tests of the measurement scripts and the encoder testbench (CI runs this):

    make test

CI (`.ci/run`) builds the encoder image from source, runs `make test`, then `make signoff` (`signoff run` on each configuration in signoff/), and prints signoff/pending. It fails on SIGNOFF FAIL or ERROR. Other targets record design runs: `make preamp-dc` (preamplifier 7 against 4, DC), `make latch-gain` and `make th-corners`.

## Run time

The sign-off run of the table above took 16.7 minutes on 8 cores, and the whole of `.ci/run` on a clean clone about 18.5 minutes, with the same figures. Each run's time is read from its run folder, and the budget is the plan's, in core-minutes.

| Bench | Runs | Core-minutes | Budget |
|---|---|---|---|
| convert | 4 | 44.1 (longest 14.5) | 48 |
| convert_300 | 1 | 8.1 | 8 |
| offset | 30 | 27.0 | 30 |
| th_step and startup | 8 | 8.1 | 8 |
| overdrive | 1 | 0.4 | 1 |
| preamp_dc, latch_gain, clockgen_phases | 10 | 2.5 | none |
| total | 54 | 90 | about 200 with the model, logic, flow and layout |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block; flash.spice is the top level |
| rtl/ | encoder and its co-simulation wrapper |
| benches/ | ngspice decks, one per figure |
| scripts/ | ramp code and threshold measurements |
| tests/ | unit tests, encoder testbench, cases, planted faults |
| signoff/ | configuration, the locked limits, open items |
| doc/ | design review and design failures |
