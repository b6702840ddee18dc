Clock generator phases at 300 MS/s
.param period=3.333n high=1.6667n
.include $ROOT/benches/clockgen_phases.inc
.end
