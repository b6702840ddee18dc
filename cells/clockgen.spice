* Clock phase generator

.subckt clockgen CLK TRK TRKN ZRXN ZRO ZRON AMP AMPN LE CKO EQN VDDD VSS

* buffer the clock input
* inv_4: the CLK buffer
xinput clock_n CLK VDDD VSS sg13g2_inv_4
* inv_4: both track pre-drivers, the zeroing gate and its delay
xbuffer clock_p clock_n VDDD VSS sg13g2_inv_4

* time the zeroing from CLK's rise
* The preamplifiers zero for a fixed time after CLK rises and then amplify for
* the rest of the high half, so that the hold nodes recover from the
* comparator gates' charge while the track-and-hold still tracks.
* dlygate4sd3_1 twice, dlygate4sd2_1 and dlygate4sd1_1: the preamplifier
* outputs settle for 0.65 ns at tt and 0.98 ns at ss_hot after EQN releases
* them (clockgen_phases, extracted, in the run of the README's table)
xzero_delay1 zero_late1 clock_p VDDD VSS sg13g2_dlygate4sd3_1
xzero_delay2 zero_late2 zero_late1 VDDD VSS sg13g2_dlygate4sd3_1
xzero_delay3 zero_late3 zero_late2 VDDD VSS sg13g2_dlygate4sd2_1
xzero_delay4 zero_late4 zero_late3 VDDD VSS sg13g2_dlygate4sd1_1
* inv_1: one gate input
xzero_end zero_end zero_late4 VDDD VSS sg13g2_inv_1
* nand2_2: amplify is low from CLK rise until the zeroing time ends
xamplify amplify clock_p zero_end VDDD VSS sg13g2_nand2_2

* sequence the zeroing and amplify switches
* Cross-coupled gates order the pre-driver nodes one stage apart, ZRXN, ZRO,
* ZRON, AMP, AMPN when the zeroing ends and AMP, AMPN, ZRXN, ZRO, ZRON when it
* starts. The outputs have equal loads and like drivers, so they keep that order.
* nor2_2: one inv_8 and one inv_4 input
xzrx_gate zero_on amplify amp_on VDDD VSS sg13g2_nor2_2
* inv_4: light stages into the output drivers, about 40 ps
xzro_pre zero_off zero_on VDDD VSS sg13g2_inv_4
xzron_pre zero_on_late zero_off VDDD VSS sg13g2_inv_4
* inv_2: senses the ZRON pre-driver for the amplify gate
xzero_sense zero_done zero_on_late VDDD VSS sg13g2_inv_2
* nand2_2: ZRON sense next to the output
xamp_gate amp_off zero_done amplify VDDD VSS sg13g2_nand2_2
* inv_4: AMPN pre-driver, also read back by the zeroing gate
xampn_pre amp_on amp_off VDDD VSS sg13g2_inv_4
* inv_8: 14 far-end PMOS switches of 4 um and wire, about 100 fF
xzrx ZRXN zero_on VDDD VSS sg13g2_inv_8
* inv_4 on the NMOS gates, 28 um and wire, inv_8 on the PMOS gates, 56 um and wire
xzro ZRO zero_off VDDD VSS sg13g2_inv_4
xzron ZRON zero_on_late VDDD VSS sg13g2_inv_8
xamp AMP amp_off VDDD VSS sg13g2_inv_4
xampn AMPN amp_on VDDD VSS sg13g2_inv_8

* drive the track-and-hold clocks from CLK itself
* The track-and-hold tracks while CLK is high and samples one short delay
* gate after CLK falls, which leaves the hold nodes time to recover from the
* comparator gates' charge at the slow corners. The one-stage path drives its
* inv_16 at a high fanout so that it is as slow as the two-stage path, and the
* cross-coupled inv_1 pair pulls the crossings together.
* dlygate4sd2_1: about 0.25 ns at tt. Every picosecond of it comes off the
* latch window, which ends a fixed few gates after CLK rises, and adds to the
* hold nodes' recovery: dlygate4sd3_1 left a 1.67 ns window at ss_hot, too
* short for a 10 uV decision, and dlygate4sd1_1 left 0.81 ns of recovery and
* 3.7 mV of hold error at LE (signoff sim of th_step, ss_hot).
xsample_delay sample clock_p VDDD VSS sg13g2_dlygate4sd2_1
* inv_2: one stage into a fanout of sixteen
xtrk_pre track_drive sample VDDD VSS sg13g2_inv_2
* inv_2 twice: two stages to the TRKN inv_16
xtrkn_pre1 track_mid sample VDDD VSS sg13g2_inv_2
xtrkn_pre2 trackn_drive track_mid VDDD VSS sg13g2_inv_2
* inv_1 pair: skew correction between the pre-driver nodes
xtrk_align1 track_drive trackn_drive VDDD VSS sg13g2_inv_1
xtrk_align2 trackn_drive track_drive VDDD VSS sg13g2_inv_1
* inv_16: 80 um switches and 40 um dummies, about 400 fF each
xtrk TRK track_drive VDDD VSS sg13g2_inv_16
xtrkn TRKN trackn_drive VDDD VSS sg13g2_inv_16

* enable the latch from just after the sample until the zeroing starts
* LE follows TRK by one short delay gate at every corner and falls with AMP
* after CLK rises, before ZRX closes. A latch still enabled then pulls its
* inputs about 0.1 V below VB through its input pair, and fourteen of them
* returning to VB at once dipped VB to 0.72 V at ss_cold.
* inv_1 and dlygate4sd1_1 from the sample node
xsample_sense sample_n sample VDDD VSS sg13g2_inv_1
xlatch_delay latch_late sample_n VDDD VSS sg13g2_dlygate4sd1_1
* nand2_2: the zeroing phase ends the window
xle_gate le_drive latch_late amplify VDDD VSS sg13g2_nand2_2
* inv_8: 150 fF of seven latch tails and precharge gates
xle LE le_drive VDDD VSS sg13g2_inv_8

* equalize the preamplifier outputs from the start of zeroing until the zeroing switches close
* The outputs are shorted while the gates still float at the held input,
* because outputs released then run off again. EQN stays off until CLK
* rises, so the latch input is never shorted while the latch has it.
* nor2_1: the ZRON pre-driver ends it, two stages after ZRO has closed
xeq_gate eq_true amplify zero_on_late VDDD VSS sg13g2_nor2_1
* inv_4: 7 equalizer gates of 3 um and wire
xeq EQN eq_true VDDD VSS sg13g2_inv_4

* clock the encoder register after LE falls, once every capture stage holds
* A latch that decides just before LE falls reaches T up to 0.3 ns later,
* through its capture gates, so CKO waits one delay gate behind LE.
* dlygate4sd3_1: reads LE back so that CKO always follows it
xcko_delay le_late LE VDDD VSS sg13g2_dlygate4sd3_1
* inv_2: 20 fF
xcko CKO le_late VDDD VSS sg13g2_inv_2

.ends clockgen
