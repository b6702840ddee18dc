rate_phases: clock generator phases at the clock period of the run
.param high={period/2}
.include $ROOT/benches/clockgen_phases.inc
.end
