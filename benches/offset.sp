offset: comparator 7 threshold after cancellation, trim code 0
.param period=5n settle=60n conversions=64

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

* ramp of about 1 mV a conversion across the +150 mV threshold
vdiff diff 0 pwl(0 0.12 {settle} 0.12 {settle + conversions*period} 0.18)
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
* the six other slices, as gate loads on the hold nodes
xwhp hp 0 cparasitic c=110f
xwhn hn 0 cparasitic c=110f
xwt7 t7 0 cparasitic c=10f

.control
set num_threads=1
save v(diff) v(trk) v(cko) v(t7)
tran 50p 385n
wrdata threshold.txt v(diff) v(trk) v(cko) v(t7)
.endc
.end
