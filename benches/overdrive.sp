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
xclock clk trk trkn zrxn zro zron amp ampn latch_enable cko eqn vddd 0 clockgen
xc7 hp hn r7 r1 r4 vb vbn amp ampn zro zron zrxn eqn latch_enable t7 vdda vddd 0 comparator
xwhp hp 0 cparasitic c=110f
xwhn hn 0 cparasitic c=110f
xwt7 t7 0 cparasitic c=10f

.control
set num_threads=1
save v(latch_enable) v(xc7.xlat.lp) v(xc7.xlat.ln) v(vddd)
tran 10p 85n
let supply = v(vddd)[length(v(vddd)) - 1]
let half = 0.5*supply
let full = 0.9*supply
let decided_up = v(xc7.xlat.lp) - v(xc7.xlat.ln)
let decided_down = v(xc7.xlat.ln) - v(xc7.xlat.lp)
let missed = 0

* time full level as the two nodes 0.9 of the supply apart, which puts the
* high one above 0.9 and the low one below 0.1 of the supply at once

* period 13 must decide 1: LP high and LN low
let edge_up = 0
meas tran edge_up when v(latch_enable)=$&half rise=14 > /dev/null
let full_up = 0
meas tran full_up when decided_up=$&full td=$&edge_up rise=1 > /dev/null
let resolve_up = (full_up - edge_up)*1e9
if edge_up lt 1e-9
  let missed = 1
end
if full_up lt edge_up
  let missed = 1
end

* period 15 must decide 0: LN high and LP low
let edge_down = 0
meas tran edge_down when v(latch_enable)=$&half rise=16 > /dev/null
let full_down = 0
meas tran full_down when decided_down=$&full td=$&edge_down rise=1 > /dev/null
let resolve_down = (full_down - edge_down)*1e9
if edge_down lt 1e-9
  let missed = 1
end
if full_down lt edge_down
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
