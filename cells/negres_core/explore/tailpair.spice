* Design-study candidate A (cells/negres_core/explore.md): the Release 1 tail-biased pairs, resized.
* Same topology as Release 1; the resize spends the headroom the study found short:
*   - I0 enters at 0.6 uA per code (the quads' LSB) and the tails copy 8*I0 (M14/M15 = 8x M13),
*     so each composite carries 4 x 0.6 uA = 2.4 uA per code, 1.6x the Release 1 current: more
*     Vov for THD at -40 C;
*   - tails 64 um wide (1.6x Release 1), moderate inversion, so they keep their VDSsat as the
*     current grows;
*   - a = 6 (top 9 um / 1 um over the 1.5 um / 1 um bottom): a larger self-cascode ratio, K up by
*     a/(a+1) = 0.86 against 0.8, for the ratio at the top codes.
* ibias: in
*
* Two cross-coupled differential pairs of self-cascode composites (top M1-M4 over bottom M5-M8):
*   pair A  C1 = M1/M5 (gate V1, drain -> PMOS diode NA)   C4 = M4/M8 (gate V2, drain V1)   tail SA
*   pair B  C2 = M2/M6 (gate V1, drain V2)                 C3 = M3/M7 (gate V2, drain -> NB) tail SB
* M9/M10 mirror ID1 into V1, M11/M12 mirror ID3 into V2, so i1 = ID4 - ID1 and i2 = ID2 - ID3:
* i1 = -i2 holds by construction and the common mode carries no bias-mismatch current.
* R12 = -1/gm(composite at I0) = -[2 kn a/(a+1) (W/L) I0]^-1/2  (see design.md).
* M13 is the bias diode fed from IBIAS (I0 flows in); M14/M15 copy 8*I0 into each tail.
*
* Named parameters: a = (W/L)top / (W/L)bottom of each composite; wb, lsc = W and L of the bottom
* device, so (W/L) in the R12 law is wb/lsc; wp, lpm = PMOS mirror; wt, lt = bias diode unit.
.subckt negres_core V1 V2 IBIAS VDD VSS
+ a=6 wb=1.5u lsc=1u wp=8u lpm=1u wt=8u lt=1u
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
* bias: I0 into IBIAS, 8*I0 into each tail
XM13 IBIAS IBIAS VSS VSS sg13_lv_nmos w={wt}   l={lt} ng=2
XM14 SA    IBIAS VSS VSS sg13_lv_nmos w={8*wt} l={lt} ng=16
XM15 SB    IBIAS VSS VSS sg13_lv_nmos w={8*wt} l={lt} ng=16
.ends negres_core
