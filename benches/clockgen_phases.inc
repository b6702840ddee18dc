* Clock generator phase measurement at one period and duty cycle

* supply the block
vddd vddd 0 {vdd}
vss vss 0 0

* drive CLK through 50 ohm with 50 ps edges
vclock clock_source 0 pulse(0 {vdd} 1n 50p 50p {high - 50p} {period})
rclock clock_source clk 50

xdut clk trk trkn zrxn zro zron amp ampn le cko eqn vddd vss clockgen

* load each phase with the gates it drives in the converter and a wire
* The switch loads sit with source and drain at the common mode, as in the
* converter, where the gate charge of a switch depends on its channel.
vmid mid 0 0.85
xtrk_n trk mid mid 0 sg13_lv_nmos w=160u l=0.13u ng=16
xtrk_p trk mid mid vddd sg13_lv_pmos w=80u l=0.13u ng=8
xtrkn_p trkn mid mid vddd sg13_lv_pmos w=160u l=0.13u ng=16
xtrkn_n trkn mid mid 0 sg13_lv_nmos w=80u l=0.13u ng=8
xamp_n amp mid mid 0 sg13_lv_nmos w=28u l=0.13u ng=28
xampn_p ampn mid mid vddd sg13_lv_pmos w=56u l=0.13u ng=28
xzro_n zro mid mid 0 sg13_lv_nmos w=28u l=0.13u ng=28
xzron_p zron mid mid vddd sg13_lv_pmos w=56u l=0.13u ng=28
xzrxn_p zrxn mid mid vddd sg13_lv_pmos w=56u l=0.13u ng=14
xeqn_p eqn mid mid vddd sg13_lv_pmos w=21u l=0.13u ng=7
xle_tail le 0 0 0 sg13_lv_nmos w=14u l=1u ng=14
xle_precharge le vddd vddd vddd sg13_lv_pmos w=28u l=0.13u ng=28
xwire_trk trk 0 cparasitic c=20f
xwire_trkn trkn 0 cparasitic c=20f
xwire_zrxn zrxn 0 cparasitic c=30f
xwire_zro zro 0 cparasitic c=30f
xwire_zron zron 0 cparasitic c=30f
xwire_amp amp 0 cparasitic c=30f
xwire_ampn ampn 0 cparasitic c=30f
xwire_le le 0 cparasitic c=30f
xwire_eqn eqn 0 cparasitic c=30f
xload_cko cko 0 cparasitic c=20f

.options method=gear reltol=1e-4
.csparam period={period}

.control
save vddd clk trk trkn zrxn zro zron amp ampn le cko eqn vddd#branch
echo "running five clock periods"
let stop = 1n + 5*period
tran 1p $&stop 0 5p

* find mid-rail and the third clock period
meas tran supply avg v(vddd) from=1n to=2n > /dev/null
let half = supply/2
meas tran clock_fall when v(clk)=$&half fall=3 > /dev/null
meas tran clock_rise when v(clk)=$&half rise=1 td=$&clock_fall > /dev/null
meas tran clock_next when v(clk)=$&half fall=1 td=$&clock_rise > /dev/null

* time the edges after CLK rises: latch off, zeroing on, tracking on
meas tran at_le_fall when v(le)=$&half fall=1 td=$&clock_rise > /dev/null
meas tran at_amp_fall when v(amp)=$&half fall=1 td=$&clock_rise > /dev/null
meas tran at_ampn_rise when v(ampn)=$&half rise=1 td=$&clock_rise > /dev/null
meas tran at_zrxn_fall when v(zrxn)=$&half fall=1 td=$&clock_rise > /dev/null
meas tran at_zro_rise when v(zro)=$&half rise=1 td=$&clock_rise > /dev/null
meas tran at_zron_fall when v(zron)=$&half fall=1 td=$&clock_rise > /dev/null
meas tran at_eqn_fall when v(eqn)=$&half fall=1 td=$&clock_rise > /dev/null
meas tran at_eqn_rise when v(eqn)=$&half rise=1 td=$&at_eqn_fall > /dev/null
meas tran at_trk_rise when v(trk)=$&half rise=1 td=$&clock_rise > /dev/null
meas tran at_trkn_fall when v(trkn)=$&half fall=1 td=$&clock_rise > /dev/null
meas tran at_cko_rise when v(cko)=$&half rise=1 td=$&clock_rise > /dev/null

