* Comparator slice

.subckt comparator HP HN RA RB VCM VB VBN AMP AMPN ZRO ZRON ZRXN EQN LE T VDDA VDDD VSS
xpre HP HN RA RB VCM XP XN VB VBN AMP AMPN ZRO ZRON ZRXN EQN VDDA VSS preamp
xlat XP XN LE T VDDD VSS latch
.ends comparator
