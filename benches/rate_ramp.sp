rate_ramp: slow differential ramp at the clock period and trim code of the run
.param direction=1 segment=0 segments=1 overlap=0
.include $ROOT/benches/ramp_stimulus.inc
.end
