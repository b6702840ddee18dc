Bias loop gain at trim codes 0 and 7

.include $ROOT/cells/bias.spice
.option method=gear reltol=1e-4

* Load VBN with 13 preamplifier tails
.subckt tail_load VBN DRAIN VSS
xtail1 DRAIN VBN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2
xtail2 DRAIN VBN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2
xtail3 DRAIN VBN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2
xtail4 DRAIN VBN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2
xtail5 DRAIN VBN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2
xtail6 DRAIN VBN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2
xtail7 DRAIN VBN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2
xtail8 DRAIN VBN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2
xtail9 DRAIN VBN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2
xtail10 DRAIN VBN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2
xtail11 DRAIN VBN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2
xtail12 DRAIN VBN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2
xtail13 DRAIN VBN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2
* VBN runs past seven slices
xwirevbn VBN VSS cparasitic c=150f
.ends tail_load

* Break the loop between the mirror gate line PG and the gates of xpa and xpb (port PGM of
* bias_core). Every path back to PG passes through these two gates (the negative one through
* xpa, xr, xm1 and xm3, the positive one through xpb, xm2 and xm3), and they draw only
* capacitive current, so the probe sees the whole loop at its own closed-loop operating point.

* Bias at code 0
vsupply0 supply0 0 {vdd}
rsupply0 supply0 vdda0 10
xbias0 0 0 0 vbn0 vb0 vdda0 0 pgdrive0 pggate0 bias_core
vprobe0 pggate0 pgdrive0 dc 0 ac 1
iinject0 0 pgdrive0 dc 0 ac 0
xload0 vbn0 drain0 0 tail_load
vload0 drain0 0 0.3
xmeasure0 sense0 vbn0 0 0 sg13_lv_nmos w=8u l=0.5u ng=2
vsense0 sense0 0 0.3

* Bias at code 7 with the trim pins on VDDA
vsupply7 supply7 0 {vdd}
rsupply7 supply7 vdda7 10
xbias7 vdda7 vdda7 vdda7 vbn7 vb7 vdda7 0 pgdrive7 pggate7 bias_core
vprobe7 pggate7 pgdrive7 dc 0 ac 1
iinject7 0 pgdrive7 dc 0 ac 0
xload7 vbn7 drain7 0 tail_load
vload7 drain7 0 0.3
xmeasure7 sense7 vbn7 0 0 sg13_lv_nmos w=8u l=0.5u ng=2
vsense7 sense7 0 0.3

.control
set num_threads=1

* Check the operating point before trusting the loop gain
op
let tail0 = -i(vsense0) * 1e6
let tail7 = -i(vsense7) * 1e6
let pg0 = v(pgdrive0)
let pg7 = v(pgdrive7)
echo bias_loop: operating point gives $&tail0 uA per tail at code 0 and $&tail7 uA at code 7
echo bias_loop: mirror gate at $&pg0 V and $&pg7 V
set opplot = $curplot
let opgood = 0
if tail0 > 40
  if tail0 < 200
    if tail7 > tail0
      if tail7 < 200
        let opgood = 1
      end
    end
  end
end

* Inject a series voltage, then a shunt current, at the break
ac dec 40 10 10g
let tvoltage0 = -v(pgdrive0) / v(pggate0)
let tvoltage7 = -v(pgdrive7) / v(pggate7)
set voltageplot = $curplot
alter @vprobe0[acmag] = 0
alter @vprobe7[acmag] = 0
alter @iinject0[acmag] = 1
alter @iinject7[acmag] = 1
ac dec 40 10 10g

* Combine the two runs by 1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti)
let tcurrent0 = (1 + i(vprobe0)) / (-i(vprobe0))
let tcurrent7 = (1 + i(vprobe7)) / (-i(vprobe7))
let tv0 = {$voltageplot}.tvoltage0
let tv7 = {$voltageplot}.tvoltage7
let t0 = (tv0 * tcurrent0 - 1) / (tv0 + tcurrent0 + 2)
let t7 = (tv7 * tcurrent7 - 1) / (tv7 + tcurrent7 + 2)
let f = real(frequency)
let opgood = {$opplot}.opgood

* Find every unity crossing of each code's loop gain and keep its smallest margin
* A loop gain below unity at every frequency cannot reach -1, but it has no crossover to take a
* margin at, so that case prints no figure and says so.
foreach code 0 7
  let t = t$code
  let mag = abs(t)
  let phase = cph(t) * 180 / pi
  let dcgain = real(t[0])
  let n = length(mag)
  let crossings = 0
  let worst = 1e9
  let fworst = 0
  let k = 0
  while k < n - 1
    let m1 = mag[k]
    let m2 = mag[k + 1]
    if (m1 - 1) * (m2 - 1) <= 0 and m1 ne m2
      let x1 = log10(f[k])
      let x2 = log10(f[k + 1])
      let fraction = log10(m1) / (log10(m1) - log10(m2))
      let fcross = 10 ^ (x1 + fraction * (x2 - x1))
      let pcross = phase[k] + fraction * (phase[k + 1] - phase[k])
      let margin = 180 + pcross
      let crossings = crossings + 1
      if margin < worst
        let worst = margin
        let fworst = fcross
      end
    end
    let k = k + 1
  end
  echo bias_loop: code $code has loop gain $&dcgain at 10 Hz and $&crossings unity crossings
  let dcgain$code = dcgain
  let found$code = 0
  if opgood eq 0
    echo bias_loop: code $code has no margin because the operating point is not the intended one
  else
    if dcgain < 0
      echo bias_loop: code $code has positive feedback at 10 Hz and no margin is given
    else
      if crossings eq 0
        if mag[0] < 1
          echo bias_loop: code $code stays below unity loop gain at every frequency: it cannot reach -1 but has no crossover and no margin is given
        else
          echo bias_loop: code $code stays above unity loop gain up to 10 GHz and no margin is given
        end
      else
        let found$code = 1
        let margin$code = worst
        let crossover$code = fworst
      end
    end
  end
end

* Print the low-frequency loop gains, then the margins and the worst of the two codes
* The gain at 10 Hz stands for the DC gain, and its sign is kept, so a negative figure is
* positive feedback.
echo loop_gain0_dc = $&dcgain0
echo loop_gain7_dc = $&dcgain7
if found0 eq 1
  echo phase_margin0_deg = $&margin0
  echo crossover0_hz = $&crossover0
end
if found7 eq 1
  echo phase_margin7_deg = $&margin7
  echo crossover7_hz = $&crossover7
end
if found0 eq 1 and found7 eq 1
  let worstmargin = margin0
  if margin7 < margin0
    let worstmargin = margin7
  end
  echo phase_margin_deg = $&worstmargin
else
  echo bias_loop: no worst margin because a code has none
end
.endc

.end
