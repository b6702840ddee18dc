latch_gain: gain from the hold nodes to the latch inputs, comparators 4 and 7
* the converter with its encoder as pin loads, because this deck reads no code
.param encoder_cosim=0
.include $ROOT/cells/flash.spice
.param period=5n

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrefp refp_source 0 {vrefp}
rrefp refp_source refp 10
vrefn refn_source 0 {vrefn}
rrefn refn_source refn 10

* clock, reset and trim
vclk clk_source 0 pulse(0 {vdd} 0 50p 50p {period/2 - 50p} {period})
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 20n 0 20.05n {vdd})
rrst rst_source rst_n 1k
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k

* -5 and +5 mV about threshold 4, then 145 and 155 mV about threshold 7, one period each
vdiff diff 0 pwl(0 0 40.3n 0 40.35n -0.005 45.3n -0.005 45.35n 0.005 50.3n 0.005 50.35n 0.145
+ 55.3n 0.145 55.35n 0.155 60.3n 0.155)
binp inp_source 0 v = {vcm} + v(diff)/2
binn inn_source 0 v = {vcm} - v(diff)/2
rinp inp_source inp 50
rinn inn_source inn 50

xadc inp inn refp refn clk trim0 trim1 trim2 rst_n d0 d1 d2 vdda vddd 0 flash
cd0 d0 0 20f
cd1 d1 0 20f
cd2 d2 0 20f

.control
set num_threads=1
save v(vdda) v(xadc.le) v(xadc.hp) v(xadc.hn) v(xadc.xc4.xp) v(xadc.xc4.xn) v(xadc.xc7.xp) v(xadc.xc7.xn)
tran 10p 61n
let start = 0.3*v(vdda)[length(v(vdda)) - 1]
let hold = v(xadc.hp) - v(xadc.hn)
let latch4 = v(xadc.xc4.xp) - v(xadc.xc4.xn)
let latch7 = v(xadc.xc7.xp) - v(xadc.xc7.xn)

* read both as LE starts to rise in periods 8 to 11, before the tail conducts
meas tran open8 when v(xadc.le)=$&start rise=9 > /dev/null
meas tran open9 when v(xadc.le)=$&start rise=10 > /dev/null
meas tran open10 when v(xadc.le)=$&start rise=11 > /dev/null
meas tran open11 when v(xadc.le)=$&start rise=12 > /dev/null
meas tran hold8 find hold at=$&open8 > /dev/null
meas tran hold9 find hold at=$&open9 > /dev/null
meas tran hold10 find hold at=$&open10 > /dev/null
meas tran hold11 find hold at=$&open11 > /dev/null
meas tran latch4_low find latch4 at=$&open8 > /dev/null
meas tran latch4_high find latch4 at=$&open9 > /dev/null
meas tran latch7_low find latch7 at=$&open10 > /dev/null
meas tran latch7_high find latch7 at=$&open11 > /dev/null
let gain4 = (latch4_high - latch4_low)/(hold9 - hold8)
let gain7 = (latch7_high - latch7_low)/(hold11 - hold10)
print gain4 gain7
.endc
.end
