rate_step: full-scale steps into the track-and-hold at the clock period and trim code of the run
.param duty=0.5
.include $ROOT/benches/th_step.inc
.end
