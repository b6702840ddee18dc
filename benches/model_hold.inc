* Track-and-hold step in the converter, for the converter model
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
vrst rst_source 0 pwl(0 0 10n 0 10.05n {vdd})
rrst rst_source rst_n 1k
.include $ROOT/benches/trim_pins.inc

* full-scale levels, two conversions each, changing 0.3 ns after CLK rises
* The seven comparators load the hold nodes as in the converter, because
* the charge their gates take when AMP closes is part of the hold error.
vstep step 0 pulse(-0.2 0.2 30.3n 50p 50p {2*period - 50p} {4*period})
binp inp_source 0 v = {vcm} + v(step)/2
binn inn_source 0 v = {vcm} - v(step)/2
rinp inp_source inp 50
rinn inn_source inn 50

xadc inp inn refp refn clk trim0 trim1 trim2 rst_n d0 d1 d2 vdda vddd 0 flash
cd0 d0 0 20f
cd1 d1 0 20f
cd2 d2 0 20f

.control
set num_threads=1
save v(clk) v(xadc.trk) v(xadc.amp) v(xadc.cko) v(vddd) v(step) v(xadc.hp) v(xadc.hn)
tran 50p 71n
wrdata hold.txt v(clk) v(xadc.trk) v(xadc.amp) v(xadc.cko) v(vddd) v(step) v(xadc.hp) v(xadc.hn)
.endc