* time the end of zeroing, within the high half
meas tran at_zrxn_rise when v(zrxn)=$&half rise=1 td=$&at_zrxn_fall > /dev/null
meas tran at_zro_fall when v(zro)=$&half fall=1 td=$&at_zro_rise > /dev/null
meas tran at_zron_rise when v(zron)=$&half rise=1 td=$&at_zron_fall > /dev/null
meas tran at_amp_rise when v(amp)=$&half rise=1 td=$&at_amp_fall > /dev/null
meas tran at_ampn_fall when v(ampn)=$&half fall=1 td=$&at_ampn_rise > /dev/null

* time the sample and the latch edge after CLK falls
meas tran at_trk_fall when v(trk)=$&half fall=1 td=$&clock_next > /dev/null
meas tran at_trkn_rise when v(trkn)=$&half rise=1 td=$&clock_next > /dev/null
meas tran at_le_rise when v(le)=$&half rise=1 td=$&clock_next > /dev/null
meas tran clock_after when v(clk)=$&half rise=1 td=$&clock_next > /dev/null

* find the lowest EQN while the latch has its input, from LE rising to CLK rising
meas tran eqn_low_min min v(eqn) from=$&at_le_rise to=$&clock_after > /dev/null

* average the supply current over two whole periods
let power_start = clock_fall
let power_stop = clock_fall + 2*(clock_next - clock_fall)
meas tran supply_current avg vddd#branch from=$&power_start to=$&power_stop > /dev/null

* refer each edge to the CLK edge it follows, in ns
let high_ns = (clock_next - clock_rise)*1e9
let low_ns = (clock_rise - clock_fall)*1e9
let le_fall_ns = (at_le_fall - clock_rise)*1e9
let amp_fall_ns = (at_amp_fall - clock_rise)*1e9
let ampn_rise_ns = (at_ampn_rise - clock_rise)*1e9
let zrxn_fall_ns = (at_zrxn_fall - clock_rise)*1e9
let zro_rise_ns = (at_zro_rise - clock_rise)*1e9
let zron_fall_ns = (at_zron_fall - clock_rise)*1e9
let eqn_fall_ns = (at_eqn_fall - clock_rise)*1e9
let eqn_rise_ns = (at_eqn_rise - clock_rise)*1e9
let trk_rise_ns = (at_trk_rise - clock_rise)*1e9
let trkn_fall_ns = (at_trkn_fall - clock_rise)*1e9
let cko_rise_ns = (at_cko_rise - clock_rise)*1e9
let zrxn_rise_ns = (at_zrxn_rise - clock_rise)*1e9
let zro_fall_ns = (at_zro_fall - clock_rise)*1e9
let zron_rise_ns = (at_zron_rise - clock_rise)*1e9
let amp_rise_ns = (at_amp_rise - clock_rise)*1e9
let ampn_fall_ns = (at_ampn_fall - clock_rise)*1e9
let trk_fall_ns = (at_trk_fall - clock_next)*1e9
let trkn_rise_ns = (at_trkn_rise - clock_next)*1e9
let le_rise_ns = (at_le_rise - clock_next)*1e9
let trk_high_ns = high_ns + trk_fall_ns - trk_rise_ns

* count a switch pair as closed once either gate has crossed and as open
* only once both have
let zro_open = zro_fall_ns
if zron_rise_ns > zro_open
  let zro_open = zron_rise_ns
end
let zro_start_open = zro_fall_ns
if zron_rise_ns < zro_start_open
  let zro_start_open = zron_rise_ns
end
let zro_close = zro_rise_ns
if zron_fall_ns < zro_close
  let zro_close = zron_fall_ns
end
let amp_close = amp_rise_ns
if ampn_fall_ns < amp_close
  let amp_close = ampn_fall_ns
end
let amp_open = amp_fall_ns
if ampn_rise_ns > amp_open
  let amp_open = ampn_rise_ns
end
let amp_open_start = amp_fall_ns
if ampn_rise_ns < amp_open_start
  let amp_open_start = ampn_rise_ns
