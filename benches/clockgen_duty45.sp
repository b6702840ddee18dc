Clock generator phases with CLK high for 45 percent of 5 ns
.param period=5n high=2.25n
.include $ROOT/benches/clockgen_phases.inc
.end
