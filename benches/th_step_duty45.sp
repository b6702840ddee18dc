th_step_duty45: full-scale steps into the track-and-hold with CLK high for 45 percent of 5 ns
.param period=5n trim_code=0 duty=0.45
.include $ROOT/benches/th_step.inc
.end
