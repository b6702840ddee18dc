* 5 mV decisions at thresholds 1, 4 and 7 after a full-scale opposite one
* the converter with its encoder as pin loads, because this deck reads no code
.param encoder_cosim=0
.include $ROOT/cells/flash.spice

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrefp refp_source 0 {vrefp}
rrefp refp_source refp 10
vrefn refn_source 0 {vrefn}
rrefn refn_source refn 10

* clock, reset and trim
vclk clk_source 0 pulse(0 {vdd} 0 50p 50p {high - 50p} {period})
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 20n 0 20.05n {vdd})
rrst rst_source rst_n 1k
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k

* one level each period from period 10, changing 0.3 ns after CLK rises
* Each 5 mV level follows a full-scale level of the opposite sign: -200, -145,
* +200, -155 mV about threshold 1, then the same about thresholds 4 and 7.
vdiff diff 0 pwl(0 0
+ 50.3n 0 50.35n -0.2 55.3n -0.2 55.35n -0.145 60.3n -0.145 60.35n 0.2 65.3n 0.2 65.35n -0.155
+ 70.3n -0.155 70.35n -0.2 75.3n -0.2 75.35n 0.005 80.3n 0.005 80.35n 0.2 85.3n 0.2 85.35n -0.005
+ 90.3n -0.005 90.35n -0.2 95.3n -0.2 95.35n 0.155 100.3n 0.155 100.35n 0.2 105.3n 0.2 105.35n 0.145)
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
save v(vdda) v(xadc.cko) v(xadc.t1) v(xadc.t4) v(xadc.t7)
tran 50p 118n
let half = 0.5*v(vdda)[length(v(vdda)) - 1]
let errors = 0
let missed = 0

* read the addressed comparator at the CKO edge that loads each sample
* Periods 10 to 21 hold: T1 0 1 1 0, T4 0 1 1 0, T7 0 1 1 0.
let period_index = 10
let expected = vector(12)
let expected[0] = 0
let expected[1] = 1
let expected[2] = 1
let expected[3] = 0
let expected[4] = 0
let expected[5] = 1
let expected[6] = 1
let expected[7] = 0
let expected[8] = 0
let expected[9] = 1
let expected[10] = 1
let expected[11] = 0
while period_index <= 21
  let slot = period_index - 10
  let after = period_index*5e-9 + 3.5e-9
  let load_time = 0
  meas tran load_time when v(xadc.cko)=$&half rise=1 td=$&after > /dev/null
  if load_time lt after
    let missed = missed + 1
  end
  let decision = 0
  if slot lt 4
    meas tran decision find v(xadc.t1) at=$&load_time > /dev/null
  else
    if slot lt 8
      meas tran decision find v(xadc.t4) at=$&load_time > /dev/null
    else
      meas tran decision find v(xadc.t7) at=$&load_time > /dev/null
    end
  end
  let bit = 0
  if decision gt half
    let bit = 1
  end
  if bit ne expected[slot]
    let errors = errors + 1
    echo "memory: period $&period_index decided $&bit"
  end
  let period_index = period_index + 1
end

* print no figure when a CKO edge was not found
if missed eq 0
  echo "memory_errors = $&errors"
end
.endc
