* Clock phase generator

.subckt clockgen CLK TRK TRKN ZRXN ZRO ZRON AMP AMPN LE CKO EQN VDDD VSS

* buffer the clock input
* inv_4: drives the capture inverter, two gates and the delay chain
xinput hold CLK VDDD VSS sg13g2_inv_4

* restore CLK's sense for the equalizer gate
* inv_2: one and2 input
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
* dlygate4sd3_1: about 0.36 ns; its edges start and end LE
xdelay3 clock_late3 clock_late2 VDDD VSS sg13g2_dlygate4sd3_1
* inv_2: one gate input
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

* enable the latch for the half period from one delayed CLK edge to the next
* The latch precharges while LE is low, for as long as CLK is high, and needs
* no separate reset pulse.
* inv_2: drives the LE inv_8
xle_pre le_drive latch_window VDDD VSS sg13g2_inv_2
* inv_8: 150 fF of seven latch tails and precharge gates
xle LE le_drive VDDD VSS sg13g2_inv_8

* equalize the preamplifier outputs from CLK rise until the zeroing switches close
* EQN is held low after CLK rises until ZRON has fallen, because outputs
* released while the gates still float at the held input run off again. It
* stays off while CLK is low, so the latch input is never shorted while it resolves.
* and2_2: into one inv_8
xeq_gate eq_true capture ZRON VDDD VSS sg13g2_and2_2
* inv_8: 7 equalizer gates of about 10 fF and wire
xeq EQN eq_true VDDD VSS sg13g2_inv_8

* clock the encoder register after LE falls, once every capture stage holds
* A latch that decides just before LE falls reaches T up to 0.3 ns later,
* through its capture gates, so CKO waits one delay gate behind LE.
* dlygate4sd3_1: reads LE back so that CKO always follows it
xcko_delay le_late LE VDDD VSS sg13g2_dlygate4sd3_1
* inv_2: 20 fF
xcko CKO le_late VDDD VSS sg13g2_inv_2

.ends clockgen
