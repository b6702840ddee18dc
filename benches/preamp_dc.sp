preamp_dc: gain at threshold of comparators 4 and 7, trim codes 0 and 7
vdda vdda 0 {vdd}
vrefp refp_source 0 {vrefp}
rrefp refp_source refp 10
vrefn refn_source 0 {vrefn}
rrefn refn_source refn 10
xladder refp refn r1 r2 r3 r4 r5 r6 r7 0 ladder

* one bias at code 0 and one at code 7
rcode0 code0 0 1k
vcode7 code7 0 {vdd}
xbias0 code0 code0 code0 vbn0 vb0 vdda 0 bias
xbias7 code7 code7 code7 vbn7 vb7 vdda 0 bias

* amplify phase held static; the latch stays precharged
vamp amp 0 {vdd}
vampn ampn 0 0
vzro zro 0 0
vzron zron 0 {vdd}
voff off 0 {vdd}
von on 0 0

* differential input around the common mode
vdiff diff 0 0
binp hp 0 v = {vcm} + v(diff)/2
binn hn 0 v = {vcm} - v(diff)/2

* comparators 4 and 7 at code 0, comparator 7 at code 7
xc4 hp hn r4 r4 r4 vb0 vbn0 amp ampn zro zron off off on t4 vdda vdda 0 comparator
xc7 hp hn r7 r1 r4 vb0 vbn0 amp ampn zro zron off off on t7 vdda vdda 0 comparator
xc7t hp hn r7 r1 r4 vb7 vbn7 amp ampn zro zron off off on t7t vdda vdda 0 comparator

.control
set num_threads=1
dc vdiff -0.05 0.25 0.0005
let out4 = v(xc4.xpre.outp) - v(xc4.xpre.outn)
let out7 = v(xc7.xpre.outp) - v(xc7.xpre.outn)
let out7t = v(xc7t.xpre.outp) - v(xc7t.xpre.outn)
let slope4 = deriv(out4)
let slope7 = deriv(out7)
let slope7t = deriv(out7t)
meas dc gain4 find slope4 at=0 > /dev/null
meas dc gain7 find slope7 at=0.15 > /dev/null
meas dc gain7_code7 find slope7t at=0.15 > /dev/null
meas dc drop_code0 find v(xc7.xpre.outp) at=0.15 > /dev/null
meas dc drop_code7 find v(xc7t.xpre.outp) at=0.15 > /dev/null
meas dc zero4 when out4=0 > /dev/null
meas dc zero7 when out7=0 > /dev/null
let supply = v(vdda)[0]
let load_drop_code0_v = supply - drop_code0
let load_drop_code7_v = supply - drop_code7
let gain_ratio_7_4 = gain7/gain4
let trim_gain_ratio = gain7_code7/gain7
let threshold4_mv = zero4*1e3
let threshold7_mv = zero7*1e3
print gain4 gain7 gain7_code7 gain_ratio_7_4 trim_gain_ratio
print load_drop_code0_v load_drop_code7_v threshold4_mv threshold7_mv
.endc
.end
