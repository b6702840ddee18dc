overdrive: 5 mV beyond threshold 7 after a full opposite decision
.param period=5n

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrefp refp_source 0 {vrefp}
rrefp refp_source refp 10
vrefn refn_source 0 {vrefn}
rrefn refn_source refn 10

* clock and trim
vclk clk_source 0 pulse(0 {vdd} 0 50p 50p {period/2 - 50p} {period})
rclk clk_source clk 50
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k

* -200 mV, then +155 mV; +200 mV, then +145 mV; each change 0.3 ns after CLK rises
vdiff diff 0 pwl(0 0 60.3n 0 60.35n -0.2 65.3n -0.2 65.35n 0.155 70.3n 0.155 70.35n 0.2
+ 75.3n 0.2 75.35n 0.145 80.3n 0.145)
binp inp_source 0 v = {vcm} + v(diff)/2
binn inn_source 0 v = {vcm} - v(diff)/2
rinp inp_source inp 50
rinn inn_source inn 50

* one slice with its shared blocks
xth inp inn hp hn trk trkn vdda 0 th
xladder refp refn r1 r2 r3 r4 r5 r6 r7 0 ladder
xbias trim0 trim1 trim2 vbn vb vdda 0 bias
xclock clk trk trkn zrxn zro zron amp ampn rstn lcn latch_enable len cko eqn vddd 0 clockgen
xc7 hp hn r7 r1 r4 vb vbn amp ampn zro zron zrxn eqn lcn latch_enable len rstn t7 vdda vddd 0 comparator
xwhp hp 0 cparasitic c=110f
xwhn hn 0 cparasitic c=110f
xwt7 t7 0 cparasitic c=10f

.control
set num_threads=1
save v(latch_enable) v(xc7.xlat.lp) v(xc7.xlat.ln) v(vddd)
tran 10p 85n
let supply = v(vddd)[length(v(vddd)) - 1]
let half = 0.5*supply
let high = 0.9*supply
let low = 0.1*supply
let missed = 0

* period 13 must decide 1: LP high and LN low
let edge_up = 0
meas tran edge_up when v(latch_enable)=$&half rise=14 > /dev/null
let lp_high = 0
let ln_low = 0
meas tran lp_high when v(xc7.xlat.lp)=$&high td=$&edge_up rise=1 > /dev/null
meas tran ln_low when v(xc7.xlat.ln)=$&low td=$&edge_up fall=1 > /dev/null
let resolve_up = 0
if lp_high gt ln_low
  let resolve_up = (lp_high - edge_up)*1e9
else
  let resolve_up = (ln_low - edge_up)*1e9
end
if edge_up lt 1e-9
  let missed = 1
end
if lp_high lt edge_up
  let missed = 1
end
if ln_low lt edge_up
  let missed = 1
end

* period 15 must decide 0: LN high and LP low
let edge_down = 0
meas tran edge_down when v(latch_enable)=$&half rise=16 > /dev/null
let ln_high = 0
let lp_low = 0
meas tran ln_high when v(xc7.xlat.ln)=$&high td=$&edge_down rise=1 > /dev/null
meas tran lp_low when v(xc7.xlat.lp)=$&low td=$&edge_down fall=1 > /dev/null
let resolve_down = 0
if ln_high gt lp_low
  let resolve_down = (ln_high - edge_down)*1e9
else
  let resolve_down = (lp_low - edge_down)*1e9
end
if edge_down lt 1e-9
  let missed = 1
end
if ln_high lt edge_down
  let missed = 1
end
if lp_low lt edge_down
  let missed = 1
end

* print the slower of the two, and nothing when an edge is missing
let resolve = resolve_up
if resolve_down gt resolve_up
  let resolve = resolve_down
end
if missed eq 0
  echo "resolve_ns = $&resolve"
end
.endc
.end
