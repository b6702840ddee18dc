th_track: the track-and-hold alone, tracking error at the sampling edge after full-scale steps

.param period=5n

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* clock, 2.5 ns of tracking every 5 ns
vclk clk_source 0 pulse(0 {vdd} 1n 50p 50p {period/2 - 50p} {period})
rclk clk_source clk 50

* drive TRK and TRKN as the clock generator's last stages do
xtrk_pre track_drive clk vddd 0 sg13g2_inv_2
xtrkn_pre1 track_mid clk vddd 0 sg13g2_inv_2
xtrkn_pre2 trackn_drive track_mid vddd 0 sg13g2_inv_2
xtrk_align1 track_drive trackn_drive vddd 0 sg13g2_inv_1
xtrk_align2 trackn_drive track_drive vddd 0 sg13g2_inv_1
xtrk trk track_drive vddd 0 sg13g2_inv_8
xtrkn trkn trackn_drive vddd 0 sg13g2_inv_8

* steps of 0.4 V each period, in the middle of the hold time
vdiff diff 0 pulse(-0.2 0.2 {1n + 0.75*period} 50p 50p {period - 50p} {2*period})
binp inp_source 0 v = {vcm} + v(diff)/2
binn inn_source 0 v = {vcm} - v(diff)/2
rinp inp_source inp 50
rinn inn_source inn 50

xdut inp inn hp hn trk trkn vdda 0 th

* seven comparator inputs on each hold node
* 188 fF: one extracted comparator (build/extracted/comparator.spice) draws 26.3 fF
* at tt, 25.9 fF at ss_hot and 26.8 fF at ff_cold from HP for a 0.2 V step against
* an opposite one on HN, with AMP closed as at the sampling edge; seven times the
* largest is 188 fF, the typical value of an 11.14 um square cap_cmim.
xloadp hp 0 cap_cmim w=11.14u l=11.14u
xloadn hn 0 cap_cmim w=11.14u l=11.14u

.control
set num_threads=1
save v(diff) v(trk) v(trkn) v(hp) v(hn) v(vddd)
echo "th_track: 9 clock periods"
tran 10p 47n
let half = 0.5*v(vddd)[length(v(vddd)) - 1]
let hold = v(hp) - v(hn)
let worst_up = 0
let worst_down = 0
let missed = 0

* judge eight sampling edges, rising steps before the even ones
let edge = 2
while edge <= 9
  let sample_time = 0
  meas tran sample_time when v(trk)=$&half fall=$&edge > /dev/null
  let close_time = 0
  meas tran close_time when v(trkn)=$&half rise=$&edge > /dev/null
  if sample_time lt 1e-9
    let missed = missed + 1
  end
  if close_time lt 1e-9
    let missed = missed + 1
  end
  meas tran held find hold at=$&sample_time > /dev/null
  meas tran target find v(diff) at=$&sample_time > /dev/null
  let error = abs(held - target)*1e3
  if edge % 2 eq 0
    if error gt worst_up
      let worst_up = error
    end
  else
    if error gt worst_down
      let worst_down = error
    end
  end
  let edge = edge + 1
end

* print no figure when an edge was not found, so a dead clock cannot pass
let worst = worst_up
if worst_down gt worst_up
  let worst = worst_down
end
if missed eq 0
  echo "th_track: rising steps $&worst_up mV, falling steps $&worst_down mV"
  echo "track_error_mv = $&worst"
else
  echo "th_track: $&missed clock edges missing"
end
.endc
.end
