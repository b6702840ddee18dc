* Vanishing inputs about threshold 4 after full-scale decisions of one sign
* The deck that includes it sets prior_pass: 0 for decisions after +200 mV, 1
* after -200 mV.
.param period=5n
.csparam pass={prior_pass}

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
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k

* input level, moved by alter 0.3 ns after each CLK rise
* alter takes six significant digits, so the level is a whole number of
* microvolts on vdiff plus the rest on vfine, which keeps nanovolts exact.
vdiff diff 0 dc 0
vfine fine 0 dc 0
binp inp_source 0 v = {vcm} + (v(diff) + v(fine))/2
binn inn_source 0 v = {vcm} - (v(diff) + v(fine))/2
rinp inp_source inp 50
rinn inn_source inn 50

* case number and signed distance from threshold, recorded for the measurement
vcase case_mark 0 dc 0
vdistance distance 0 dc 0

* one slice with its shared blocks, the hold nodes loaded by the other six
xth inp inn hp hn trk trkn vdda 0 th
xladder refp refn r1 r2 r3 r4 r5 r6 r7 0 ladder
xbias trim0 trim1 trim2 vbn vb vdda 0 bias
xclock clk trk trkn zrxn zro zron amp ampn latch_enable cko eqn vddd 0 clockgen
xc4 hp hn r4 r4 r4 vb vbn amp ampn zro zron zrxn eqn latch_enable t4 vdda vddd 0 comparator
xwhp hp 0 cparasitic c=110f
xwhn hn 0 cparasitic c=110f
xwt4 t4 0 cparasitic c=10f

.control
set num_threads=1
save v(latch_enable) v(cko) v(t4) v(xc4.xlat.lp) v(xc4.xlat.ln) v(vddd) v(case_mark) v(distance)

* stop 0.3 ns after each CLK rise from conversion 3 on
let searches = 26
let sizes = 6
let conversions = 2*searches + 4*sizes
let conversion = 0
while conversion < conversions
  let stop_time = (3 + conversion)*5e-9 + 0.3e-9
  stop when time = $&stop_time
  let conversion = conversion + 1
end

* search the threshold by halving, each trial after a full-scale level
* Conversions 0 to 2*searches - 1 put the full-scale level of this pass
* before each trial, because the threshold moves with the last decision. A
* trial is read from the latch nodes as LE falls, so that an undecided latch,
* which leaves T alone, still steers the search.
let magnitudes = vector(6)
let magnitudes[0] = 1e-9
let magnitudes[1] = 3e-7
let magnitudes[2] = 1e-6
let magnitudes[3] = 1e-5
let magnitudes[4] = 1e-4
let magnitudes[5] = 1e-3
let prior_sign = 1 - 2*pass
let threshold = 0
let end_time = (4 + conversions)*5e-9 + 2.5e-9
tran 10p $&end_time
let half = 0.5*v(vddd)[length(v(vddd)) - 1]
let conversion = 0
while conversion < conversions
  let level = 0
  let case_number = 0
  let distance_value = 0
  let position = conversion - 2*floor(conversion/2)
  if conversion lt 2*searches
    let step = floor(conversion/2)

    * read the trial before last and move the level by it
    if position eq 1
      if step eq 0
        let trial = 0
        let size = 0.008
      else
        let edge_start = (2 + conversion)*5e-9
        meas tran edge_time when v(latch_enable)=$&half fall=1 td=$&edge_start > /dev/null
        let read_time = edge_time - 20e-12
        meas tran lp_read find v(xc4.xlat.lp) at=$&read_time > /dev/null
        meas tran ln_read find v(xc4.xlat.ln) at=$&read_time > /dev/null
        if lp_read gt ln_read
          let trial = trial - size
        else
          let trial = trial + size
        end
        let size = size/2
      end
      let level = trial
      let threshold = trial
    else
      let level = 0.2*prior_sign
    end
  else

    * cases: a full-scale level, then the threshold plus or minus 1 nV,
    * 0.3 uV, 1 uV, 10 uV, 100 uV and 1 mV, same sign first
    * With the latch window that the two-edge phases leave at ss_hot, 10 uV
    * decides near LE's fall there, so the regeneration fit of
    * scripts/capture.py takes 100 uV and 1 mV at that corner.
    let index = floor((conversion - 2*searches)/2)
    let relation = 1 - 2*(index - 2*floor(index/2))
    let magnitude = magnitudes[floor(index/2)]
    let level = 0.2*prior_sign
    if position eq 1
      let distance_value = prior_sign*relation*magnitude
      let level = threshold + distance_value
      let case_number = index + 1 + 2*sizes*pass
    end
  end
  let coarse = floor(level*1e6 + 0.5)/1e6
  let rest = level - coarse
  alter vdiff dc = $&coarse
  alter vfine dc = $&rest
  alter vcase dc = $&case_number
  alter vdistance dc = $&distance_value
  resume
  let conversion = conversion + 1
end

* report the threshold the search found
let threshold_mv = threshold*1e3
print threshold_mv
wrdata capture.txt v(latch_enable) v(cko) v(t4) v(xc4.xlat.lp) v(xc4.xlat.ln) v(vddd) v(case_mark) v(distance)
.endc
