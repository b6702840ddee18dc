preamp gain at threshold, comparators 4 and 7
vdda vdda 0 {vdd}
vref_p refp 0 {vrefp}
vref_n refn 0 {vrefn}
xlad refp refn r1 r2 r3 r4 r5 r6 r7 0 ladder
ibias vdda vbn 80u
xmbias vbn vbn 0 0 sg13_lv_nmos w=8u l=1u ng=2
vvb vb 0 0.8
vamp amp 0 {vdd}
vampn ampn 0 0
vzro zro 0 0
vzron zron 0 {vdd}
vzrx zrxn 0 {vdd}
vdiff diff 0 0
ehp hp 0 vol='0.85 + v(diff)/2'
ehn hn 0 vol='0.85 - v(diff)/2'
vlcn lcn 0 {vdd}
vle le 0 0
vlen len 0 {vdd}
vrst rstn 0 0
vcap cap 0 0
xp7 hp hn r7 r1 r4 vb vbn amp ampn zro zron zrxn zrxn lcn le len rstn cap t7 vdda vdda 0 comparator
xp4 hp hn r4 r4 r4 vb vbn amp ampn zro zron zrxn zrxn lcn le len rstn cap t4 vdda vdda 0 comparator
.control
set num_threads=1
dc vdiff -0.05 0.25 0.001
let out7 = v(xp7.xpre.outp) - v(xp7.xpre.outn)
let out4 = v(xp4.xpre.outp) - v(xp4.xpre.outn)
let g7 = deriv(out7)
let g4 = deriv(out4)
meas dc gain7 find g7 at=0.15
meas dc gain4 find g4 at=0
meas dc cross7 when out7=0
meas dc cross4 when out4=0
op
let drop = v(vdda) - v(xp4.xpre.outp)
echo "load_drop_v = $&drop"
print v(xp7.xpre.sa) v(xp7.xpre.sb) v(xp4.xpre.sa) v(vbn) v(xp7.xpre.outp)
.endc
.end
