* Clock phase generator

.subckt clockgen CLK TRK TRKN ZRXN ZRO ZRON AMP AMPN RSTN LCN LE LEN CAP CKO VDDD VSS

* input buffer
* inv_4: drives five gates and the CAP driver with sharp edges
xinput hold CLK VDDD VSS sg13g2_inv_4

* capture clock
* inv_4: 65 fF of capture stages in about 40 ps
xcap CAP hold VDDD VSS sg13g2_inv_4

* zeroing switches, released in order ZRX, ZRO, then AMP
* The gates below read the driven output nets back, so each switch moves only
* after the one it must follow has crossed mid-rail, at every corner.
* nor2b_2: drives one inv_8 input of about 15 fF
xzrx_gate zrx_drive hold AMPN VDDD VSS sg13g2_nor2b_2
* inv_8: 150 fF of seven slices in about 40 ps
xzrx ZRXN zrx_drive VDDD VSS sg13g2_inv_8
* inv_8: 150 fF; its input is the loaded ZRXN net
xzro ZRO ZRXN VDDD VSS sg13g2_inv_8
* inv_2: pre-driver of the ZRON inv_8
xzron_pre zro_true ZRXN VDDD VSS sg13g2_inv_2
* inv_8: 150 fF
xzron ZRON zro_true VDDD VSS sg13g2_inv_8

* amplify switches
* nand3b_1: one inv_8 and one inv_2 input
xamp_gate amp_drive ZRO ZRON hold VDDD VSS sg13g2_nand3b_1
* inv_8: 150 fF
xamp AMP amp_drive VDDD VSS sg13g2_inv_8
* inv_2: pre-driver of the AMPN inv_8
xampn_pre amp_true amp_drive VDDD VSS sg13g2_inv_2
* inv_8: 150 fF
xampn AMPN amp_true VDDD VSS sg13g2_inv_8

* latch reset, held until CAP has risen
* nor2b_2: one inv_8 input
xrst_gate rst_drive hold CAP VDDD VSS sg13g2_nor2b_2
* inv_8: 150 fF
xrst RSTN rst_drive VDDD VSS sg13g2_inv_8

* delay chain from the falling edge of CLK
* The inverter between the two delay gates sends each CLK edge through one
* rising and one falling delay gate, so TRK keeps half a period at every corner.
* dlygate4sd3_1: about 0.36 ns each at tt
xdelay1 hold_late1 hold VDDD VSS sg13g2_dlygate4sd3_1
* inv_1: light load between delay gates
xdelay_flip clock_late1 hold_late1 VDDD VSS sg13g2_inv_1
* dlygate4sd3_1: sets d1 with the track drivers
xdelay2 clock_late2 clock_late1 VDDD VSS sg13g2_dlygate4sd3_1
* dlygate4sd2_1: about 0.18 ns to the latch window end
xdelay3 clock_late3 clock_late2 VDDD VSS sg13g2_dlygate4sd2_1
* inv_1: drives three small gate inputs
xdelay_out latch_window clock_late3 VDDD VSS sg13g2_inv_1

* track-and-hold clocks
* The one-stage path drives its inv_8 from an inv_1 so that it is as slow as
* the two-stage path, and the cross-coupled inv_1 pair pulls the crossings together.
* inv_1: deliberately weak, matches the two-stage path
xtrk_pre track_drive clock_late2 VDDD VSS sg13g2_inv_1
* inv_1 then inv_2: two stages to the TRKN inv_8
xtrkn_pre1 track_mid clock_late2 VDDD VSS sg13g2_inv_1
xtrkn_pre2 trackn_drive track_mid VDDD VSS sg13g2_inv_2
* inv_1 pair: skew correction between the pre-driver nodes
xtrk_align1 track_drive trackn_drive VDDD VSS sg13g2_inv_1
xtrk_align2 trackn_drive track_drive VDDD VSS sg13g2_inv_1
* inv_8: 250 fF of hold switches each
xtrk TRK track_drive VDDD VSS sg13g2_inv_8
xtrkn TRKN trackn_drive VDDD VSS sg13g2_inv_8

* latch connect window
* nor2b_2: one inv_8 input
xlc_gate lc_drive latch_window RSTN VDDD VSS sg13g2_nor2b_2
* inv_8: 150 fF
xlc LCN lc_drive VDDD VSS sg13g2_inv_8

* latch enable, after LCN has risen and until CAP rises
* nand3b_1: one inv_8 and one inv_2 input
xle_gate le_drive CAP LCN latch_window VDDD VSS sg13g2_nand3b_1
* inv_8: 150 fF
xle LE le_drive VDDD VSS sg13g2_inv_8
* inv_2: pre-driver of the LEN inv_8
xlen_pre le_true le_drive VDDD VSS sg13g2_inv_2
* inv_8: 150 fF
xlen LEN le_true VDDD VSS sg13g2_inv_8

* encoder register clock
* inv_2: 20 fF
xcko CKO latch_window VDDD VSS sg13g2_inv_2

.ends clockgen
