* Design-study reference (cells/negres_core/explore.md): the Release 1 core as landed, with the
* bias diode resized so a 0.6 uA LSB into IBIAS gives the Release 1 tail current (2 x 1.5 uA per
* code): M14/M15 copy 5*I0 instead of 2*I0 of a 1.5 uA LSB.
* ibias: in
*
* Two cross-coupled differential pairs of self-cascode composites (top M1-M4 over bottom M5-M8):
*   pair A  C1 = M1/M5 (gate V1, drain -> PMOS diode NA)   C4 = M4/M8 (gate V2, drain V1)   tail SA
*   pair B  C2 = M2/M6 (gate V1, drain V2)                 C3 = M3/M7 (gate V2, drain -> NB) tail SB
* M9/M10 mirror ID1 into V1, M11/M12 mirror ID3 into V2, so i1 = ID4 - ID1 and i2 = ID2 - ID3:
* i1 = -i2 holds by construction and the common mode carries no bias-mismatch current.
* R12 = -1/gm(composite at I0) = -[2 kn a/(a+1) (W/L) I0]^-1/2  (see design.md).
* M13 is the bias diode fed from IBIAS (I0 flows in); M14/M15 copy 5*I0 into each tail.
*
* Named parameters: a = (W/L)top / (W/L)bottom of each composite; wb, lsc = W and L of the bottom
* device, so (W/L) in the R12 law is wb/lsc; wp, lpm = PMOS mirror; wt, lt = bias diode unit.
.subckt negres_core V1 V2 IBIAS VDD VSS
+ a=4 wb=1.5u lsc=1u wp=8u lpm=1u wt=20u lt=1u
* pair A
XM1  NA  V1 X1 VSS sg13_lv_nmos w={a*wb} l={lsc} ng=2
XM5  X1  V1 SA VSS sg13_lv_nmos w={wb}   l={lsc} ng=1
XM4  V1  V2 X4 VSS sg13_lv_nmos w={a*wb} l={lsc} ng=2
XM8  X4  V2 SA VSS sg13_lv_nmos w={wb}   l={lsc} ng=1
* pair B
XM2  V2  V1 X2 VSS sg13_lv_nmos w={a*wb} l={lsc} ng=2
XM6  X2  V1 SB VSS sg13_lv_nmos w={wb}   l={lsc} ng=1
XM3  NB  V2 X3 VSS sg13_lv_nmos w={a*wb} l={lsc} ng=2
XM7  X3  V2 SB VSS sg13_lv_nmos w={wb}   l={lsc} ng=1
* PMOS current mirrors (loads): ID1 -> V1, ID3 -> V2
XM9  NA  NA VDD VDD sg13_lv_pmos w={wp} l={lpm} ng=2
XM10 V1  NA VDD VDD sg13_lv_pmos w={wp} l={lpm} ng=2
XM11 NB  NB VDD VDD sg13_lv_pmos w={wp} l={lpm} ng=2
XM12 V2  NB VDD VDD sg13_lv_pmos w={wp} l={lpm} ng=2
* bias: I0 into IBIAS, 5*I0 into each tail
XM13 IBIAS IBIAS VSS VSS sg13_lv_nmos w={wt}   l={lt} ng=4
XM14 SA    IBIAS VSS VSS sg13_lv_nmos w={5*wt} l={lt} ng=20
XM15 SB    IBIAS VSS VSS sg13_lv_nmos w={5*wt} l={lt} ng=20
.ends negres_core
