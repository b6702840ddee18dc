Bias tail current at trim codes 0 and 7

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

* Bias at code 0
vsupply0 supply0 0 {vdd}
rsupply0 supply0 vdda0 10
xbias0 0 0 0 vbn0 vb0 vdda0 0 bias
xload0 vbn0 drain0 0 tail_load
vload0 drain0 0 0.3
xmeasure0 sense0 vbn0 0 0 sg13_lv_nmos w=8u l=0.5u ng=2
vsense0 sense0 0 0.3

* Bias at code 7 with the trim pins on VDDA
vsupply7 supply7 0 {vdd}
rsupply7 supply7 vdda7 10
xbias7 vdda7 vdda7 vdda7 vbn7 vb7 vdda7 0 bias
xload7 vbn7 drain7 0 tail_load
vload7 drain7 0 0.3
xmeasure7 sense7 vbn7 0 0 sg13_lv_nmos w=8u l=0.5u ng=2
vsense7 sense7 0 0.3

.control
set num_threads=1
echo bias_trim: transient of codes 0 and 7 to 2 us
tran 5n 2u
let last = length(time) - 1
let tail0_ua = -i(vsense0)[last] * 1e6
let tail7_ua = -i(vsense7)[last] * 1e6
let power_mw = -i(vsupply0)[last] * v(supply0)[last] * 1e3
echo tail0_ua = $&tail0_ua
echo tail7_ua = $&tail7_ua
echo power_mw = $&power_mw
.endc

.end
