* negres_core: Ercan's self-cascode floating negative resistor as a threshold-cancelling quad,
* IHP SG13G2, 1.2 V. This file is the schematic netlist and, expanded by tcl/netlist.tcl, the LVS
* source. Why this topology: cells/negres_core/explore.md (the design study) and design.md.
*
* Four self-cascode composites (top M1-M4 over bottom M5-M8) whose sources are not a shared tail
* but two low-impedance nodes that follow the inputs:
*   SA = V1 - VGS0   set by follower CF1 (M16/M17, gate V1) at a fixed current I0
*   SB = V2 - VGS0   set by follower CF2 (M18/M19, gate V2) at a fixed current I0
*   C1 = M1/M5  gate V1, source SB, drain NA (PMOS diode M9, mirrored by M10 into V1)
*   C2 = M2/M6  gate V1, source SB, drain V2
*   C3 = M3/M7  gate V2, source SA, drain NB (PMOS diode M11, mirrored by M12 into V2)
*   C4 = M4/M8  gate V2, source SA, drain V1
* With vd = V1 - V2 the gate-V1 composites see VGS0 + vd and the gate-V2 composites VGS0 - vd, so in
* the square law I1 = I2 = K/2 (Vov0 + vd)^2 and I3 = I4 = K/2 (Vov0 - vd)^2, and
*   i1 = I4 - I1 = -2 K Vov0 vd ,   i2 = I2 - I3 = +2 K Vov0 vd :
* exactly linear for |vd| < Vov0 (the squares cancel), i1 = -i2 by construction (floating).
* R12 = -1/(2 K Vov0) = -[8 K I0]^-1/2, K = kn a/(a+1) W/L of the composite (design.md).
*
* The followers are flipped voltage followers: a PMOS source (M14/M15) forces I0 into the
* follower's drain FA/FB, and the sink M20/M21 (gate driven from FA/FB through the level shifter
* M22/M23) takes whatever the composites at SA/SB return, so the follower current, and with it
* VGS0, stays I0 at every vd. The level shifter (biased at I0/2: M27 is half of M13, M24/M25 copy
* M26) lets FA sit one VGS above the sink's gate, which keeps the follower saturated while the
* sink works in triode at SA/SB of 30..150 mV.
* The FVF loop (FA -> GA -> SA -> FA) has three poles: MC1/MC2 (a MOS capacitor, 0.2 pF) in
* series with RZ1/RZ2 (rhigh, about 22 kohm with its contacts) make FA the dominant pole with a
* zero near 38 MHz that restores the phase margin (without them the loop oscillates near 135 MHz);
* MB1/MB2 (MOS capacitors, 0.1 pF, gate on the port, channel on SA/SB) carry V1/V2 onto SA/SB
* above the loop's bandwidth, so the quad keeps its conductance where the loop has run out of
* gain (without them |Z12| peaks by 3 dB near 180 MHz).
* Bias: I0 is drawn OUT of IBIAS by the DAC (PMOS diode M13); M14, M15 copy it, M27 half of it.
*
* Forward body bias (issue 13, attempt 3; cells/negres_core/explore.md, attempts.md): the six
* composites sit in an isolated p-well VBW (nBuLay under an nwell ring on VDD) held above VSS by
* the well-bias diode MDW (long NMOS, gate = drain = VBW) fed with I0/2 by M28. The well's
* forward bias (VBW - SA about 0.25 V at code 8 at -40 C, up to 0.57 V at code 15 hot) lowers the
* composites' threshold by 30..95 mV, most where the headroom is shortest (high codes, hot, slow
* NMOS: MDW's VGS grows with I0 and with the NMOS corner); the quad's cancellation is kept, every
* composite seeing the same well. That headroom pays for a lower K (wb 1.0 um, Vov0 +9.5 %),
* which brings the THD at -40 C inside 1 % at every corner.
*
* Named parameters: a = (W/L)top / (W/L)bottom of each composite; wb, lsc = W and L of the bottom
* device, so (W/L) in the R12 law is wb/lsc; wp, lpm = PMOS mirror loads; wbp, lbp = PMOS bias;
* wf, lf = FVF sinks; wls, lls = level shifters; wnb, lnb = their NMOS bias; wcc, lcc = loop
* compensation capacitor; lrz = length of the 0.5 um wide rhigh zero resistor; wcb, lcb = the
* port-to-source bootstrap capacitor; wdw, ldw = the well-bias diode (two fingers).
.subckt negres_core V1 V2 IBIAS VDD VSS
+ a=2 wb=1.0u lsc=1u wp=4u lpm=1u wbp=20u lbp=1u wf=32u lf=0.5u wls=1u lls=2u wnb=4u lnb=1u
+ wcc=4u lcc=4u lrz=6.66u wcb=3u lcb=2.5u wdw=1u ldw=2.5u
* cross composites (bulk: the isolated well VBW), gate V1, sources at SB
XM1  NA  V1 X1 VBW sg13_lv_nmos w={a*wb} l={lsc} ng=2
XM5  X1  V1 SB VBW sg13_lv_nmos w={wb}   l={lsc} ng=1
XM2  V2  V1 X2 VBW sg13_lv_nmos w={a*wb} l={lsc} ng=2
XM6  X2  V1 SB VBW sg13_lv_nmos w={wb}   l={lsc} ng=1
* cross composites, gate V2, sources at SA
XM3  NB  V2 X3 VBW sg13_lv_nmos w={a*wb} l={lsc} ng=2
XM7  X3  V2 SA VBW sg13_lv_nmos w={wb}   l={lsc} ng=1
XM4  V1  V2 X4 VBW sg13_lv_nmos w={a*wb} l={lsc} ng=2
XM8  X4  V2 SA VBW sg13_lv_nmos w={wb}   l={lsc} ng=1
* followers (composites of the same size): CF1 sets SA from V1, CF2 sets SB from V2
XM16 FA  V1 X5 VBW sg13_lv_nmos w={a*wb} l={lsc} ng=2
XM17 X5  V1 SA VBW sg13_lv_nmos w={wb}   l={lsc} ng=1
XM18 FB  V2 X6 VBW sg13_lv_nmos w={a*wb} l={lsc} ng=2
XM19 X6  V2 SB VBW sg13_lv_nmos w={wb}   l={lsc} ng=1
* FVF sinks and their level shifters
XM20 SA  GA  VSS VSS sg13_lv_nmos w={wf}  l={lf}  ng=8
XM21 SB  GB  VSS VSS sg13_lv_nmos w={wf}  l={lf}  ng=8
XM22 VDD FA  GA  VSS sg13_lv_nmos w={wls} l={lls} ng=1
XM23 VDD FB  GB  VSS sg13_lv_nmos w={wls} l={lls} ng=1
XM24 GA  NBI VSS VSS sg13_lv_nmos w={wnb} l={lnb} ng=1
XM25 GB  NBI VSS VSS sg13_lv_nmos w={wnb} l={lnb} ng=1
XM26 NBI NBI VSS VSS sg13_lv_nmos w={wnb} l={lnb} ng=1
* PMOS current mirrors (loads): ID1 -> V1, ID3 -> V2
XM9  NA  NA VDD VDD sg13_lv_pmos w={wp} l={lpm} ng=2
XM10 V1  NA VDD VDD sg13_lv_pmos w={wp} l={lpm} ng=2
XM11 NB  NB VDD VDD sg13_lv_pmos w={wp} l={lpm} ng=2
XM12 V2  NB VDD VDD sg13_lv_pmos w={wp} l={lpm} ng=2
* bias: I0 out of IBIAS; I0 into each follower drain, I0/2 into the level-shifter bias diode
XM13 IBIAS IBIAS VDD VDD sg13_lv_pmos w={wbp} l={lbp} ng=4
XM14 FA    IBIAS VDD VDD sg13_lv_pmos w={wbp} l={lbp} ng=4
XM15 FB    IBIAS VDD VDD sg13_lv_pmos w={wbp} l={lbp} ng=4
XM27 NBI   IBIAS VDD VDD sg13_lv_pmos w={wbp/2} l={lbp} ng=2
* well bias: I0/2 into the diode MDW, VBW = VGS(MDW)
XM28 VBW   IBIAS VDD VDD sg13_lv_pmos w={wbp/2} l={lbp} ng=4
XMDW VBW   VBW   VSS VSS sg13_lv_nmos w={wdw} l={ldw} ng=2
* FVF loop compensation (series RC from FA/FB to VSS) and the port-to-source bootstrap
XRZ1 FA  ZA  VSS rhigh w=0.5u l={lrz}
XRZ2 FB  ZB  VSS rhigh w=0.5u l={lrz}
XMC1 VSS ZA  VSS VSS sg13_lv_nmos w={wcc} l={lcc} ng=1
XMC2 VSS ZB  VSS VSS sg13_lv_nmos w={wcc} l={lcc} ng=1
XMB1 SA  V1  SA  VSS sg13_lv_nmos w={wcb} l={lcb} ng=1
XMB2 SB  V2  SB  VSS sg13_lv_nmos w={wcb} l={lcb} ng=1
.ends negres_core
