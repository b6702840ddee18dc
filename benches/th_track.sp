th_track: the track-and-hold alone with its comparator inputs, hold error at the latch edge after full-scale steps

.param period=5n

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* clock, 2.5 ns of tracking every 5 ns
vclk clk_source 0 pulse(0 {vdd} 1n 50p 50p {period/2 - 50p} {period})
rclk clk_source clk 50

* drive every phase from the clock generator itself
.include $ROOT/cells/clockgen.spice
xclock clk trk trkn zrxn zro zron amp ampn latch_enable cko eqn vddd 0 clockgen

* steps of 0.4 V each period, 0.25 ns after CLK rises while the T/H still holds
vdiff diff 0 pulse(-0.2 0.2 {1n + period + 0.25n} 50p 50p {period - 50p} {2*period})
binp inp_source 0 v = {vcm} + v(diff)/2
binn inn_source 0 v = {vcm} - v(diff)/2
rinp inp_source inp 50
rinn inn_source inn 50

xdut inp inn hp hn trk trkn vdda 0 th

* ladder taps and common mode through the ladder's 216 ohm segments
vtap1 tap1_source 0 0.775
rtap1 tap1_source r1 190
vtap2 tap2_source 0 0.8
rtap2 tap2_source r2 325
vtap3 tap3_source 0 0.825
rtap3 tap3_source r3 405
vtap4 tap4_source 0 {vcm}
rtap4 tap4_source r4 430
vtap5 tap5_source 0 0.875
rtap5 tap5_source r5 405
vtap6 tap6_source 0 0.9
rtap6 tap6_source r6 325
vtap7 tap7_source 0 0.925
rtap7 tap7_source r7 190

* tail bias, 80 uA a tail as in the converter
ivbn vdda vbn_diode 40u
xdiode vbn_diode vbn_diode 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
rvbn vbn_diode vbn 1k

* comparator k's input network: switches, pairs, tails and loads as in its preamplifier
.subckt input_network HP HN RA RB VCM VBN AMP AMPN ZRO ZRON VDDA VSS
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
xma1 OUTN GA SA VSS sg13_lv_nmos w=12u l=0.2u ng=2
xma2 OUTP GB SA VSS sg13_lv_nmos w=12u l=0.2u ng=2
xmb1 OUTN GC SB VSS sg13_lv_nmos w=12u l=0.2u ng=2
xmb2 OUTP GD SB VSS sg13_lv_nmos w=12u l=0.2u ng=2
xna1 OUTP GA OUTP VSS sg13_lv_nmos w=6u l=0.2u
xna2 OUTN GB OUTN VSS sg13_lv_nmos w=6u l=0.2u
xnb1 OUTP GC OUTP VSS sg13_lv_nmos w=6u l=0.2u
xnb2 OUTN GD OUTN VSS sg13_lv_nmos w=6u l=0.2u
xmta SA VBN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2
xmtb SB VBN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2
xrlp VDDA OUTP VSS rppd w=1u l=14u b=0
xrln VDDA OUTN VSS rppd w=1u l=14u b=0
.ends input_network

* seven comparators on the hold nodes, with the route past them
xin1 hp hn r1 r7 r4 vbn amp ampn zro zron vdda 0 input_network
xin2 hp hn r2 r6 r4 vbn amp ampn zro zron vdda 0 input_network
xin3 hp hn r3 r5 r4 vbn amp ampn zro zron vdda 0 input_network
xin4 hp hn r4 r4 r4 vbn amp ampn zro zron vdda 0 input_network
xin5 hp hn r5 r3 r4 vbn amp ampn zro zron vdda 0 input_network
xin6 hp hn r6 r2 r4 vbn amp ampn zro zron vdda 0 input_network
xin7 hp hn r7 r1 r4 vbn amp ampn zro zron vdda 0 input_network
xwhp hp 0 cparasitic c=30f
xwhn hn 0 cparasitic c=30f

* load the other phases as the slices do
xload_zrxn zrxn 0 cparasitic c=150f
xload_le latch_enable 0 cparasitic c=150f
xload_eqn eqn 0 cparasitic c=100f
xload_cko cko 0 cparasitic c=20f

.control
set num_threads=1
save v(diff) v(trk) v(latch_enable) v(hp) v(hn) v(vddd)
echo "th_track: 9 clock periods"
tran 10p 47n
let half = 0.5*v(vddd)[length(v(vddd)) - 1]
let hold = v(hp) - v(hn)
let worst_up = 0
let worst_down = 0
let missed = 0

* judge eight sampling edges at the latch edge, rising steps before the even ones
let edge = 2
while edge <= 9
  let sample_time = 0
  meas tran sample_time when v(trk)=$&half fall=$&edge > /dev/null
  let latch_time = 0
  meas tran latch_time when v(latch_enable)=$&half rise=1 td=$&sample_time > /dev/null
  if sample_time lt 1e-9
    let missed = missed + 1
  end
  if latch_time lt sample_time
    let missed = missed + 1
  end
  meas tran held find hold at=$&latch_time > /dev/null
  meas tran target find v(diff) at=$&sample_time > /dev/null
  let signed_error = (held - target)*1e3
  echo "th_track: edge $&edge, target $&target V, error $&signed_error mV at LE"
  let error = abs(signed_error)
  if target gt 0
    if error gt worst_up
      let worst_up = error
    end
  else
    if error gt worst_down
      let worst_down = error
    end
  end
  let edge = edge + 1
end

* print no figure when an edge was not found, so a dead clock cannot pass
let worst = worst_up
if worst_down gt worst_up
  let worst = worst_down
end
if missed eq 0
  echo "th_track: rising steps $&worst_up mV, falling steps $&worst_down mV"
  echo "track_error_mv = $&worst"
else
  echo "th_track: $&missed clock edges missing"
end
.endc
.end
