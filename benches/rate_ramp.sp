rate_ramp: slow differential ramp at the clock period and trim code of the run
.param direction=1
.include $ROOT/benches/ramp_stimulus.inc
.end
