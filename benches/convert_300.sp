convert_300: slow differential ramp at 300 MS/s, trim code 0
.param direction=1 period=3.333n trim_code=0
.include $ROOT/benches/ramp_stimulus.inc
.end
