Bias start-up from a slow supply ramp against a run started at the operating point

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

* Ramp the supply from zero over 10 us
vramp supply_ramp 0 pwl(0 0 10u {vdd})
rramp supply_ramp vdda_ramp 10
xbias_ramp 0 0 0 vbn_ramp vb_ramp vdda_ramp 0 bias
xload_ramp vbn_ramp drain_ramp 0 tail_load
vload_ramp drain_ramp 0 0.3
xmeasure_ramp sense_ramp vbn_ramp 0 0 sg13_lv_nmos w=8u l=0.5u ng=2
vsense_ramp sense_ramp 0 0.3
xwirevb_ramp vb_ramp 0 cparasitic c=200f

* Start the reference at the operating point with the supply already up
vref supply_ref 0 {vdd}
rref supply_ref vdda_ref 10
xbias_ref 0 0 0 vbn_ref vb_ref vdda_ref 0 bias
xload_ref vbn_ref drain_ref 0 tail_load
vload_ref drain_ref 0 0.3
xmeasure_ref sense_ref vbn_ref 0 0 sg13_lv_nmos w=8u l=0.5u ng=2
vsense_ref sense_ref 0 0.3
xwirevb_ref vb_ref 0 cparasitic c=200f
.ic v(xbias_ref.xcore.X)=0.52 v(xbias_ref.xcore.Y)=0.39 v(xbias_ref.PG)=0.65 v(xbias_ref.xcore.S)=0

* Hold a third bias off with its mirror gate line on the supply
* Its tail current is the leakage that a bias which never started would carry.
voff supply_off 0 {vdd}
roff supply_off vdda_off 10
xbias_off 0 0 0 vbn_off vb_off vdda_off 0 vdda_off vdda_off bias_core
xload_off vbn_off drain_off 0 tail_load
vload_off drain_off 0 0.3
xmeasure_off sense_off vbn_off 0 0 sg13_lv_nmos w=8u l=0.5u ng=2
vsense_off sense_off 0 0.3
xwirevb_off vb_off 0 cparasitic c=200f

.control
set num_threads=1
echo startup: transient of the three runs to 20 us
tran 5n 20u
let last = length(time) - 1
let tail_ramp = -i(vsense_ramp)[last]
let tail_ref = -i(vsense_ref)[last]
let tail_off = -i(vsense_off)[last]
let tail_ua = tail_ref * 1e6
let vb_v = v(vb_ref)[last]
echo startup: ramp run ends at $&tail_ramp A
echo startup: held-off run ends at $&tail_off A
echo tail_ua = $&tail_ua
echo vb_v = $&vb_v

* Print no ratio unless the reference run carries 100 times the held-off current
* A reference that stayed off would make the ratio one of two leakages, which says nothing
* about start-up. The held-off run carries most at ff_hot_low, about a thousandth of the
* reference there.
if tail_ref > 100 * abs(tail_off)
  let current_ratio = tail_ramp / tail_ref
  echo current_ratio = $&current_ratio
else
  echo startup: reference run not above 100 times the held-off current so no ratio
end
.endc

.end
