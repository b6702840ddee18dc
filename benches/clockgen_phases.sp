Clock generator phases and power

* supply the block
vddd vddd 0 {vdd}
vss vss 0 0

* drive CLK through 50 ohm with 50 ps edges at 200 MHz
vclock clock_source 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
rclock clock_source clk 50

xdut clk trk trkn zrxn zro zron amp ampn rstn lcn le len cko eqn vddd vss clockgen

* load each phase with its seven slices and wire
xload_trk trk 0 cparasitic c=250f
xload_trkn trkn 0 cparasitic c=250f
xload_zrxn zrxn 0 cparasitic c=150f
xload_zro zro 0 cparasitic c=150f
xload_zron zron 0 cparasitic c=150f
xload_amp amp 0 cparasitic c=150f
xload_ampn ampn 0 cparasitic c=150f
xload_rstn rstn 0 cparasitic c=150f
xload_lcn lcn 0 cparasitic c=150f
xload_le le 0 cparasitic c=150f
xload_len len 0 cparasitic c=150f
xload_cko cko 0 cparasitic c=20f
xload_eqn eqn 0 cparasitic c=100f

.options method=gear reltol=1e-4

.control
save vddd clk trk trkn zrxn zro zron amp ampn rstn lcn le len cko eqn vddd#branch
echo "running five clock periods"
tran 1p 25n 0 5p

* find mid-rail and the third clock period
meas tran supply avg v(vddd) from=1n to=2n > /dev/null
let half = supply/2
meas tran clock_fall when v(clk)=$&half fall=3 > /dev/null
meas tran clock_rise when v(clk)=$&half rise=1 td=$&clock_fall > /dev/null
meas tran clock_next when v(clk)=$&half fall=1 td=$&clock_rise > /dev/null

* time the edges after CLK falls
meas tran at_zrxn_rise when v(zrxn)=$&half rise=1 td=$&clock_fall > /dev/null
meas tran at_zro_fall when v(zro)=$&half fall=1 td=$&clock_fall > /dev/null
meas tran at_zron_rise when v(zron)=$&half rise=1 td=$&clock_fall > /dev/null
meas tran at_amp_rise when v(amp)=$&half rise=1 td=$&clock_fall > /dev/null
meas tran at_ampn_fall when v(ampn)=$&half fall=1 td=$&clock_fall > /dev/null
meas tran at_rstn_rise when v(rstn)=$&half rise=1 td=$&clock_fall > /dev/null
meas tran at_lcn_fall when v(lcn)=$&half fall=1 td=$&clock_fall > /dev/null
meas tran at_lcn_rise when v(lcn)=$&half rise=1 td=$&clock_fall > /dev/null
meas tran at_le_rise when v(le)=$&half rise=1 td=$&clock_fall > /dev/null
meas tran at_len_fall when v(len)=$&half fall=1 td=$&clock_fall > /dev/null
meas tran at_trk_fall when v(trk)=$&half fall=1 td=$&clock_fall > /dev/null
meas tran at_trkn_rise when v(trkn)=$&half rise=1 td=$&clock_fall > /dev/null
meas tran at_eqn_fall when v(eqn)=$&half fall=1 td=$&clock_fall > /dev/null

* time the edges after CLK rises
meas tran at_amp_fall when v(amp)=$&half fall=1 td=$&clock_rise > /dev/null
meas tran at_ampn_rise when v(ampn)=$&half rise=1 td=$&clock_rise > /dev/null
meas tran at_zrxn_fall when v(zrxn)=$&half fall=1 td=$&clock_rise > /dev/null
meas tran at_zro_rise when v(zro)=$&half rise=1 td=$&clock_rise > /dev/null
meas tran at_zron_fall when v(zron)=$&half fall=1 td=$&clock_rise > /dev/null
meas tran at_rstn_fall when v(rstn)=$&half fall=1 td=$&clock_rise > /dev/null
meas tran at_le_fall when v(le)=$&half fall=1 td=$&clock_rise > /dev/null
meas tran at_len_rise when v(len)=$&half rise=1 td=$&clock_rise > /dev/null
meas tran at_trk_rise when v(trk)=$&half rise=1 td=$&clock_rise > /dev/null
meas tran at_trkn_fall when v(trkn)=$&half fall=1 td=$&clock_rise > /dev/null
meas tran at_cko_rise when v(cko)=$&half rise=1 td=$&clock_rise > /dev/null
meas tran at_eqn_rise when v(eqn)=$&half rise=1 td=$&clock_rise > /dev/null

* average the supply current over two whole periods
let power_start = clock_fall
let power_stop = clock_fall + 2*(clock_next - clock_fall)
meas tran supply_current avg vddd#branch from=$&power_start to=$&power_stop > /dev/null

