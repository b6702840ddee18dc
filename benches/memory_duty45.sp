memory_duty45: the memory bench with CLK high for 45 percent of 5 ns
.param period=5n high=2.25n
.include $ROOT/benches/memory.inc
.end
