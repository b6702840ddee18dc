* Track-and-hold

.subckt th VINP VINN HP HN TRK TRKN VDDA VSS
* positive side
* main switch: PMOS carries 0.75 to 0.95 V at 1.08 V; 40/0.13 is about 160 ohm at tt
xmpp VINP TRKN HP VDDA sg13_lv_pmos w=40u l=0.13u ng=8
* NMOS at the PMOS width so the two overlap kicks cancel
xmnp VINP TRK HP VSS sg13_lv_nmos w=40u l=0.13u ng=8
* quarter-size dummies in counter phase take back the channel charge that
* reaches the hold node: through the 50 ohm source most of it leaves by the
* input, and half-size dummies took 0.5 % more gain (-4.02 % at ff_cold in
* the model's hold deck in the clean-clone run of 6cef27b, against -3.48 % with
* these dummies in a signoff sim of convert on that tree; extracted blocks)
xmdpp HP TRK HP VDDA sg13_lv_pmos w=10u l=0.13u ng=2
xmdnp HP TRKN HP VSS sg13_lv_nmos w=10u l=0.13u ng=2
* 1 pF: comparator gates stay under 12 percent of it; kT/C is 64 uV
xchp HP VSS cap_cmim w=25.8u l=25.8u

* negative side
xmpn VINN TRKN HN VDDA sg13_lv_pmos w=40u l=0.13u ng=8
xmnn VINN TRK HN VSS sg13_lv_nmos w=40u l=0.13u ng=8
xmdpn HN TRK HN VDDA sg13_lv_pmos w=10u l=0.13u ng=2
xmdnn HN TRKN HN VSS sg13_lv_nmos w=10u l=0.13u ng=2
xchn HN VSS cap_cmim w=25.8u l=25.8u
.ends th
