* Track-and-latch with capture

.subckt latch XP XN VB LCN LE LEN RSTN T VDDD VSS
* latch connect: PMOS passes the 0.93 V common mode
xslp XP LCN LP VDDD sg13_lv_pmos w=1u l=0.13u
xsln XN LCN LN VDDD sg13_lv_pmos w=1u l=0.13u

* reset to VB with an equalizer
* The 3/0.13 equalizer and a VB at 0.78 of the supply bring the nodes within
* about 1 mV in the 0.74 to 0.90 ns reset of the slow corners. With 1 um and VB at two
* thirds of the supply, 20 to 30 mV of the last decision reached the series capacitors.
xsrp LP RSTN VB VDDD sg13_lv_pmos w=1u l=0.13u
xsrn LN RSTN VB VDDD sg13_lv_pmos w=1u l=0.13u
xsre LP RSTN LN VDDD sg13_lv_pmos w=3u l=0.13u

* regenerative pair: 2/0.25 NMOS sets the offset, the nodes start near VB
xmn1 LP LN FOOT VSS sg13_lv_nmos w=2u l=0.25u
xmn2 LN LP FOOT VSS sg13_lv_nmos w=2u l=0.25u
xmp1 LP LN HEAD VDDD sg13_lv_pmos w=1u l=0.25u
xmp2 LN LP HEAD VDDD sg13_lv_pmos w=1u l=0.25u
* enable switches
xmfoot FOOT LE VSS VSS sg13_lv_nmos w=4u l=0.13u
xmhead HEAD LEN VDDD VDDD sg13_lv_pmos w=4u l=0.13u

* capture the decision until the next one
* A NAND set-reset latch gated by LE holds T through reset. Both inputs read
* about 0.93 V as high at the latch edge, so T may pulse until the latch splits.
xset SETN LP LE VDDD VSS sg13g2_nand2_1
xreset RESETN LN LE VDDD VSS sg13g2_nand2_1
xhold T SETN TN VDDD VSS sg13g2_nand2_1
xholdn TN RESETN T VDDD VSS sg13g2_nand2_1

* estimated wire loads
xwlp LP VSS cparasitic c=2f
xwln LN VSS cparasitic c=2f
.ends latch
