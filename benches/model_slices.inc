* Seven comparator slices, each on its own input, for the converter model
.param period=5n

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrefp refp_source 0 {vrefp}
rrefp refp_source refp 10
vrefn refn_source 0 {vrefn}
rrefn refn_source refn 10

* clock and trim
vclk clk_source 0 pulse(0 {vdd} 0 50p 50p {period/2 - 50p} {period})
rclk clk_source clk 50
.include $ROOT/benches/trim_pins.inc

* shared blocks
xladder refp refn r1 r2 r3 r4 r5 r6 r7 0 ladder
xbias trim0 trim1 trim2 vbn vb vdda 0 bias
xclock clk trk trkn zrxn zro zron amp ampn latch_enable cko eqn vddd 0 clockgen
xwvb vb 0 cparasitic c=20f
xwvbn vbn 0 cparasitic c=20f

* slice k: its own differential level into a 1 pF hold capacitor per side
* The control loop below moves each level by alter, 0.3 ns after CLK rises.
vdiff1 diff1 0 dc -0.15
bp1 p1_source 0 v = {vcm} + v(diff1)/2
bn1 n1_source 0 v = {vcm} - v(diff1)/2
rp1 p1_source hp1 50
rn1 n1_source hn1 50
xchp1 hp1 0 cap_cmim w=25.8u l=25.8u
xchn1 hn1 0 cap_cmim w=25.8u l=25.8u
xc1 hp1 hn1 r1 r7 r4 vb vbn amp ampn zro zron zrxn eqn latch_enable t1 vdda vddd 0 comparator
xwt1 t1 0 cparasitic c=10f

vdiff2 diff2 0 dc -0.1
bp2 p2_source 0 v = {vcm} + v(diff2)/2
bn2 n2_source 0 v = {vcm} - v(diff2)/2
rp2 p2_source hp2 50
rn2 n2_source hn2 50
xchp2 hp2 0 cap_cmim w=25.8u l=25.8u
xchn2 hn2 0 cap_cmim w=25.8u l=25.8u
xc2 hp2 hn2 r2 r6 r4 vb vbn amp ampn zro zron zrxn eqn latch_enable t2 vdda vddd 0 comparator
xwt2 t2 0 cparasitic c=10f

vdiff3 diff3 0 dc -0.05
bp3 p3_source 0 v = {vcm} + v(diff3)/2
bn3 n3_source 0 v = {vcm} - v(diff3)/2
rp3 p3_source hp3 50
rn3 n3_source hn3 50
xchp3 hp3 0 cap_cmim w=25.8u l=25.8u
xchn3 hn3 0 cap_cmim w=25.8u l=25.8u
xc3 hp3 hn3 r3 r5 r4 vb vbn amp ampn zro zron zrxn eqn latch_enable t3 vdda vddd 0 comparator
xwt3 t3 0 cparasitic c=10f

vdiff4 diff4 0 dc 0
bp4 p4_source 0 v = {vcm} + v(diff4)/2
bn4 n4_source 0 v = {vcm} - v(diff4)/2
rp4 p4_source hp4 50
rn4 n4_source hn4 50
xchp4 hp4 0 cap_cmim w=25.8u l=25.8u
xchn4 hn4 0 cap_cmim w=25.8u l=25.8u
xc4 hp4 hn4 r4 r4 r4 vb vbn amp ampn zro zron zrxn eqn latch_enable t4 vdda vddd 0 comparator
xwt4 t4 0 cparasitic c=10f

vdiff5 diff5 0 dc 0.05
bp5 p5_source 0 v = {vcm} + v(diff5)/2
bn5 n5_source 0 v = {vcm} - v(diff5)/2
rp5 p5_source hp5 50
rn5 n5_source hn5 50
xchp5 hp5 0 cap_cmim w=25.8u l=25.8u
xchn5 hn5 0 cap_cmim w=25.8u l=25.8u
xc5 hp5 hn5 r5 r3 r4 vb vbn amp ampn zro zron zrxn eqn latch_enable t5 vdda vddd 0 comparator
xwt5 t5 0 cparasitic c=10f

