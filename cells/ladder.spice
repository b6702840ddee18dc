* Reference ladder

.subckt ladder REFP REFN R1 R2 R3 R4 R5 R6 R7 VSS
* segments: 2/1.4 um is about 216 ohm, 125 uA at 0.2 V; wide for tap matching
xs8 REFP R7 VSS rppd w=2u l=1.4u b=0
xs7 R7 R6 VSS rppd w=2u l=1.4u b=0
xs6 R6 R5 VSS rppd w=2u l=1.4u b=0
xs5 R5 R4 VSS rppd w=2u l=1.4u b=0
xs4 R4 R3 VSS rppd w=2u l=1.4u b=0
xs3 R3 R2 VSS rppd w=2u l=1.4u b=0
xs2 R2 R1 VSS rppd w=2u l=1.4u b=0
xs1 R1 REFN VSS rppd w=2u l=1.4u b=0
* dummies: one segment's size at each row end, so S1 and S8 see the same poly as the
* inner segments; both ends on VSS, as drawn
xd1 VSS VSS VSS rppd w=2u l=1.4u b=0
xd2 VSS VSS VSS rppd w=2u l=1.4u b=0
.ends ladder
