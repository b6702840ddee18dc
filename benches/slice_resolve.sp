slice_resolve: one comparator slice, 5 mV beyond threshold 7 after a full opposite decision

* Supply the slice
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* Feed comparator 7's taps and the common mode through ladder-like impedances
vra ra_source 0 0.925
rra ra_source ra 200
vrb rb_source 0 0.775
rrb rb_source rb 200
vvcm vcm_source 0 {vcm}
rvcm vcm_source vcm 430

* Follow the bias divider for VB, at 0.78 of the supply
vvb vb_source 0 {0.78*vdd}
rvb vb_source vb 1k

* Mirror 40 uA into VBN, so that each tail carries 80 uA
ivbn vdda vbn_diode 40u
xdiode vbn_diode vbn_diode 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
rvbn vbn_diode vbn 1k

* Clock the phases in the converter's order, CLK falling at 0 and rising at 2.5 ns
* The edges are those of the clockgen_phases bench at tt.
vzrxn zrxn_source 0 pulse({vdd} 0 2.986n 50p 50p 0.791n 5n)
rzrxn zrxn_source zrxn 100
vzro zro_source 0 pulse(0 {vdd} 3.009n 50p 50p 0.809n 5n)
rzro zro_source zro 100
vzron zron_source 0 pulse({vdd} 0 3.07n 50p 50p 0.787n 5n)
rzron zron_source zron 100
vamp amp_source 0 pulse({vdd} 0 2.809n 50p 50p 1.16n 5n)
ramp amp_source amp 100
vampn ampn_source 0 pulse(0 {vdd} 2.836n 50p 50p 1.188n 5n)
rampn ampn_source ampn 100
veqn eqn_source 0 pulse({vdd} 0 3.027n 50p 50p 0.101n 5n)
reqn eqn_source eqn 100
vle le_source 0 pulse(0 {vdd} 0.629n 50p 50p 2.118n 5n)
rle le_source latch_enable 100

* Hold 0, -200, +155, +200 and +145 mV, each from 0.3 ns after CLK rises
vdiff diff 0 pwl(0 0 12.8n 0 12.85n -0.2 17.8n -0.2 17.85n 0.155 22.8n 0.155 22.85n 0.2
+ 27.8n 0.2 27.85n 0.145 36n 0.145)
bhp hp_source 0 v = {vcm} + v(diff)/2
bhn hn_source 0 v = {vcm} - v(diff)/2
rhp hp_source hp 100
rhn hn_source hn 100

xdut hp hn ra rb vcm vb vbn amp ampn zro zron zrxn eqn latch_enable t vdda vddd 0 comparator
xloadt t 0 cparasitic c=10f

.control
set num_threads=1
save v(latch_enable) v(xdut.xlat.lp) v(xdut.xlat.ln) v(vddd)
echo "slice_resolve: 7 clock periods"
tran 10p 36n
let supply = v(vddd)[length(v(vddd)) - 1]
let half = 0.5*supply
let full = 0.9*supply
let window = 2.5e-9
let decided_up = v(xdut.xlat.lp) - v(xdut.xlat.ln)
let decided_down = v(xdut.xlat.ln) - v(xdut.xlat.lp)
let missed = 0

* Judge each decision within its own latch window, since a wrong one would
* reach full level only in a later period.

* Time period 5, +155 mV: LP high and LN low
let edge_up = 0
meas tran edge_up when v(latch_enable)=$&half rise=5 > /dev/null
let full_up = 0
meas tran full_up when decided_up=$&full td=$&edge_up rise=1 > /dev/null
let resolve_up = (full_up - edge_up)*1e9
if edge_up lt 1e-9
  let missed = 1
end
if full_up lt edge_up
  let missed = 1
end
if full_up gt edge_up + window
  let missed = 1
end

* Time period 7, +145 mV: LN high and LP low
let edge_down = 0
meas tran edge_down when v(latch_enable)=$&half rise=7 > /dev/null
let full_down = 0
meas tran full_down when decided_down=$&full td=$&edge_down rise=1 > /dev/null
let resolve_down = (full_down - edge_down)*1e9
if edge_down lt 1e-9
  let missed = 1
end
if full_down lt edge_down
  let missed = 1
end
if full_down gt edge_down + window
  let missed = 1
end

* Print the slower, and nothing when a decision or an edge is missing
let resolve = resolve_up
if resolve_down gt resolve_up
  let resolve = resolve_down
end
if missed eq 0
  echo "resolve_ns = $&resolve"
else
  echo "slice_resolve: a decision is wrong or an edge is missing"
end
.endc
.end