* refer each edge to the CLK edge it follows, in ns
let zrxn_rise_ns = (at_zrxn_rise - clock_fall)*1e9
let zro_fall_ns = (at_zro_fall - clock_fall)*1e9
let zron_rise_ns = (at_zron_rise - clock_fall)*1e9
let amp_rise_ns = (at_amp_rise - clock_fall)*1e9
let ampn_fall_ns = (at_ampn_fall - clock_fall)*1e9
let rstn_rise_ns = (at_rstn_rise - clock_fall)*1e9
let lcn_fall_ns = (at_lcn_fall - clock_fall)*1e9
let lcn_rise_ns = (at_lcn_rise - clock_fall)*1e9
let le_rise_ns = (at_le_rise - clock_fall)*1e9
let len_fall_ns = (at_len_fall - clock_fall)*1e9
let trk_fall_ns = (at_trk_fall - clock_fall)*1e9
let trkn_rise_ns = (at_trkn_rise - clock_fall)*1e9
let amp_fall_ns = (at_amp_fall - clock_rise)*1e9
let ampn_rise_ns = (at_ampn_rise - clock_rise)*1e9
let zrxn_fall_ns = (at_zrxn_fall - clock_rise)*1e9
let zro_rise_ns = (at_zro_rise - clock_rise)*1e9
let zron_fall_ns = (at_zron_fall - clock_rise)*1e9
let rstn_fall_ns = (at_rstn_fall - clock_rise)*1e9
let le_fall_ns = (at_le_fall - clock_rise)*1e9
let len_rise_ns = (at_len_rise - clock_rise)*1e9
let trk_rise_ns = (at_trk_rise - clock_rise)*1e9
let trkn_fall_ns = (at_trkn_fall - clock_rise)*1e9
let cko_rise_ns = (at_cko_rise - clock_rise)*1e9
let eqn_fall_ns = (at_eqn_fall - clock_fall)*1e9
let eqn_rise_ns = (at_eqn_rise - clock_rise)*1e9
let trk_high_ns = (clock_next - clock_rise)*1e9 + trk_fall_ns - trk_rise_ns

* count a switch pair as closed once either gate has crossed and as open
* only once both have; count the latch as enabled or stopped at its first gate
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
let le_on = le_rise_ns
if len_fall_ns < le_on
  let le_on = len_fall_ns
end
let le_off = le_fall_ns
if len_rise_ns < le_off
  let le_off = len_rise_ns
end

* the latch window, from LE on after CLK falls to LE off after CLK rises, and
* the reset, from RSTN falling after CLK rises to its release after the next fall
let le_window_ns = (clock_rise - clock_fall)*1e9 + le_off - le_on
let reset_ns = (clock_next - clock_rise)*1e9 - rstn_fall_ns + rstn_rise_ns

* take the margin of each required order, positive when it holds
let zrx_zro_margin_ns = zro_start_open - zrxn_rise_ns
let zro_amp_margin_ns = amp_close - zro_open
let rst_lc_margin_ns = lcn_fall_ns - rstn_rise_ns
let amp_trk_margin_ns = trk_fall_ns - amp_close
let lc_le_margin_ns = le_on - lcn_rise_ns
let trk_le_margin_ns = le_on - trk_fall_ns
let le_rst_margin_ns = rstn_fall_ns - le_off
let amp_zro_margin_ns = zro_close - amp_open
let amp_zrx_margin_ns = zrxn_fall_ns - amp_open
let le_cko_margin_ns = cko_rise_ns - le_off
let lc_eq_margin_ns = eqn_fall_ns - lcn_rise_ns
let zro_eq_margin_ns = eqn_rise_ns - zro_close
let order_margin_ns = zrx_zro_margin_ns
foreach margin zro_amp_margin_ns rst_lc_margin_ns amp_trk_margin_ns lc_le_margin_ns trk_le_margin_ns le_rst_margin_ns amp_zro_margin_ns amp_zrx_margin_ns le_cko_margin_ns lc_eq_margin_ns zro_eq_margin_ns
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
print zrxn_rise_ns zro_fall_ns zron_rise_ns amp_rise_ns ampn_fall_ns rstn_rise_ns lcn_fall_ns
print trk_fall_ns trkn_rise_ns lcn_rise_ns le_rise_ns len_fall_ns
print amp_fall_ns ampn_rise_ns zrxn_fall_ns zro_rise_ns zron_fall_ns
print rstn_fall_ns le_fall_ns len_rise_ns trk_rise_ns trkn_fall_ns cko_rise_ns trk_high_ns
print zrx_zro_margin_ns zro_amp_margin_ns rst_lc_margin_ns amp_trk_margin_ns lc_le_margin_ns trk_le_margin_ns
print le_rst_margin_ns amp_zro_margin_ns amp_zrx_margin_ns le_cko_margin_ns
print le_window_ns reset_ns
print eqn_fall_ns eqn_rise_ns lc_eq_margin_ns zro_eq_margin_ns
print order_margin_ns trk_skew_ps power_mw
.endc

.end