end

* time the latch window, the zeroing, the recovery and the precharge
* The latch input ends when EQN, AMP or ZRX first changes after CLK rises.
* The hold nodes recover from the comparator gates' charge from AMP closing
* to the sample.
let input_end = eqn_fall_ns
if amp_open_start < input_end
  let input_end = amp_open_start
end
if zrxn_fall_ns < input_end
  let input_end = zrxn_fall_ns
end
let le_window_ns = low_ns + le_fall_ns - le_rise_ns
let latch_input_ns = low_ns + input_end - le_rise_ns
let zeroing_ns = zrxn_rise_ns - zro_close
let recovery_ns = high_ns + trk_fall_ns - amp_close
let precharge_ns = high_ns + le_rise_ns - le_fall_ns

* take the margin of each required order, positive when it holds
* The precharge needs 0.3 ns, ten time constants of its 1 um devices on the
* latch nodes at the slow corner. LE must fall before ZRX closes, because an
* enabled latch holds its inputs below VB, and before AMP closes on the next
* sample. The track-and-hold may start tracking only once LE has fallen, or
* a latch still deciding would see the next input.
let track_start = trk_rise_ns
if trkn_fall_ns < track_start
  let track_start = trkn_fall_ns
end
let le_amp_margin_ns = amp_close - le_fall_ns
let le_trk_margin_ns = track_start - le_fall_ns
let le_zrx_margin_ns = zrxn_fall_ns - le_fall_ns
let amp_zro_margin_ns = zro_close - amp_open
let amp_zrx_margin_ns = zrxn_fall_ns - amp_open
let zro_eq_margin_ns = eqn_rise_ns - zro_close
let zrx_zro_margin_ns = zro_start_open - zrxn_rise_ns
let zro_amp_margin_ns = amp_close - zro_open
let amp_trk_margin_ns = recovery_ns
let trk_le_margin_ns = le_rise_ns - trk_fall_ns
let le_cko_margin_ns = cko_rise_ns - le_fall_ns
let cko_le_margin_ns = high_ns + le_rise_ns - cko_rise_ns
let precharge_margin_ns = precharge_ns - 0.3
let order_margin_ns = le_amp_margin_ns
foreach margin le_zrx_margin_ns le_trk_margin_ns amp_zro_margin_ns amp_zrx_margin_ns zro_eq_margin_ns zrx_zro_margin_ns zro_amp_margin_ns amp_trk_margin_ns trk_le_margin_ns le_cko_margin_ns cko_le_margin_ns precharge_margin_ns
  if $margin < order_margin_ns
    let order_margin_ns = $margin
  end
end

* compare TRK and TRKN at both edges
let skew_fall = abs(trkn_rise_ns - trk_fall_ns)*1e3
let skew_rise = abs(trkn_fall_ns - trk_rise_ns)*1e3
let trk_skew_ps = skew_fall
if skew_rise > trk_skew_ps
  let trk_skew_ps = skew_rise
end

let power_mw = -supply_current*supply*1e3

echo "edges of clock period 3 measured"
print le_fall_ns amp_fall_ns ampn_rise_ns zrxn_fall_ns zro_rise_ns zron_fall_ns eqn_fall_ns eqn_rise_ns
print trk_rise_ns trkn_fall_ns cko_rise_ns
print zrxn_rise_ns zro_fall_ns zron_rise_ns amp_rise_ns ampn_fall_ns
print trk_fall_ns trkn_rise_ns le_rise_ns trk_high_ns
print le_amp_margin_ns le_zrx_margin_ns le_trk_margin_ns amp_zro_margin_ns amp_zrx_margin_ns zro_eq_margin_ns
print zrx_zro_margin_ns zro_amp_margin_ns amp_trk_margin_ns trk_le_margin_ns le_cko_margin_ns cko_le_margin_ns precharge_margin_ns
print latch_input_ns le_window_ns zeroing_ns recovery_ns precharge_ns
* EQN must stay high while the latch has its input
if eqn_low_min < half
  echo "EQN fell before CLK rose"
else
  print order_margin_ns
end
print trk_skew_ps power_mw
.endc
