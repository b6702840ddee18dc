* Slow differential ramp through the converter, at trim code trim_code
* The deck that includes it sets direction (1 rising, -1 falling), period,
* trim_code, and which of how many equal segments of the ramp this run
* converts, each lengthened by overlap conversions at both ends at the same
* slope (segment=0 segments=1 overlap=0 for the whole ramp).
* the converter with its encoder as pin loads; scripts/ramp_codes.py encodes
* the recorded thermometer with the RTL
.param encoder_cosim=0
.include $ROOT/cells/flash.spice

.param settle=40n conversions=136 span=0.21
.param level_step={2*span/conversions}
.param segment_conversions={conversions/segments + 2*overlap}
.param first_level={direction*(-span + (segment*conversions/segments - overlap)*level_step)}
.param last_level={direction*(-span + ((segment + 1)*conversions/segments + overlap)*level_step)}
.param ramp_end={settle + segment_conversions*period}
.csparam period={period}
.csparam settle={settle}
.csparam ramp_end={ramp_end}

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
.include $ROOT/benches/trim_pins.inc

* differential ramp through 50 ohm per side
vdiff diff 0 pwl(0 {first_level} {settle} {first_level} {ramp_end} {last_level} {ramp_end + 10n} {last_level})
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
save v(diff) v(xadc.trk) v(xadc.cko) v(xadc.vb) v(xadc.t1) v(xadc.t2) v(xadc.t3) v(xadc.t4) v(xadc.t5) v(xadc.t6) v(xadc.t7) v(vdda) v(refp_source) v(refn_source) i(vdda) i(vddd) i(vrefp) i(vrefn)
* a 50 ps print step leaves the step to the error control; 10 ps gave the
* same codes at two thirds of the speed
let stop = ramp_end + 3*period
tran 50p $&stop

* average the power over the ramp, references included
let supply_power = -v(vdda)*(i(vdda) + i(vddd))
let reference_power = -(v(refp_source)*i(vrefp) + v(refn_source)*i(vrefn))
let total_power = supply_power + reference_power
meas tran power_w avg total_power from=$&settle to=$&ramp_end > /dev/null
let power_mw = power_w*1e3
echo "power_mw = $&power_mw"
* read the shared VB line under the load of seven slices
meas tran vb_mean_v avg v(xadc.vb) from=$&settle to=$&ramp_end
meas tran vb_min_v min v(xadc.vb) from=$&settle to=$&ramp_end
wrdata ramp.txt v(diff) v(xadc.trk) v(xadc.cko) v(xadc.t1) v(xadc.t2) v(xadc.t3) v(xadc.t4) v(xadc.t5) v(xadc.t6) v(xadc.t7)
.endc
