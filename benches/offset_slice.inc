* One comparator slice on a slow ramp across its threshold
.param period=5n settle=30n conversions=48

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

* ramp of 1.25 mV a conversion from low to high
vdiff diff 0 pwl(0 {low} {settle} {low} {settle + conversions*period} {high})
binp inp_source 0 v = {vcm} + v(diff)/2
binn inn_source 0 v = {vcm} - v(diff)/2
rinp inp_source inp 50
rinn inn_source inn 50

* shared blocks
xth inp inn hp hn trk trkn vdda 0 th
xladder refp refn r1 r2 r3 r4 r5 r6 r7 0 ladder
xbias trim0 trim1 trim2 vbn vb vdda 0 bias
xclock clk trk trkn zrxn zro zron amp ampn latch_enable cko eqn vddd 0 clockgen
* the six other slices, as gate loads on the hold nodes
xwhp hp 0 cparasitic c=110f
xwhn hn 0 cparasitic c=110f
xwt decision 0 cparasitic c=10f
