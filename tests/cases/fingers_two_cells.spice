* two parallel fingers of an inverter's NMOS, one drawn the other way round,
* a PMOS finger pair, a lone device of another length, devices with drain
* and source on one net that Magic gave no source area, and wiring capacitors
.subckt pair A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.10p pd=1.0u as=0.30p ps=3.0u w=0.74u l=0.13u pre_layout=0
X1 VSS A Y VSS sg13_lv_nmos ad=0.50p pd=5.0u as=0.20p ps=2.0u w=0.74u l=0.13u pre_layout=0
X2 Y A VDD VDD sg13_lv_pmos ad=0.2p pd=1.5u as=0.2p ps=1.5u w=1.12u l=0.13u pre_layout=0
X3 Y A VDD VDD sg13_lv_pmos ad=0.2p pd=1.5u as=0.2p ps=1.5u w=1.12u
+ l=0.13u pre_layout=0
X4 Y A VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.42u l=0.5u pre_layout=0
X5 Y B Y VSS sg13_lv_nmos ad=1.14p pd=6.38u as=0 ps=0 w=6u l=0.2u pre_layout=0
X6 Y C Y VSS sg13_lv_nmos ad=0.9p pd=5u as=0 ps=0 w=3u l=0.2u pre_layout=0
X7 Y C Y VSS sg13_lv_nmos ad=0.7p pd=4u as=0 ps=0 w=3u l=0.2u pre_layout=0
Cw0 Y VSS 1.5e-15
Cw1 A Y 2e-17
.ends pair
