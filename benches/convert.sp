convert: slow differential ramp at 200 MS/s, trim code 0
.param direction=1 period=5n
.include $ROOT/benches/ramp_stimulus.inc
.end
