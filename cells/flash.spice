* Flash converter top level

.include $ROOT/cells/encoder.spice

.subckt flash VINP VINN REFP REFN CLK TRIM0 TRIM1 TRIM2 RST_N D0 D1 D2 VDDA VDDD VSS
* shared blocks
xth VINP VINN HP HN TRK TRKN VDDA VSS th
xladder REFP REFN R1 R2 R3 R4 R5 R6 R7 VSS ladder
xbias TRIM0 TRIM1 TRIM2 VBN VB VDDA VSS bias
xclock CLK TRK TRKN ZRXN ZRO ZRON AMP AMPN LE CKO EQN VDDD VSS clockgen

* comparator k compares HP - HN with Rk - R(8-k); R4 is the common mode
xc1 HP HN R1 R7 R4 VB VBN AMP AMPN ZRO ZRON ZRXN EQN LE T1 VDDA VDDD VSS comparator
xc2 HP HN R2 R6 R4 VB VBN AMP AMPN ZRO ZRON ZRXN EQN LE T2 VDDA VDDD VSS comparator
xc3 HP HN R3 R5 R4 VB VBN AMP AMPN ZRO ZRON ZRXN EQN LE T3 VDDA VDDD VSS comparator
xc4 HP HN R4 R4 R4 VB VBN AMP AMPN ZRO ZRON ZRXN EQN LE T4 VDDA VDDD VSS comparator
xc5 HP HN R5 R3 R4 VB VBN AMP AMPN ZRO ZRON ZRXN EQN LE T5 VDDA VDDD VSS comparator
xc6 HP HN R6 R2 R4 VB VBN AMP AMPN ZRO ZRON ZRXN EQN LE T6 VDDA VDDD VSS comparator
xc7 HP HN R7 R1 R4 VB VBN AMP AMPN ZRO ZRON ZRXN EQN LE T7 VDDA VDDD VSS comparator

* encoder, co-simulated
xencoder T1 T2 T3 T4 T5 T6 T7 CKO RST_N D0 D1 D2 VDDD VSS encoder

* estimated wire loads
* hold nodes run past seven slices, about 300 um each
xwhp HP VSS cparasitic c=30f
xwhn HN VSS cparasitic c=30f
xwr1 R1 VSS cparasitic c=10f
xwr2 R2 VSS cparasitic c=10f
xwr3 R3 VSS cparasitic c=10f
xwr4 R4 VSS cparasitic c=20f
xwr5 R5 VSS cparasitic c=10f
xwr6 R6 VSS cparasitic c=10f
xwr7 R7 VSS cparasitic c=10f
xwvb VB VSS cparasitic c=20f
xwvbn VBN VSS cparasitic c=20f
.ends flash
