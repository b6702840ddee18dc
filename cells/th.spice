* Track-and-hold

.subckt th VINP VINN HP HN TRK TRKN VDDA VSS
* positive side
* main switch: PMOS carries 0.75 to 0.95 V at 1.08 V; 80/0.13 is about 80 ohm at
* tt, so the hold nodes recover from the comparator gates' charge before the sample
xmpp VINP TRKN HP VDDA sg13_lv_pmos w=80u l=0.13u ng=4
* NMOS at the PMOS width so the two overlap kicks cancel
xmnp VINP TRK HP VSS sg13_lv_nmos w=80u l=0.13u ng=4
* half-size dummies in counter phase take back the half of the channel charge
* that reaches the hold node
xmdpp HP TRK HP VDDA sg13_lv_pmos w=40u l=0.13u ng=2
xmdnp HP TRKN HP VSS sg13_lv_nmos w=40u l=0.13u ng=2
* 1 pF: when AMP closes, 0.94 ns (ss_hot) or more before the sample with a
* 50 % clock at 200 MS/s, seven comparators' gates take 11 to 13 percent of
* the hold nodes' charge (charge sharing with the switches open, th_track's
* input networks, every locked corner)
xchp HP VSS cap_cmim w=25.8u l=25.8u

* negative side
xmpn VINN TRKN HN VDDA sg13_lv_pmos w=80u l=0.13u ng=4
xmnn VINN TRK HN VSS sg13_lv_nmos w=80u l=0.13u ng=4
xmdpn HN TRK HN VDDA sg13_lv_pmos w=40u l=0.13u ng=2
xmdnn HN TRKN HN VSS sg13_lv_nmos w=40u l=0.13u ng=2
xchn HN VSS cap_cmim w=25.8u l=25.8u
.ends th
