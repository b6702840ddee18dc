* Encoder co-simulation bridges

.subckt encoder T1 T2 T3 T4 T5 T6 T7 CKO RST_N D0 D1 D2 VDDD VSS

* Estimated input loads
* each pin feeds up to three kit-cell inputs of about 3 fF (RESET_B 5 fF) plus wire
xct1 T1 VSS cparasitic c=10f
xct2 T2 VSS cparasitic c=10f
xct3 T3 VSS cparasitic c=10f
xct4 T4 VSS cparasitic c=10f
xct5 T5 VSS cparasitic c=10f
xct6 T6 VSS cparasitic c=10f
xct7 T7 VSS cparasitic c=10f
xcko CKO VSS cparasitic c=12f
xcrst RST_N VSS cparasitic c=20f

* Co-simulate the encoder only in decks that read the code
* Any event-driven instance makes ngspice take about twice as many time
* points in the converter, so the decks that read no code set encoder_cosim
* to 0 and keep only the loads.
.if (encoder_cosim == 1)

* Sense the pins at half supply
* Keep this order, because the Verilog side reads the first bit of a vector as its top bit.
ain [%vd(RST_N VSS) %vd(CKO VSS) %vd(T7 VSS) %vd(T6 VSS) %vd(T5 VSS) %vd(T4 VSS)
+ %vd(T3 VSS) %vd(T2 VSS) %vd(T1 VSS)]
+ [rst_n_d cko_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d] encoder_sense
.model encoder_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p

* Run the register in Icarus
acore [rst_n_d cko_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d] [d2_d d1_d d0_d] encoder_logic
.model encoder_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/encoder.vvp"] delay=20p

* Drive the outputs between VSS and the corner supply
aout [d2_d d1_d d0_d] [%vd(D2 VSS) %vd(D1 VSS) %vd(D0 VSS)] encoder_drive
.model encoder_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=30p t_fall=30p

.else

* Hold the outputs at VSS
rd0 D0 VSS 1k
rd1 D1 VSS 1k
rd2 D2 VSS 1k
.endif

.ends encoder
