offset_k4: comparator 4 threshold after cancellation, trim code 0
.param low=-0.03 high=0.03
xc4 hp hn r4 r4 r4 vb vbn amp ampn zro zron zrxn eqn latch_enable decision vdda vddd 0 comparator
.include $ROOT/benches/offset_slice.inc

.control
set num_threads=1
save v(diff) v(trk) v(cko) v(decision) v(r4) v(r4)
tran 50p 275n
wrdata threshold.txt v(diff) v(trk) v(cko) v(decision) v(r4) v(r4)
.endc
.end
