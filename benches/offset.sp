offset: comparator 7 threshold after cancellation, trim code 0
.param low=0.12 high=0.18
xc7 hp hn r7 r1 r4 vb vbn amp ampn zro zron zrxn eqn latch_enable decision vdda vddd 0 comparator
.include $ROOT/benches/offset_slice.inc

.control
set num_threads=1
save v(diff) v(trk) v(cko) v(decision) v(r7) v(r1)
tran 50p 275n
wrdata threshold.txt v(diff) v(trk) v(cko) v(decision) v(r7) v(r1)
.endc
.end
