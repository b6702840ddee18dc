* Trimmed current bias

.subckt bias TRIM0 TRIM1 TRIM2 VBN VB VDDA VSS
* Join the mirror gate line
xcore TRIM0 TRIM1 TRIM2 VBN VB VDDA VSS PG PG bias_core
.ends bias

* The gates of xpa and xpb (PGM) have their own port so that a testbench can break the
* loop there. The cell above joins them to PG, and nothing else differs.
.subckt bias_core TRIM0 TRIM1 TRIM2 VBN VB VDDA VSS PG PGM

* Mirror the core current
xpa X PGM VDDA VDDA sg13_lv_pmos w=16u l=2u ng=16 ; 16 units of 1u/2u at about 1.3 uA, long for matching
xpb Y PGM VDDA VDDA sg13_lv_pmos w=16u l=2u ng=16 ; same as xpa
xpc PG PG VDDA VDDA sg13_lv_pmos w=16u l=2u ng=16 ; same as xpa

* Set the core current by VGS over R
xr X VSS VSS rppd w=1u l=94u b=0 ; about 24.4 kohm, sets 80 uA per tail at tt with the 0.5 um tails
xm1 Y X VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ; 10 uA/um at 1u length

* Close the loop
* M2 takes the difference between xpb and M1, and M3 returns twice that to the mirror,
* so M1 runs at half the leg current, with a loop gain of 1.3 to 2.6 over the corners.
* Y stays near one VGS, which keeps M1 and xpb in saturation at 1.08 V where a follower
* loop has no room.
xm2 Y Y VSS VSS sg13_lv_nmos w=2u l=1u ng=1 ; 5 uA/um, Y near 0.4 V
xm3 PG Y VSS VSS sg13_lv_nmos w=4u l=1u ng=2 ; twice xm2 for the loop ratio of 2

* Start up
xpullup S VSS VDDA VDDA sg13_lv_pmos w=0.15u l=10u ng=1 ; long and narrow, about 0.6 uA at tt
xsense S X VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ; holds S near VSS once X is one VGS up
xstart PG S VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ; about 0.1 mA out of PG while S is high

* Drive the tail gate line
xpo VBN PG VDDA VDDA sg13_lv_pmos w=32u l=2u ng=32 ; 32 units, 40 uA base current
xdiode VBN VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 ; one 4u finger of a tail, so each tail gets twice xpo

* Add the trim legs
* Each leg adds 1/64 of the base current per code step, so code 7 gives 71/64.
xinv0 TRIMN0 TRIM0 VDDA VSS sg13g2_inv_1
xinv1 TRIMN1 TRIM1 VDDA VSS sg13g2_inv_1
xinv2 TRIMN2 TRIM2 VDDA VSS sg13g2_inv_1
xswitch0 LEG0 TRIMN0 VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 ; width follows the leg current, so every leg drops the same 0.7 mV
xswitch1 LEG1 TRIMN1 VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=2 ; twice xswitch0 for twice the current
xswitch2 LEG2 TRIMN2 VDDA VDDA sg13_lv_pmos w=8u l=0.13u ng=4 ; four times xswitch0 for four times the current
xleg0upper STACK0 PG LEG0 VDDA sg13_lv_pmos w=1u l=2u ng=1 ; half a unit as two units in series, so it keeps the mirror's drawn device
xleg0lower VBN PG STACK0 VDDA sg13_lv_pmos w=1u l=2u ng=1 ; lower unit of the same series pair
xleg1 VBN PG LEG1 VDDA sg13_lv_pmos w=1u l=2u ng=1 ; 1 unit
xleg2 VBN PG LEG2 VDDA sg13_lv_pmos w=2u l=2u ng=2 ; 2 units

* Divide VDDA for VB
* The latch inputs return to VB about 0.1 V low as ZRX closes, because LE's
* rise pulls them down through the latch input pair, and at ss_cold a 101 kohm
* divider let VB sag to 0.72 V; a quarter of that holds it above 0.75 V.
xrtop VDDA VB VSS rppd w=0.5u l=11u b=0 ; about 6 kohm, VB at 0.78 of VDDA, 48 uA
xrmid VB VMID VSS rppd w=0.5u l=19u b=0 ; about 10 kohm
xrbottom VMID VSS VSS rppd w=0.5u l=19u b=0 ; same as xrmid
xcvb VB VSS cap_cmim w=52u l=52u ; about 4 pF, so the charge of 14 latch inputs returning to VB as ZRX closes dips it by under 50 mV

* Estimate wire loads
xwirex X VSS cparasitic c=5f
xwirey Y VSS cparasitic c=5f
xwirepg PG VSS cparasitic c=10f
xwires S VSS cparasitic c=3f

.ends bias_core
