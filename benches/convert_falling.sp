convert_falling: slow falling differential ramp at 200 MS/s, trim code 0
.param direction=-1 period=5n trim_code=0 segment=0 segments=1 overlap=0
.include $ROOT/benches/ramp_stimulus.inc
.end
