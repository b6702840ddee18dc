* Clock phase generator

.subckt clockgen CLK TRK TRKN ZRXN ZRO ZRON AMP AMPN RSTN LCN LE LEN CKO EQN VDDD VSS

* buffer the clock input
* inv_4: drives the capture gate, three gates and the delay chain
xinput hold CLK VDDD VSS sg13g2_inv_4

* mark the capture edge
* inv_2: two gate inputs; RSTN and LE fall only after this net has risen,
* which leaves the latch its whole window
xcap capture hold VDDD VSS sg13g2_inv_2

* sequence the zeroing and amplify switches
* Cross-coupled gates order the pre-driver nodes one stage apart, ZRXN, ZRO,
* ZRON, AMP, AMPN when CLK falls and AMP, AMPN, ZRXN, ZRO, ZRON when it rises.
* The outputs have equal loads and like drivers, so they keep that order.
* nor2_2: one inv_8 and one inv_4 input
xzrx_gate zero_on hold amp_on VDDD VSS sg13g2_nor2_2
* inv_4: light stages into an inv_8 each, about 40 ps
xzro_pre zero_off zero_on VDDD VSS sg13g2_inv_4
xzron_pre zero_on_late zero_off VDDD VSS sg13g2_inv_4
* inv_2: senses the ZRON pre-driver for the amplify gate
xzero_sense zero_done zero_on_late VDDD VSS sg13g2_inv_2
* nand2_2: falls through NMOS when CLK falls, ZRON sense next to the output
xamp_gate amp_off zero_done hold VDDD VSS sg13g2_nand2_2
* inv_4: AMPN pre-driver, also read back by the zeroing gate
xampn_pre amp_on amp_off VDDD VSS sg13g2_inv_4
* inv_16: a NOR drives it with a slow edge; an inv_8 here left ZRXN only 40 ps ahead of ZRO
xzrx ZRXN zero_on VDDD VSS sg13g2_inv_16
* inv_8: 150 fF of seven slices and wire in about 80 ps
xzro ZRO zero_off VDDD VSS sg13g2_inv_8
xzron ZRON zero_on_late VDDD VSS sg13g2_inv_8
xamp AMP amp_off VDDD VSS sg13g2_inv_8
xampn AMPN amp_on VDDD VSS sg13g2_inv_8

* reset the latch until the capture net has risen
* nor2b_2: one inv_8 and one nor2 input
xrst_gate rst_drive hold capture VDDD VSS sg13g2_nor2b_2
* inv_8: 150 fF
xrst RSTN rst_drive VDDD VSS sg13g2_inv_8

* delay both edges of CLK
* The inverter between the first two delay gates sends each CLK edge through
* one rising and one falling delay gate, so TRK keeps half a period at every corner.
* dlygate4sd3_1: about 0.36 ns
xdelay1 hold_late1 hold VDDD VSS sg13g2_dlygate4sd3_1
* inv_1: light load between delay gates
xdelay_flip clock_late1 hold_late1 VDDD VSS sg13g2_inv_1
* dlygate4sd3_1: sets d1 near 1.0 ns, so the hold nodes recover from the
* comparator gate charge for 0.55 ns after AMP closes
xdelay2 clock_late2 clock_late1 VDDD VSS sg13g2_dlygate4sd3_1
* dlygate4sd3_1: about 0.36 ns to the end of the latch connect window
xdelay3 clock_late3 clock_late2 VDDD VSS sg13g2_dlygate4sd3_1
* inv_2: drives three gate inputs
xdelay_out latch_window clock_late3 VDDD VSS sg13g2_inv_2

* drive the track-and-hold clocks
* The one-stage path drives its inv_8 at a high fanout so that it is as slow
* as the two-stage path, and the cross-coupled inv_1 pair pulls the crossings together.
* inv_2: one stage into a fanout of eight
xtrk_pre track_drive clock_late2 VDDD VSS sg13g2_inv_2
* inv_2 twice: two stages to the TRKN inv_8
xtrkn_pre1 track_mid clock_late2 VDDD VSS sg13g2_inv_2
xtrkn_pre2 trackn_drive track_mid VDDD VSS sg13g2_inv_2
* inv_1 pair: skew correction between the pre-driver nodes
xtrk_align1 track_drive trackn_drive VDDD VSS sg13g2_inv_1
xtrk_align2 trackn_drive track_drive VDDD VSS sg13g2_inv_1
* inv_8: 250 fF of hold switches each
xtrk TRK track_drive VDDD VSS sg13g2_inv_8
xtrkn TRKN trackn_drive VDDD VSS sg13g2_inv_8

* open the latch connect window one stage after RSTN
* nor2_2: one inv_8 and one inv_2 input
xlc_gate lc_drive latch_window rst_drive VDDD VSS sg13g2_nor2_2
* inv_8: 150 fF
xlc LCN lc_drive VDDD VSS sg13g2_inv_8

* enable the latch two stages after LCN rises, until the capture net rises
* nor2_1: one gate input; the chain node before latch_window saves a stage
xle_window le_window capture clock_late3 VDDD VSS sg13g2_nor2_1
* inv_2: reads the LCN pre-driver back, one stage
xlc_sense lc_done lc_drive VDDD VSS sg13g2_inv_2
* nand2_2: the LCN sense on the input next to the output, as it arrives last
xle_gate le_drive lc_done le_window VDDD VSS sg13g2_nand2_2
* inv_2: pre-driver of the LEN inv_8
xlen_pre le_true le_drive VDDD VSS sg13g2_inv_2
* inv_8: 150 fF
xle LE le_drive VDDD VSS sg13g2_inv_8
xlen LEN le_true VDDD VSS sg13g2_inv_8

* equalize the preamplifier outputs from LE until the zeroing switches close
* EQN is held low after CLK rises until ZRON has fallen, because outputs
* released while the gates still float at the held input run off again.
* inv_1: CLK high, for the equalizer gate only
xeq_clock clock_high hold VDDD VSS sg13g2_inv_1
* a21oi_1: low while LE is high, or while CLK is high and ZRON is still high
xeq_gate eq_drive clock_high ZRON le_true VDDD VSS sg13g2_a21oi_1
* inv_2 and inv_8: 7 equalizer gates of about 10 fF and wire
xeq_pre eq_true eq_drive VDDD VSS sg13g2_inv_2
xeq EQN eq_true VDDD VSS sg13g2_inv_8

* clock the encoder register
* inv_2: 20 fF
xcko CKO latch_window VDDD VSS sg13g2_inv_2

.ends clockgen