vdiff6 diff6 0 dc 0.1
bp6 p6_source 0 v = {vcm} + v(diff6)/2
bn6 n6_source 0 v = {vcm} - v(diff6)/2
rp6 p6_source hp6 50
rn6 n6_source hn6 50
xchp6 hp6 0 cap_cmim w=25.8u l=25.8u
xchn6 hn6 0 cap_cmim w=25.8u l=25.8u
xc6 hp6 hn6 r6 r2 r4 vb vbn amp ampn zro zron zrxn eqn latch_enable t6 vdda vddd 0 comparator
xwt6 t6 0 cparasitic c=10f

vdiff7 diff7 0 dc 0.15
bp7 p7_source 0 v = {vcm} + v(diff7)/2
bn7 n7_source 0 v = {vcm} - v(diff7)/2
rp7 p7_source hp7 50
rn7 n7_source hn7 50
xchp7 hp7 0 cap_cmim w=25.8u l=25.8u
xchn7 hn7 0 cap_cmim w=25.8u l=25.8u
xc7 hp7 hn7 r7 r1 r4 vb vbn amp ampn zro zron zrxn eqn latch_enable t7 vdda vddd 0 comparator
xwt7 t7 0 cparasitic c=10f

.control
set num_threads=1
save v(clk) v(trk) v(latch_enable) v(cko) v(vddd)
+ v(diff1) v(diff2) v(diff3) v(diff4) v(diff5) v(diff6) v(diff7)
+ v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)
+ v(xc1.xlat.lp) v(xc1.xlat.ln) v(xc2.xlat.lp) v(xc2.xlat.ln) v(xc3.xlat.lp) v(xc3.xlat.ln)
+ v(xc4.xlat.lp) v(xc4.xlat.ln) v(xc5.xlat.lp) v(xc5.xlat.ln) v(xc6.xlat.lp) v(xc6.xlat.ln)
+ v(xc7.xlat.lp) v(xc7.xlat.ln)

* stop 0.3 ns after each CLK rise from period 3 on
let conversion = 0
while conversion < 24
  let stop_time = (3 + conversion)*5e-9 + 0.3e-9
  stop when time = $&stop_time
  let conversion = conversion + 1
end

* search each threshold twice by halving, every trial after a full-scale level
* Conversions 0 to 11 put +200 mV before each trial and 12 to 23 put -200 mV,
* so the two searches differ by what the comparator decided just before.
* A trial's decision is read from the capture stage 2.3 ns after CLK rises in
* the next conversion, once LE has fallen and CKO has risen at every corner,
* and before the next decision.
tran 50p 138n
let conversion = 0
while conversion < 24
  let pass_start = 0
  if conversion ge 12
    let pass_start = 12
  end
  let position = conversion - pass_start
  let read_time = (3 + conversion - 1)*5e-9 + 2.3e-9
  let half = 0.5*v(vddd)[length(v(vddd)) - 1]
  foreach k 1 2 3 4 5 6 7
    let nominal = ($k - 4)*0.05

    * restart the search at the nominal threshold
    if position eq 0
      let level$k = nominal
      let size$k = 0.016
    end

    * move the trial level by the last trial decision, then halve the step
    if position ge 3
      if position - 2*floor(position/2) eq 1
        meas tran captured find v(t$k) at=$&read_time > /dev/null
        if captured gt half
          let level$k = level$k - size$k
        else
          let level$k = level$k + size$k
        end
        let size$k = size$k/2
      end
    end

    * set a full-scale level before each trial, the trial level after it
    let current = level$k
    if position - 2*floor(position/2) eq 0
      let current = 0.2
      if conversion ge 12
        let current = -0.2
      end
    end
    alter vdiff$k dc = $&current
  end
  resume
  let conversion = conversion + 1
end
wrdata slices.txt v(clk) v(trk) v(latch_enable) v(cko) v(vddd)
+ v(diff1) v(diff2) v(diff3) v(diff4) v(diff5) v(diff6) v(diff7)
+ v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)
+ v(xc1.xlat.lp) v(xc1.xlat.ln) v(xc2.xlat.lp) v(xc2.xlat.ln) v(xc3.xlat.lp) v(xc3.xlat.ln)
+ v(xc4.xlat.lp) v(xc4.xlat.ln) v(xc5.xlat.lp) v(xc5.xlat.ln) v(xc6.xlat.lp) v(xc6.xlat.ln)
+ v(xc7.xlat.lp) v(xc7.xlat.ln)
.endc
