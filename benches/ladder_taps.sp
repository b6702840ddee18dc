ladder_taps: largest tap error, DC and at the latch edge with seven slices' gates on the taps

* Drive the references through their source resistance
vrefp refp_source 0 {vrefp}
rrefp refp_source refp 10
vrefn refn_source 0 {vrefn}
rrefn refn_source refn 10

xdut refp refn r1 r2 r3 r4 r5 r6 r7 0 ladder

* Supply the switches and hold the preamplifier outputs near their level
vdda vdda 0 {vdd}
vout out 0 {vdd - 0.4}

* Hold +100 mV on the hold nodes
vhp hp_source 0 {vcm + 0.05}
rhp hp_source hp 100
vhn hn_source 0 {vcm - 0.05}
rhn hn_source hn 100

* Clock the phases in the converter's order, CLK falling at 0 and rising at 2.5 ns
* The edges are those of the clockgen_phases bench at tt.
vzro zro_source 0 pulse(0 {vdd} 3.009n 50p 50p 0.809n 5n)
rzro zro_source zro 100
vzron zron_source 0 pulse({vdd} 0 3.07n 50p 50p 0.787n 5n)
rzron zron_source zron 100
vamp amp_source 0 pulse({vdd} 0 2.809n 50p 50p 1.16n 5n)
ramp amp_source amp 100
vampn ampn_source 0 pulse(0 {vdd} 2.836n 50p 50p 1.188n 5n)
rampn ampn_source ampn 100

* Preamplifier gates of one slice, with the schematic's switch and pair sizes
.subckt slice_gates HP HN RA RB VCM AMP AMPN ZRO ZRON OUT VDDA VSS
xsap1 HP AMPN GA VDDA sg13_lv_pmos w=2u l=0.13u
xsan1 HP AMP GA VSS sg13_lv_nmos w=1u l=0.13u
xsap2 RA AMPN GB VDDA sg13_lv_pmos w=2u l=0.13u
xsan2 RA AMP GB VSS sg13_lv_nmos w=1u l=0.13u
xsap3 RB AMPN GC VDDA sg13_lv_pmos w=2u l=0.13u
xsan3 RB AMP GC VSS sg13_lv_nmos w=1u l=0.13u
xsap4 HN AMPN GD VDDA sg13_lv_pmos w=2u l=0.13u
xsan4 HN AMP GD VSS sg13_lv_nmos w=1u l=0.13u
xszp1 VCM ZRON GA VDDA sg13_lv_pmos w=2u l=0.13u
xszn1 VCM ZRO GA VSS sg13_lv_nmos w=1u l=0.13u
xszp2 VCM ZRON GB VDDA sg13_lv_pmos w=2u l=0.13u
xszn2 VCM ZRO GB VSS sg13_lv_nmos w=1u l=0.13u
xszp3 VCM ZRON GC VDDA sg13_lv_pmos w=2u l=0.13u
xszn3 VCM ZRO GC VSS sg13_lv_nmos w=1u l=0.13u
xszp4 VCM ZRON GD VDDA sg13_lv_pmos w=2u l=0.13u
xszn4 VCM ZRO GD VSS sg13_lv_nmos w=1u l=0.13u
xma1 OUT GA SA VSS sg13_lv_nmos w=12u l=0.2u ng=2
xma2 OUT GB SA VSS sg13_lv_nmos w=12u l=0.2u ng=2
xmb1 OUT GC SB VSS sg13_lv_nmos w=12u l=0.2u ng=2
xmb2 OUT GD SB VSS sg13_lv_nmos w=12u l=0.2u ng=2
xna1 OUT GA OUT VSS sg13_lv_nmos w=6u l=0.2u
xna2 OUT GB OUT VSS sg13_lv_nmos w=6u l=0.2u
xnb1 OUT GC OUT VSS sg13_lv_nmos w=6u l=0.2u
xnb2 OUT GD OUT VSS sg13_lv_nmos w=6u l=0.2u
ita SA VSS 80u
itb SB VSS 80u
.ends slice_gates

* Load the taps as the converter does, R4 being every slice's common mode
xg1 hp hn r1 r7 r4 amp ampn zro zron out vdda 0 slice_gates
xg2 hp hn r2 r6 r4 amp ampn zro zron out vdda 0 slice_gates
xg3 hp hn r3 r5 r4 amp ampn zro zron out vdda 0 slice_gates
xg4 hp hn r4 r4 r4 amp ampn zro zron out vdda 0 slice_gates
xg5 hp hn r5 r3 r4 amp ampn zro zron out vdda 0 slice_gates
xg6 hp hn r6 r2 r4 amp ampn zro zron out vdda 0 slice_gates
xg7 hp hn r7 r1 r4 amp ampn zro zron out vdda 0 slice_gates

* Add the converter's estimated routes to the slices
xwr1 r1 0 cparasitic c=10f
xwr2 r2 0 cparasitic c=10f
xwr3 r3 0 cparasitic c=10f
xwr4 r4 0 cparasitic c=20f
xwr5 r5 0 cparasitic c=10f
xwr6 r6 0 cparasitic c=10f
xwr7 r7 0 cparasitic c=10f

.control
set num_threads=1
save v(refp_source) v(refn_source) v(refp) v(refn) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7)

* Take the DC error
echo "ladder_taps: operating point"
op
let span = v(refp_source) - v(refn_source)
let worst = 0
foreach k 1 2 3 4 5 6 7
  let error = 1000*abs(v(r$k) - v(refn_source) - $k*span/8)
  if error gt worst
    let worst = error
  end
end

* Check the taps' order, which a failed operating point would not keep
let taps = vector(9)
let taps[0] = v(refn)
foreach k 1 2 3 4 5 6 7
  let taps[$k] = v(r$k)
end
let taps[8] = v(refp)
let ordered = 1
let index = 1
while index lt 9
  if taps[index] le taps[index - 1]
    let ordered = 0
  end
  let index = index + 1
end
set dc_error = "$&worst"
set dc_ordered = "$&ordered"
echo "ladder_taps: DC error $dc_error mV, taps in order $dc_ordered"

* Read the taps at the latch edge, 0.65 ns after CLK falls, in the third and fourth periods
echo "ladder_taps: 4 clock periods"
tran 5p 20.5n
let span = v(refp_source)[0] - v(refn_source)[0]
let latched = 0
let found = 1
foreach edge 10.65n 15.65n
  foreach k 1 2 3 4 5 6 7
    let tap = -1
    meas tran tap find v(r$k) at=$edge > /dev/null
    if tap lt 0
      let found = 0
    end
    let error = 1000*abs(tap - v(refn_source)[0] - $k*span/8)
    if error gt latched
      let latched = error
    end
  end
end
echo "ladder_taps: at the latch edge $&latched mV"

* Print the larger, and nothing unless both runs solved
let result = $dc_error
if latched gt result
  let result = latched
end
if found eq 1
  if $dc_ordered eq 1
    echo "tap_error_mv = $&result"
  else
    echo "ladder_taps: the operating point has the taps out of order"
  end
else
  echo "ladder_taps: a tap could not be read at the latch edge"
end
.endc
.end
