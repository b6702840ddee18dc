* Trimmed current bias

.subckt bias TRIM0 TRIM1 TRIM2 VBN VB VDDA VSS

* Mirror the core current
* PMOS unit finger 1u/2u at about 1.3 uA; long for matching and output resistance
xpa X PG VDDA VDDA sg13_lv_pmos w=16u l=2u ng=16
xpb Y PG VDDA VDDA sg13_lv_pmos w=16u l=2u ng=16
xpc PG PG VDDA VDDA sg13_lv_pmos w=16u l=2u ng=16

* Set the core current by VGS over R
* rppd 1u/95u is about 24.6 kohm, so 0.52 V of VGS gives about 21 uA at tt
xr X VSS VSS rppd w=1u l=95u b=0
* 1u/1u at about 10 uA sits near the zero-temperature-coefficient point of the tails
xm1 Y X VSS VSS sg13_lv_nmos w=1u l=1u ng=1

* Close the loop
* M2 takes the difference between the PMOS leg and M1, and M3 returns twice that to
* the mirror, so M1 runs at half the leg current with a loop gain of about -2. Y stays
* near one VGS, which leaves M1 and xpb in saturation at 1.08 V.
xm2 Y Y VSS VSS sg13_lv_nmos w=2u l=1u ng=1
xm3 PG Y VSS VSS sg13_lv_nmos w=4u l=1u ng=2

* Start up
* The pull-up is a long PMOS of well under 1 uA, so xsense at one VGS holds S near VSS.
xpullup S VSS VDDA VDDA sg13_lv_pmos w=0.15u l=10u ng=1
xsense S X VSS VSS sg13_lv_nmos w=1u l=1u ng=1
xstart PG S VSS VSS sg13_lv_nmos w=1u l=1u ng=1

* Drive the tail gate line
* 32 units give 40 uA into half a tail (one 4u finger), so each 8u/1u tail gets 80 uA
xpo VBN PG VDDA VDDA sg13_lv_pmos w=32u l=2u ng=32
xdiode VBN VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1

* Add the trim legs
* Legs of 1, 2 and 4 units give (32 + code)/32 of the base current
xinv0 TRIMN0 TRIM0 VDDA VSS sg13g2_inv_1
xinv1 TRIMN1 TRIM1 VDDA VSS sg13g2_inv_1
xinv2 TRIMN2 TRIM2 VDDA VSS sg13g2_inv_1
* source switches at full gate drive drop a few mV at 5 uA
xswitch0 LEG0 TRIMN0 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xswitch1 LEG1 TRIMN1 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xswitch2 LEG2 TRIMN2 VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1
xleg0 VBN PG LEG0 VDDA sg13_lv_pmos w=1u l=2u ng=1
xleg1 VBN PG LEG1 VDDA sg13_lv_pmos w=2u l=2u ng=2
xleg2 VBN PG LEG2 VDDA sg13_lv_pmos w=4u l=2u ng=4

* Divide VDDA for VB
* three equal 0.5u/76u segments of about 39 kohm, 10 uA, VB at two thirds of VDDA
xrtop VDDA VB VSS rppd w=0.5u l=76u b=0
xrmid VB VMID VSS rppd w=0.5u l=76u b=0
xrbottom VMID VSS VSS rppd w=0.5u l=76u b=0
* 36.5u square MIM is about 2 pF, a reservoir for the reset and zeroing charge
xcvb VB VSS cap_cmim w=36.5u l=36.5u

* Estimate wire loads
xwirex X VSS cparasitic c=5f
xwirey Y VSS cparasitic c=5f
xwirepg PG VSS cparasitic c=10f
xwires S VSS cparasitic c=3f

.ends bias
