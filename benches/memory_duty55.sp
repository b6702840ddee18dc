memory_duty55: the memory bench with CLK high for 55 percent of 5 ns
.param period=5n high=2.75n
.include $ROOT/benches/memory.inc
.end
