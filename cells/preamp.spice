* Differential-difference preamplifier with output offset storage

.subckt preamp HP HN RA RB VCM XP XN VB VBN AMP AMPN ZRO ZRON ZRXN EQN VDDA VSS
* input switches: gates to the signal and taps while amplifying
* TG 2/0.13 PMOS with 1/0.13 NMOS: 2.5 to 4.5 kohm at 0.75 to 0.95 V, so the
* gates follow the hold nodes well within the track half-period after AMP
* closes; 4/0.13 with 2/0.13 settled no faster in the converter and spread
* the offset by its own charge
xsap1 HP AMPN GA VDDA sg13_lv_pmos w=2u l=0.13u
xsan1 HP AMP GA VSS sg13_lv_nmos w=1u l=0.13u
xsap2 RA AMPN GB VDDA sg13_lv_pmos w=2u l=0.13u
xsan2 RA AMP GB VSS sg13_lv_nmos w=1u l=0.13u
xsap3 RB AMPN GC VDDA sg13_lv_pmos w=2u l=0.13u
xsan3 RB AMP GC VSS sg13_lv_nmos w=1u l=0.13u
xsap4 HN AMPN GD VDDA sg13_lv_pmos w=2u l=0.13u
xsan4 HN AMP GD VSS sg13_lv_nmos w=1u l=0.13u

* zeroing switches: all four gates to VCM
* the input switches' size, sharing their diffusions; 1/0.13 and 0.5/0.13
* reset the gates too slowly for the zeroing time and left part of the offset
xszp1 VCM ZRON GA VDDA sg13_lv_pmos w=2u l=0.13u
xszn1 VCM ZRO GA VSS sg13_lv_nmos w=1u l=0.13u
xszp2 VCM ZRON GB VDDA sg13_lv_pmos w=2u l=0.13u
xszn2 VCM ZRO GB VSS sg13_lv_nmos w=1u l=0.13u
xszp3 VCM ZRON GC VDDA sg13_lv_pmos w=2u l=0.13u
xszn3 VCM ZRO GC VSS sg13_lv_nmos w=1u l=0.13u
xszp4 VCM ZRON GD VDDA sg13_lv_pmos w=2u l=0.13u
xszn4 VCM ZRO GD VSS sg13_lv_nmos w=1u l=0.13u

* pair A: HP against RA
* 12/0.2 at 40 uA: gm/ID about 11, a few fF on the hold node
xma1 OUTN GA SA VSS sg13_lv_nmos w=12u l=0.2u ng=2
xma2 OUTP GB SA VSS sg13_lv_nmos w=12u l=0.2u ng=2
* pair B: RB against HN, crossed so each pair is balanced at its own threshold
xmb1 OUTN GC SB VSS sg13_lv_nmos w=12u l=0.2u ng=2
xmb2 OUTP GD SB VSS sg13_lv_nmos w=12u l=0.2u ng=2

* neutralize the pair drains
* A half-width device, drain and source on the opposite output, cancels each pair
* device's drain overlap, so the output swing does not kick the hold capacitors.
xna1 OUTP GA OUTP VSS sg13_lv_nmos w=6u l=0.2u
xna2 OUTN GB OUTN VSS sg13_lv_nmos w=6u l=0.2u
xnb1 OUTP GC OUTP VSS sg13_lv_nmos w=6u l=0.2u
xnb2 OUTN GD OUTN VSS sg13_lv_nmos w=6u l=0.2u

* tails: 80 uA each from VBN, no switch
* 8/0.5: the lower pair of an outer comparator has its gate at 0.775 V, so with
* slow devices, 85 C and bcs passives a 1 um tail was 10 mV short of VDSAT
xmta SA VBN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2
xmtb SB VBN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2

* loads: 14 um of rppd, about 3.8 kohm, 0.30 V drop at 80 uA
* The upper pair of an outer comparator has its gate at 0.925 V, so with fast
* devices at 1.08 V and 85 C a longer load takes it below VDSAT + 50 mV at
* trim code 7 (18 um left it 19 mV below VDSAT, 16 um 22 mV above).
xrlp VDDA OUTP VSS rppd w=1u l=14u b=0
xrln VDDA OUTN VSS rppd w=1u l=14u b=0
* dummy strips outside the loads, 1/14 like them with both ends on VDDA, so
* that each load has poly beside it on both sides and the two etch alike
xrdn VDDA VDDA VSS rppd w=1u l=14u b=0
xrdp VDDA VDDA VSS rppd w=1u l=14u b=0

* offset storage: 54 fF series capacitors, far ends to VB while zeroing
xcsp OUTP XP cap_cmim w=6u l=6u
xcsn OUTN XN cap_cmim w=6u l=6u
* 4/0.13 PMOS: about 1.5 kohm at VB, small beside the loads in the zeroing time
* constant, and little junction on the latch input
xszxp XP ZRXN VB VDDA sg13_lv_pmos w=4u l=0.13u ng=2
xszxn XN ZRXN VB VDDA sg13_lv_pmos w=4u l=0.13u ng=2

* output equalizer from CLK rise until zeroing
* The outputs are shorted while the gates still float at the held input, so
* zeroing starts from a small difference after a full-scale swing.
xseq OUTP EQN OUTN VDDA sg13_lv_pmos w=3u l=0.13u
.ends preamp
