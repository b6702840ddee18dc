Clock generator phases and power at 200 MS/s
.param period=5n high=2.5n
.include $ROOT/benches/clockgen_phases.inc
.end
