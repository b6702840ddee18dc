th_step: full-scale differential steps into the track-and-hold, comparators clocked
.param period=5n trim_code=0 duty=0.5
.include $ROOT/benches/th_step.inc
.end
