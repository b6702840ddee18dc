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
* Both latch nodes dip together to 0.45 to 0.57 V before they part, and at
* ss_cold even an inverter skewed 6 to 1 trips at 0.47 V. Each side therefore
* sets only while its own node is low and the other node is back above an
* inverter's trip (0.54 V at ss_cold, 0.67 V at ff_cold), which only a decided
* latch does. An undecided latch leaves T as it was.
* inv_1 each side: one load per node whatever T holds, so no hysteresis
xhighp LPB LP VDDD VSS sg13g2_inv_1
xhighn LNB LN VDDD VSS sg13g2_inv_1
* nor2_1: LN low with LP high sets T, LP low with LN high resets it
xset SET LPB LN VDDD VSS sg13g2_nor2_1
xreset RESET LNB LP VDDD VSS sg13g2_nor2_1
* nor2_1 pair: holds the decision on two lightly loaded nodes
* A set or reset cut short as LE falls leaves the pair near its balance
* point, which it leaves faster with no other load.
xhold HOLD RESET HOLDN VDDD VSS sg13g2_nor2_1
xholdn HOLDN SET HOLD VDDD VSS sg13g2_nor2_1
* inv_1: drives T's wire to the encoder, so the pair carries only its own inputs
xout T HOLDN VDDD VSS sg13g2_inv_1
.ends latch
