* Track-and-latch with capture

.subckt latch XP XN LE T VDDD VSS
* input pair on the series capacitor far ends
* 4/0.5 in two fingers: 3.9 mV sigma across the pair
xmip DN XP FOOT VSS sg13_lv_nmos w=4u l=0.5u ng=2
xmin DP XN FOOT VSS sg13_lv_nmos w=4u l=0.5u ng=2
* 2/1 tail in two fingers: limits the current, so the input pair stays out of strong inversion and
* its integration gain divides the regenerative pair's mismatch
xmtail FOOT LE VSS VSS sg13_lv_nmos w=2u l=1u ng=2

* regenerative pair
* 4/0.25 NMOS: short for speed, wide for matching, because its mismatch
* reaches the input divided only by the input pair's integration gain
xmn1 LN LP DN VSS sg13_lv_nmos w=4u l=0.25u
xmn2 LP LN DP VSS sg13_lv_nmos w=4u l=0.25u
xmp1 LN LP VDDD VDDD sg13_lv_pmos w=2u l=0.25u
xmp2 LP LN VDDD VDDD sg13_lv_pmos w=2u l=0.25u

* precharge to the rail while LE is low
* Every inner node starts from VDDD, so no decision is remembered and no
* reference level is needed.
xpln LN LE VDDD VDDD sg13_lv_pmos w=1u l=0.13u
xplp LP LE VDDD VDDD sg13_lv_pmos w=1u l=0.13u
xpdn DN LE VDDD VDDD sg13_lv_pmos w=1u l=0.13u
xpdp DP LE VDDD VDDD sg13_lv_pmos w=1u l=0.13u

* capture the decision until the next one
* Equal inverters buffer the latch nodes because a set-reset gate loads its
* input by an amount that depends on the stored state, which gave the latch
* 14 mV of hysteresis. LN falls when XP is above XN and sets T.
xbufp LPB LP VDDD VSS sg13g2_inv_1
xbufn LNB LN VDDD VSS sg13g2_inv_1
xhold T LPB TN VDDD VSS sg13g2_nor2_1
xholdn TN LNB T VDDD VSS sg13g2_nor2_1
.ends latch
