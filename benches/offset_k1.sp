offset_k1: comparator 1 threshold after cancellation, trim code 0
.param low=-0.18 high=-0.12
xc1 hp hn r1 r7 r4 vb vbn amp ampn zro zron zrxn eqn latch_enable decision vdda vddd 0 comparator
.include $ROOT/benches/offset_slice.inc

.control
set num_threads=1
save v(diff) v(trk) v(cko) v(decision) v(r1) v(r7)
tran 50p 275n
wrdata threshold.txt v(diff) v(trk) v(cko) v(decision) v(r1) v(r7)
.endc
.end
