* idac4: binary-weighted 4-bit current-steering DAC (current sink) with cascoded unit sinks,
* IHP SG13G2, 1.2 V single supply. Bias of the floating negative resistor (cells/negres_core):
*   I(IOUT) = code x I_LSB drawn OUT of IOUT (the core's IBIAS pin, a PMOS diode at VDD),
*   code = B0 + 2 B1 + 4 B2 + 8 B3,  I_LSB = the current sourced INTO IREF (cells/ref_dvbe).
* Schematic netlist and LVS source. Design note with hand analysis and measurements:
* cells/idac4/design.md.
*
* Parts and why:
*   MR        reference diode, drain = gate = IREF: one unit cell, the same device as every sink.
*   MU0..MU14 15 unit sinks (gate IREF) in binary groups, each group on its own drain node Si:
*             bit 0 MU0; bit 1 MU1-2; bit 2 MU3-6; bit 3 MU7-14. Every unit is always on
*             (current steering), so no unit leaves saturation, no gate node is recharged at a
*             code change, and a code change only moves the switches: glitch-small, fast.
*   MC0..MC3  cascode of each group (gate VC, w = 2^i wc, fingers of wc): holds every sink drain
*             Si at the reference diode's Vds (VGS of a unit at I_LSB), so the sinks copy MR
*             with no channel-length-modulation error (gain error) and I(IOUT) does not depend on
*             V(IOUT) (output resistance gm*ro^2). Without them the long unit still has
*             VA ~ 6 V: +5.7 % gain error and a 4 % change of I(IOUT) over 0.45..0.85 V.
*   MNB,MPB1,MPB2,MCB,MBB  cascode bias: MNB (a unit) copies I_LSB into the PMOS diode MPB1;
*             MPB2 returns it into the stack MCB (cascode replica, diode) over MBB (unit
*             diode), so VC = VGS(unit) + VGS(cascode replica): the cascode sources, and so the
*             sink drains, sit at VGS(unit) = V(IREF) at every corner and temperature.
*             Cost: 2 x I_LSB of supply current.
*   MSi/MDi   NMOS differential switch pair of bit i on the cascode drain Ti: MSi (gate Bi)
*             steers the group current to IOUT, MDi (gate BBi) dumps it to VDD. Full 0/1.2 V gate
*             swing: the on switch is in triode (mV drop), the off switch has Vgs < -0.3 V.
*             w = 2^i wsw (fingers of wsw): the same current density and drop in every bit,
*             and the gate feedthrough of the rising and falling bits nearly cancels at 7 <-> 8.
*   MPi/MNi   local inverter per bit (own transistors) making BBi = not Bi.
*
* Unit sizing rule (Pelgrom): sigma(I)/I = (gm/I) A_VT / sqrt(W L), A_VT = 3.9 mV um per device
* (kit mismatch model; 100-run MC of one device gave 3.6..4.0 mV um). Worst DNL is at 7 -> 8 with
* sigma = sqrt(15) sigma_u, so 3 sigma <= 0.5 LSB needs sigma_u <= 4.3 %. W/L = 1/8 (gm/I =
* 10.6 /V at 0.6 uA, moderate inversion) and W L = 8 um^2 give sigma_u = 1.4 %: keep
* W L >= 8 um^2 and W/L <= 1/8 (a lower W/L lowers gm/I, at the price of VGS and headroom).
*
* Named parameters: wu, lu = unit sink, reference diode and bias units; wc, lc = unit cascode
* (group i: 2^i fingers); kcb = width of the cascode replica MCB in unit cascodes (kcb > 1 lowers
* the sink Vds below V(IREF) for more compliance); wsw, lsw = unit switch (bit i: 2^i fingers);
* wpb, lpb = PMOS of the bias mirror; wpi, lpi / wni, lni = the bit inverters' PMOS / NMOS.
.subckt idac4 IREF IOUT B0 B1 B2 B3 VDD VSS
+ wu=1u lu=8u wc=1u lc=0.5u kcb=1 wsw=0.5u lsw=0.13u wpb=1u lpb=4u
+ wpl=0.3u wnl=1u wpi=0.6u wni=0.3u wph=2u wnh=0.15u lg=0.13u
* reference diode
XMR   IREF IREF VSS VSS sg13_lv_nmos w={wu} l={lu} ng=1
* unit sinks: bit 0 (1 unit)
XMU0  S0 IREF VSS VSS sg13_lv_nmos w={wu} l={lu} ng=1
* bit 1 (2 units)
XMU1  S1 IREF VSS VSS sg13_lv_nmos w={wu} l={lu} ng=1
XMU2  S1 IREF VSS VSS sg13_lv_nmos w={wu} l={lu} ng=1
* bit 2 (4 units)
XMU3  S2 IREF VSS VSS sg13_lv_nmos w={wu} l={lu} ng=1
XMU4  S2 IREF VSS VSS sg13_lv_nmos w={wu} l={lu} ng=1
XMU5  S2 IREF VSS VSS sg13_lv_nmos w={wu} l={lu} ng=1
XMU6  S2 IREF VSS VSS sg13_lv_nmos w={wu} l={lu} ng=1
* bit 3 (8 units)
XMU7  S3 IREF VSS VSS sg13_lv_nmos w={wu} l={lu} ng=1
XMU8  S3 IREF VSS VSS sg13_lv_nmos w={wu} l={lu} ng=1
XMU9  S3 IREF VSS VSS sg13_lv_nmos w={wu} l={lu} ng=1
XMU10 S3 IREF VSS VSS sg13_lv_nmos w={wu} l={lu} ng=1
XMU11 S3 IREF VSS VSS sg13_lv_nmos w={wu} l={lu} ng=1
XMU12 S3 IREF VSS VSS sg13_lv_nmos w={wu} l={lu} ng=1
XMU13 S3 IREF VSS VSS sg13_lv_nmos w={wu} l={lu} ng=1
XMU14 S3 IREF VSS VSS sg13_lv_nmos w={wu} l={lu} ng=1
* cascodes (gate VC) hold every sink drain at the reference diode's Vds
XMC0  T0 VC S0 VSS sg13_lv_nmos w={wc}   l={lc} ng=1
XMC1  T1 VC S1 VSS sg13_lv_nmos w={2*wc} l={lc} ng=2
XMC2  T2 VC S2 VSS sg13_lv_nmos w={4*wc} l={lc} ng=4
XMC3  T3 VC S3 VSS sg13_lv_nmos w={8*wc} l={lc} ng=8
* cascode bias: MNB copies I_LSB into the PMOS diode MPB1, MPB2 returns it into the stack
* MCB (cascode replica, gate = drain = VC) over MBB (unit diode): VC = VGS(unit) + VGS(cascode)
XMNB  PB IREF VSS VSS sg13_lv_nmos w={wu} l={lu} ng=1
XMPB1 PB PB VDD VDD sg13_lv_pmos w={wpb} l={lpb} ng=1
XMPB2 VC PB VDD VDD sg13_lv_pmos w={wpb} l={lpb} ng=1
XMCB  VC VC YB VSS sg13_lv_nmos w={kcb*wc} l={lc} ng=1
XMBB  YB YB VSS VSS sg13_lv_nmos w={wu} l={lu} ng=1
* switch pairs: MSi to IOUT when Bi = 1, MDi to VDD when Bi = 0
XMS0  IOUT BS0  T0 VSS sg13_lv_nmos w={wsw}   l={lsw} ng=1
XMD0  VDD  BB0 T0 VSS sg13_lv_nmos w={wsw}   l={lsw} ng=1
XMS1  IOUT BS1  T1 VSS sg13_lv_nmos w={2*wsw} l={lsw} ng=2
XMD1  VDD  BB1 T1 VSS sg13_lv_nmos w={2*wsw} l={lsw} ng=2
XMS2  IOUT BS2  T2 VSS sg13_lv_nmos w={4*wsw} l={lsw} ng=4
XMD2  VDD  BB2 T2 VSS sg13_lv_nmos w={4*wsw} l={lsw} ng=4
XMS3  IOUT BS3  T3 VSS sg13_lv_nmos w={8*wsw} l={lsw} ng=8
XMD3  VDD  BB3 T3 VSS sg13_lv_nmos w={8*wsw} l={lsw} ng=8
* bit drivers, make-before-break: the low-threshold inverter MPLi/MNLi (B -> BNi) and the buffer
* MPSi/MNSi (BNi -> BSi) drive the output switch; the high-threshold inverter MPHi/MNHi (B -> BBi)
* drives the dump switch. For vth_low < B < vth_high both gates are high, so the tail never floats.
XMPL0 BN0 B0  VDD VDD sg13_lv_pmos w={wpl} l={lg} ng=1
XMNL0 BN0 B0  VSS VSS sg13_lv_nmos w={wnl} l={lg} ng=1
XMPS0 BS0 BN0 VDD VDD sg13_lv_pmos w={wpi} l={lg} ng=1
XMNS0 BS0 BN0 VSS VSS sg13_lv_nmos w={wni} l={lg} ng=1
XMPH0 BB0 B0  VDD VDD sg13_lv_pmos w={wph} l={lg} ng=1
XMNH0 BB0 B0  VSS VSS sg13_lv_nmos w={wnh} l={lg} ng=1
XMPL1 BN1 B1  VDD VDD sg13_lv_pmos w={wpl} l={lg} ng=1
XMNL1 BN1 B1  VSS VSS sg13_lv_nmos w={wnl} l={lg} ng=1
XMPS1 BS1 BN1 VDD VDD sg13_lv_pmos w={wpi} l={lg} ng=1
XMNS1 BS1 BN1 VSS VSS sg13_lv_nmos w={wni} l={lg} ng=1
XMPH1 BB1 B1  VDD VDD sg13_lv_pmos w={wph} l={lg} ng=1
XMNH1 BB1 B1  VSS VSS sg13_lv_nmos w={wnh} l={lg} ng=1
XMPL2 BN2 B2  VDD VDD sg13_lv_pmos w={wpl} l={lg} ng=1
XMNL2 BN2 B2  VSS VSS sg13_lv_nmos w={wnl} l={lg} ng=1
XMPS2 BS2 BN2 VDD VDD sg13_lv_pmos w={wpi} l={lg} ng=1
XMNS2 BS2 BN2 VSS VSS sg13_lv_nmos w={wni} l={lg} ng=1
XMPH2 BB2 B2  VDD VDD sg13_lv_pmos w={wph} l={lg} ng=1
XMNH2 BB2 B2  VSS VSS sg13_lv_nmos w={wnh} l={lg} ng=1
XMPL3 BN3 B3  VDD VDD sg13_lv_pmos w={wpl} l={lg} ng=1
XMNL3 BN3 B3  VSS VSS sg13_lv_nmos w={wnl} l={lg} ng=1
XMPS3 BS3 BN3 VDD VDD sg13_lv_pmos w={wpi} l={lg} ng=1
XMNS3 BS3 BN3 VSS VSS sg13_lv_nmos w={wni} l={lg} ng=1
XMPH3 BB3 B3  VDD VDD sg13_lv_pmos w={wph} l={lg} ng=1
XMNH3 BB3 B3  VSS VSS sg13_lv_nmos w={wnh} l={lg} ng=1
.ends idac4
