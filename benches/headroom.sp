headroom: drain-source margin over saturation of the preamplifier pairs and tails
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

* inputs at the thresholds of comparators 7 and 1
vhigh high 0 0.15
binp7 hp7 0 v = {vcm} + v(high)/2
binn7 hn7 0 v = {vcm} - v(high)/2
binp1 hp1 0 v = {vcm} - v(high)/2
binn1 hn1 0 v = {vcm} + v(high)/2

* the outer comparators at codes 0 and 7
xc7 hp7 hn7 r7 r1 r4 vb0 vbn0 amp ampn zro zron off off on t7 vdda vdda 0 comparator
xc1 hp1 hn1 r1 r7 r4 vb0 vbn0 amp ampn zro zron off off on t1 vdda vdda 0 comparator
xc7t hp7 hn7 r7 r1 r4 vb7 vbn7 amp ampn zro zron off off on t7t vdda vdda 0 comparator
xc1t hp1 hn1 r1 r7 r4 vb7 vbn7 amp ampn zro zron off off on t1t vdda vdda 0 comparator

.control
set num_threads=1
op

* take VDS less the saturation voltage of each pair device and tail
let xc7_xma1 = (@n.xc7.xpre.xma1.nsg13_lv_nmos[vds] - @n.xc7.xpre.xma1.nsg13_lv_nmos[vdss])*1e3
let xc7_xma2 = (@n.xc7.xpre.xma2.nsg13_lv_nmos[vds] - @n.xc7.xpre.xma2.nsg13_lv_nmos[vdss])*1e3
let xc7_xmb1 = (@n.xc7.xpre.xmb1.nsg13_lv_nmos[vds] - @n.xc7.xpre.xmb1.nsg13_lv_nmos[vdss])*1e3
let xc7_xmb2 = (@n.xc7.xpre.xmb2.nsg13_lv_nmos[vds] - @n.xc7.xpre.xmb2.nsg13_lv_nmos[vdss])*1e3
let xc7_xmta = (@n.xc7.xpre.xmta.nsg13_lv_nmos[vds] - @n.xc7.xpre.xmta.nsg13_lv_nmos[vdss])*1e3
let xc7_xmtb = (@n.xc7.xpre.xmtb.nsg13_lv_nmos[vds] - @n.xc7.xpre.xmtb.nsg13_lv_nmos[vdss])*1e3
let xc1_xma1 = (@n.xc1.xpre.xma1.nsg13_lv_nmos[vds] - @n.xc1.xpre.xma1.nsg13_lv_nmos[vdss])*1e3
let xc1_xma2 = (@n.xc1.xpre.xma2.nsg13_lv_nmos[vds] - @n.xc1.xpre.xma2.nsg13_lv_nmos[vdss])*1e3
let xc1_xmb1 = (@n.xc1.xpre.xmb1.nsg13_lv_nmos[vds] - @n.xc1.xpre.xmb1.nsg13_lv_nmos[vdss])*1e3
let xc1_xmb2 = (@n.xc1.xpre.xmb2.nsg13_lv_nmos[vds] - @n.xc1.xpre.xmb2.nsg13_lv_nmos[vdss])*1e3
let xc1_xmta = (@n.xc1.xpre.xmta.nsg13_lv_nmos[vds] - @n.xc1.xpre.xmta.nsg13_lv_nmos[vdss])*1e3
let xc1_xmtb = (@n.xc1.xpre.xmtb.nsg13_lv_nmos[vds] - @n.xc1.xpre.xmtb.nsg13_lv_nmos[vdss])*1e3
let xc7t_xma1 = (@n.xc7t.xpre.xma1.nsg13_lv_nmos[vds] - @n.xc7t.xpre.xma1.nsg13_lv_nmos[vdss])*1e3
let xc7t_xma2 = (@n.xc7t.xpre.xma2.nsg13_lv_nmos[vds] - @n.xc7t.xpre.xma2.nsg13_lv_nmos[vdss])*1e3
let xc7t_xmb1 = (@n.xc7t.xpre.xmb1.nsg13_lv_nmos[vds] - @n.xc7t.xpre.xmb1.nsg13_lv_nmos[vdss])*1e3
let xc7t_xmb2 = (@n.xc7t.xpre.xmb2.nsg13_lv_nmos[vds] - @n.xc7t.xpre.xmb2.nsg13_lv_nmos[vdss])*1e3
let xc7t_xmta = (@n.xc7t.xpre.xmta.nsg13_lv_nmos[vds] - @n.xc7t.xpre.xmta.nsg13_lv_nmos[vdss])*1e3
let xc7t_xmtb = (@n.xc7t.xpre.xmtb.nsg13_lv_nmos[vds] - @n.xc7t.xpre.xmtb.nsg13_lv_nmos[vdss])*1e3
let xc1t_xma1 = (@n.xc1t.xpre.xma1.nsg13_lv_nmos[vds] - @n.xc1t.xpre.xma1.nsg13_lv_nmos[vdss])*1e3
let xc1t_xma2 = (@n.xc1t.xpre.xma2.nsg13_lv_nmos[vds] - @n.xc1t.xpre.xma2.nsg13_lv_nmos[vdss])*1e3
let xc1t_xmb1 = (@n.xc1t.xpre.xmb1.nsg13_lv_nmos[vds] - @n.xc1t.xpre.xmb1.nsg13_lv_nmos[vdss])*1e3
let xc1t_xmb2 = (@n.xc1t.xpre.xmb2.nsg13_lv_nmos[vds] - @n.xc1t.xpre.xmb2.nsg13_lv_nmos[vdss])*1e3
let xc1t_xmta = (@n.xc1t.xpre.xmta.nsg13_lv_nmos[vds] - @n.xc1t.xpre.xmta.nsg13_lv_nmos[vdss])*1e3
let xc1t_xmtb = (@n.xc1t.xpre.xmtb.nsg13_lv_nmos[vds] - @n.xc1t.xpre.xmtb.nsg13_lv_nmos[vdss])*1e3

* keep the smallest at each code
let headroom_code0_mv = 10e3
let headroom_code7_mv = 10e3
foreach margin xc7_xma1 xc7_xma2 xc7_xmb1 xc7_xmb2 xc7_xmta xc7_xmtb xc1_xma1 xc1_xma2 xc1_xmb1 xc1_xmb2 xc1_xmta xc1_xmtb
  print $margin
  if $margin < headroom_code0_mv
    let headroom_code0_mv = $margin
  end
end
foreach margin xc7t_xma1 xc7t_xma2 xc7t_xmb1 xc7t_xmb2 xc7t_xmta xc7t_xmtb xc1t_xma1 xc1t_xma2 xc1t_xmb1 xc1t_xmb2 xc1t_xmta xc1t_xmtb
  print $margin
  if $margin < headroom_code7_mv
    let headroom_code7_mv = $margin
  end
end
print headroom_code0_mv headroom_code7_mv
.endc
.end
