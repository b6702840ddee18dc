* Full-scale differential steps into the track-and-hold, comparators clocked
* the converter with its encoder as pin loads, because this deck reads no code
.param encoder_cosim=0
.include $ROOT/cells/flash.spice
.csparam period={period}

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrefp refp_source 0 {vrefp}
rrefp refp_source refp 10
vrefn refn_source 0 {vrefn}
rrefn refn_source refn 10

* clock, reset and trim
vclk clk_source 0 pulse(0 {vdd} 0 50p 50p {duty*period - 50p} {period})
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 20n 0 20.05n {vdd})
rrst rst_source rst_n 1k
.include $ROOT/benches/trim_pins.inc

* steps of 0.4 V each period from the seventh, changing 0.25 ns after CLK rises, while the T/H still holds
vdiff diff 0 pulse(-0.2 0.2 {6*period + 0.25e-9} 50p 50p {period - 50p} {2*period})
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
save v(diff) v(xadc.trk) v(xadc.le) v(xadc.hp) v(xadc.hn) v(vdda)
let stop = 14.4*period
tran 10p $&stop
let half = 0.5*v(vdda)[length(v(vdda)) - 1]
let hold = v(xadc.hp) - v(xadc.hn)
let worst = 0
let worst_sample = 0
let missed = 0
let edge = 7

* judge eight steps, four each way, at the latch edge after each sample
* The comparators resolve the hold nodes as they stand when LE rises, after
* the gates they switched onto them have taken their charge.
while edge <= 14
  let sample_time = 0
  meas tran sample_time when v(xadc.trk)=$&half fall=$&edge > /dev/null
  let latch_time = 0
  meas tran latch_time when v(xadc.le)=$&half rise=1 td=$&sample_time > /dev/null
  if sample_time lt 1e-9
    let missed = missed + 1
  end
  if latch_time lt sample_time
    let missed = missed + 1
  end
  meas tran held find hold at=$&latch_time > /dev/null
  meas tran held_sample find hold at=$&sample_time > /dev/null
  meas tran target find v(diff) at=$&sample_time > /dev/null
  let signed_sample = (held_sample - target)*1e3
  let signed_latch = (held - target)*1e3
  echo "th_step: edge $&edge, target $&target V, error $&signed_sample mV at the sample, $&signed_latch mV at LE"
  let error = abs(held - target)*1e3
  if error gt worst
    let worst = error
  end
  let error_sample = abs(held_sample - target)*1e3
  if error_sample gt worst_sample
    let worst_sample = error_sample
  end
  let edge = edge + 1
end

* print no figure when an edge was not found, so a dead clock cannot pass
if missed eq 0
  echo "th_step: largest error $&worst_sample mV at the sampling edge"
  echo "settle_error_mv = $&worst"
end
.endc
