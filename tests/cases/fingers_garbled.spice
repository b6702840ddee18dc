* a transistor line with a parameter that has no value
.subckt broken A Y VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.1p pd=1u as 0.1p ps=1u w=0.74u l=0.13u
.ends broken
