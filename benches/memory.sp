memory: 5 mV decisions at thresholds 1, 4 and 7 after a full-scale opposite one
.param period=5n high=2.5n
.include $ROOT/benches/memory.inc
.end
