* ref_dvbe (candidate, NOT the cell in use): the reference resized for mismatch, design.md section 8.
* Not adopted in issue 7: with 102 npn instances on two nodes, ngspice's SPARSE solver fills in (a
* step of the extracted top's THD transient takes about 0.3 s, ten times the cell in use), and its
* KLU solver, which is fast here, fails the top's operating point at ss -40 C. Drop it in place of
* cells/ref_dvbe/ref_dvbe.spice once the benches have a solver strategy for it.
* Sized for mismatch (issue 7 review; design.md section 8): the first sizing gave sigma(I_LSB) =
* 8.3 % (60-seed Monte Carlo of the top), 84 % of the variance from the two npn13G2. The kit's HBT
* mismatch draws the emitter area once per X-instance, whatever its Nx or m= (sigma(Vbe) = 2.68 mV
* per instance), so Q1 (one unit) against Q2 (m=8, one draw) put 3.8 mV on a 55 mV dVbe. Here Q1
* is 6 and Q2 96 separate unit instances (area ratio 16, dVbe = 73 mV): sigma(dVbe) = 1.13 mV. The
* kit's MOS mismatch draws dW = 4 nm once per instance too, so units are 1 um wide, not 0.5. The
* OTA tails and the bias diode (XMT1, XMT2, XMNB) are 2 um long, not 10: with V(A) lower at the
* sparser Q1, a 10 um tail kept only 7 mV of Vds - Vdsat at sf 125 C (34 mV now).
* sigma(I_LSB) of the top is now 2.8 % (the DAC's reference diode 1.4 % of it).
* IREF SOURCES I_REF(T) = 0.6 uA * (1.2*PTAT(T) - 0.2*CTAT(T)) into the DAC's NMOS unit diode
* (tcl/law.tcl with alpha = 1.2; shapes of cells/negres_core/ilaw.md section 1). VDD = 1.2 V, VSS = 0.
* Hand analysis and measured tables: cells/ref_dvbe/design.md.  No ideal elements; every device is
* an X-call to a kit subcircuit (sg13_lv_nmos/pmos, npn13G2, rppd).
*
* PTAT core (same arrangement as benches/refshape.spice, so the shapes match the law):
*   XQ1_1..6 and XQ2_1..96: separate npn13G2 Nx=1 units (one mismatch draw each), diode-connected; XR1 rppd 0.5 x l1
*   under XQ2. XMPA/XMPB (mbr unit PMOS each) feed A and B; OTA1 forces V(A)=V(B), so each branch
*   carries IP = dVbe/R1 = 73 mV/48 kohm = 1.52 uA at 27 C.
* OTA1 / OTA2: NMOS-input 5-transistor OTAs (Vbe spans 0.55..0.77 V, no room for a PMOS pair). Each
*   input is a self-cascoded (composite) pair XMNk (long, w=win l=lin) + XMNkC (wide, w=wic l=lic):
*   the kit's lv NMOS has large DIBL even at L=10 um (gain ~30 as a single device); the composite
*   raises the OTA gain to ~45 dB with no extra bias and no extra headroom.
*   OTA1 load (mload units) runs at the branch PMOS current density, so its output sits at the same
*   Vsg as its diode side: no systematic offset, at every temperature (its tail is PTAT too).
*   OTA1 in+ = B, in- = A, out = VP (PTAT PMOS gate line).  OTA2 in+ = C, in- = A, out = VC.
* CTAT: XMPC (mctb units of w=wpc) drives XR2 rppd 0.5 x l2 from VDD; OTA2 forces
*   V(C) = V(A) = Vbe1, so IC = Vbe1/R2 at 27 C.  XCC (mcomp PMOS caps, VC to VDD) is the
*   CTAT loop's compensation (its loop gain has gm_p*R2 ~ 7 in it; PM 55..65 deg, loopgain bench).
* Bias: XMPN (mbias units of VP) -> XMNB diode NB; OTA tails XMT1 (mtail) / XMT2 (mtail2) mirror NB.
* Output mix at IREF:
*   XMPO: mptat/mbr = 7/15 of IP  -> +0.721 uA PTAT (1.2 x 0.6 uA)
*   XMPCC: mcc/mctb = 1/13 of IC into a self-cascoded NMOS diode (XMND + XMNDC), copied 1:1 by
*   XMNO + XMNOC, which SINKS 0.122 uA CTAT (0.2 x 0.6 uA) from IREF. The self-cascode keeps the
*   bottom devices at equal Vds (a plain NMOS mirror was 10..40 % off with its diode at 0.1..0.2 V).
*   Net I_REF = 0.600 uA at 27 C (tt); l1 and l2 set it and the law's alpha of 1.2 (the sparser
*   Q1 runs at Vbe1 = 0.629 V with a steeper CTAT, so the plain mirror ratio gives alpha_eff 1.18).
* Start-up: XMSP (0.15/100 um, always on, ~60 nA) pulls S up; XMPS copies one VP unit into the
*   sense diode XMNS (NS); XMSN (msn = 2 units of NS) pulls S to ~15 mV once the reference runs
*   (it sinks 2x the PMOS unit current against XMSP's ~60 nA). While S is high, XMST / XMST2 pull VP and VC
*   down into NB, so the branch PMOS, the bias diode and both OTA tails all get current at once.
*   Running, XMST/XMST2 have Vgs = V(S) - V(NB) ~ -0.24 V: I_REF moves by <= 5.1e-4 with them present (ff, 125 C).
*   The sense diode is separate from NB so that the start-up current (into NB) cannot switch
*   itself off before the reference runs.
* Parameters: l1/l2 resistor lengths; wpu/lpu PMOS unit, wpc CTAT PMOS unit width; wnu/lnu NMOS
*   unit, ltail the OTA tails' and bias diode's length; win/lin/wic/lic OTA1 composite input pair,
*   win2/lin2 OTA2's; wsb/lsb/wsc/lsc CTAT sink
*   self-cascode; mirror ratios (unit multiples) mbr, mptat, mctb, mcc, mcd, mco, mbias, mnb,
*   mtail, mload, mtail2, mload2; mcomp compensation caps; wst/wst2/lst/msn start-up.
.subckt ref_dvbe IREF VDD VSS l1=94.71u l2=850.7u wpu=1u lpu=10u wpc=1u wnu=1u lnu=10u win=4u lin=20u wic=10u lic=2u win2=2u lin2=10u
+ mbr=15 mptat=7 mctb=13 mcc=1 mcd=1 mco=1 wsb=1u lsb=40u wsc=10u lsc=5u mbias=4 mnb=4 mtail=8 mload=4 mtail2=2 mload2=2 ltail=2u mcomp=4 wst=1u wst2=1u lst=1u msn=2
* PTAT core
XQ1_1 A A VSS VSS npn13G2 Nx=1
XQ1_2 A A VSS VSS npn13G2 Nx=1
XQ1_3 A A VSS VSS npn13G2 Nx=1
XQ1_4 A A VSS VSS npn13G2 Nx=1
XQ1_5 A A VSS VSS npn13G2 Nx=1
XQ1_6 A A VSS VSS npn13G2 Nx=1
XQ2_1 B B E2 VSS npn13G2 Nx=1
XQ2_2 B B E2 VSS npn13G2 Nx=1
XQ2_3 B B E2 VSS npn13G2 Nx=1
XQ2_4 B B E2 VSS npn13G2 Nx=1
XQ2_5 B B E2 VSS npn13G2 Nx=1
XQ2_6 B B E2 VSS npn13G2 Nx=1
XQ2_7 B B E2 VSS npn13G2 Nx=1
XQ2_8 B B E2 VSS npn13G2 Nx=1
XQ2_9 B B E2 VSS npn13G2 Nx=1
XQ2_10 B B E2 VSS npn13G2 Nx=1
XQ2_11 B B E2 VSS npn13G2 Nx=1
XQ2_12 B B E2 VSS npn13G2 Nx=1
XQ2_13 B B E2 VSS npn13G2 Nx=1
XQ2_14 B B E2 VSS npn13G2 Nx=1
XQ2_15 B B E2 VSS npn13G2 Nx=1
XQ2_16 B B E2 VSS npn13G2 Nx=1
XQ2_17 B B E2 VSS npn13G2 Nx=1
XQ2_18 B B E2 VSS npn13G2 Nx=1
XQ2_19 B B E2 VSS npn13G2 Nx=1
XQ2_20 B B E2 VSS npn13G2 Nx=1
XQ2_21 B B E2 VSS npn13G2 Nx=1
XQ2_22 B B E2 VSS npn13G2 Nx=1
XQ2_23 B B E2 VSS npn13G2 Nx=1
XQ2_24 B B E2 VSS npn13G2 Nx=1
XQ2_25 B B E2 VSS npn13G2 Nx=1
XQ2_26 B B E2 VSS npn13G2 Nx=1
XQ2_27 B B E2 VSS npn13G2 Nx=1
XQ2_28 B B E2 VSS npn13G2 Nx=1
XQ2_29 B B E2 VSS npn13G2 Nx=1
XQ2_30 B B E2 VSS npn13G2 Nx=1
XQ2_31 B B E2 VSS npn13G2 Nx=1
XQ2_32 B B E2 VSS npn13G2 Nx=1
XQ2_33 B B E2 VSS npn13G2 Nx=1
XQ2_34 B B E2 VSS npn13G2 Nx=1
XQ2_35 B B E2 VSS npn13G2 Nx=1
XQ2_36 B B E2 VSS npn13G2 Nx=1
XQ2_37 B B E2 VSS npn13G2 Nx=1
XQ2_38 B B E2 VSS npn13G2 Nx=1
XQ2_39 B B E2 VSS npn13G2 Nx=1
XQ2_40 B B E2 VSS npn13G2 Nx=1
XQ2_41 B B E2 VSS npn13G2 Nx=1
XQ2_42 B B E2 VSS npn13G2 Nx=1
XQ2_43 B B E2 VSS npn13G2 Nx=1
XQ2_44 B B E2 VSS npn13G2 Nx=1
XQ2_45 B B E2 VSS npn13G2 Nx=1
XQ2_46 B B E2 VSS npn13G2 Nx=1
XQ2_47 B B E2 VSS npn13G2 Nx=1
XQ2_48 B B E2 VSS npn13G2 Nx=1
XQ2_49 B B E2 VSS npn13G2 Nx=1
XQ2_50 B B E2 VSS npn13G2 Nx=1
XQ2_51 B B E2 VSS npn13G2 Nx=1
XQ2_52 B B E2 VSS npn13G2 Nx=1
XQ2_53 B B E2 VSS npn13G2 Nx=1
XQ2_54 B B E2 VSS npn13G2 Nx=1
XQ2_55 B B E2 VSS npn13G2 Nx=1
XQ2_56 B B E2 VSS npn13G2 Nx=1
XQ2_57 B B E2 VSS npn13G2 Nx=1
XQ2_58 B B E2 VSS npn13G2 Nx=1
XQ2_59 B B E2 VSS npn13G2 Nx=1
XQ2_60 B B E2 VSS npn13G2 Nx=1
XQ2_61 B B E2 VSS npn13G2 Nx=1
XQ2_62 B B E2 VSS npn13G2 Nx=1
XQ2_63 B B E2 VSS npn13G2 Nx=1
XQ2_64 B B E2 VSS npn13G2 Nx=1
XQ2_65 B B E2 VSS npn13G2 Nx=1
XQ2_66 B B E2 VSS npn13G2 Nx=1
XQ2_67 B B E2 VSS npn13G2 Nx=1
XQ2_68 B B E2 VSS npn13G2 Nx=1
XQ2_69 B B E2 VSS npn13G2 Nx=1
XQ2_70 B B E2 VSS npn13G2 Nx=1
XQ2_71 B B E2 VSS npn13G2 Nx=1
XQ2_72 B B E2 VSS npn13G2 Nx=1
XQ2_73 B B E2 VSS npn13G2 Nx=1
XQ2_74 B B E2 VSS npn13G2 Nx=1
XQ2_75 B B E2 VSS npn13G2 Nx=1
XQ2_76 B B E2 VSS npn13G2 Nx=1
XQ2_77 B B E2 VSS npn13G2 Nx=1
XQ2_78 B B E2 VSS npn13G2 Nx=1
XQ2_79 B B E2 VSS npn13G2 Nx=1
XQ2_80 B B E2 VSS npn13G2 Nx=1
XQ2_81 B B E2 VSS npn13G2 Nx=1
XQ2_82 B B E2 VSS npn13G2 Nx=1
XQ2_83 B B E2 VSS npn13G2 Nx=1
XQ2_84 B B E2 VSS npn13G2 Nx=1
XQ2_85 B B E2 VSS npn13G2 Nx=1
XQ2_86 B B E2 VSS npn13G2 Nx=1
XQ2_87 B B E2 VSS npn13G2 Nx=1
XQ2_88 B B E2 VSS npn13G2 Nx=1
XQ2_89 B B E2 VSS npn13G2 Nx=1
XQ2_90 B B E2 VSS npn13G2 Nx=1
XQ2_91 B B E2 VSS npn13G2 Nx=1
XQ2_92 B B E2 VSS npn13G2 Nx=1
XQ2_93 B B E2 VSS npn13G2 Nx=1
XQ2_94 B B E2 VSS npn13G2 Nx=1
XQ2_95 B B E2 VSS npn13G2 Nx=1
XQ2_96 B B E2 VSS npn13G2 Nx=1
XR1 E2 VSS VSS rppd w=0.5u l={l1}
XMPA A VP VDD VDD sg13_lv_pmos w={wpu} l={lpu} ng=1 m={mbr}
XMPB B VP VDD VDD sg13_lv_pmos w={wpu} l={lpu} ng=1 m={mbr}
* OTA1: in+ = B, in- = A, out = VP
XMN1 M1 B T1 VSS sg13_lv_nmos w={win} l={lin} ng=1
XMN1C D1 B M1 VSS sg13_lv_nmos w={wic} l={lic} ng=1
XMN2 M2 A T1 VSS sg13_lv_nmos w={win} l={lin} ng=1
XMN2C VP A M2 VSS sg13_lv_nmos w={wic} l={lic} ng=1
XML1 D1 D1 VDD VDD sg13_lv_pmos w={wpu} l={lpu} ng=1 m={mload}
XML2 VP D1 VDD VDD sg13_lv_pmos w={wpu} l={lpu} ng=1 m={mload}
XMT1 T1 NB VSS VSS sg13_lv_nmos w={wnu} l={ltail} ng=1 m={mtail}
* CTAT: V(C) = V(A) across R2
XMPC C VC VDD VDD sg13_lv_pmos w={wpc} l={lpu} ng=1 m={mctb}
XR2 C VSS VSS rppd w=0.5u l={l2}
XMN3 M3 C T2 VSS sg13_lv_nmos w={win2} l={lin2} ng=1
XMN3C D2 C M3 VSS sg13_lv_nmos w={wic} l={lic} ng=1
XMN4 M4 A T2 VSS sg13_lv_nmos w={win2} l={lin2} ng=1
XMN4C VC A M4 VSS sg13_lv_nmos w={wic} l={lic} ng=1
XML3 D2 D2 VDD VDD sg13_lv_pmos w={wpu} l={lpu} ng=1 m={mload2}
XML4 VC D2 VDD VDD sg13_lv_pmos w={wpu} l={lpu} ng=1 m={mload2}
XMT2 T2 NB VSS VSS sg13_lv_nmos w={wnu} l={ltail} ng=1 m={mtail2}
XCC VDD VC VDD VDD sg13_lv_pmos w=10u l=10u ng=1 m={mcomp}
* bias
XMPN NB VP VDD VDD sg13_lv_pmos w={wpu} l={lpu} ng=1 m={mbias}
XMNB NB NB VSS VSS sg13_lv_nmos w={wnu} l={ltail} ng=1 m={mnb}
* output mix
XMPO IREF VP VDD VDD sg13_lv_pmos w={wpu} l={lpu} ng=1 m={mptat}
XMPCC ND VC VDD VDD sg13_lv_pmos w={wpc} l={lpu} ng=1 m={mcc}
XMND NDM ND VSS VSS sg13_lv_nmos w={wsb} l={lsb} ng=1 m={mcd}
XMNDC ND ND NDM VSS sg13_lv_nmos w={wsc} l={lsc} ng=1 m={mcd}
XMNO NOM ND VSS VSS sg13_lv_nmos w={wsb} l={lsb} ng=1 m={mco}
XMNOC IREF ND NOM VSS sg13_lv_nmos w={wsc} l={lsc} ng=1 m={mco}
* start-up
XMSP S VSS VDD VDD sg13_lv_pmos w=0.15u l=100u ng=1
XMPS NS VP VDD VDD sg13_lv_pmos w={wpu} l={lpu} ng=1 m=1
XMNS NS NS VSS VSS sg13_lv_nmos w={wnu} l={lnu} ng=1 m=1
XMSN S NS VSS VSS sg13_lv_nmos w={wnu} l={lnu} ng=1 m={msn}
XMST VP S NB VSS sg13_lv_nmos w={wst} l={lst} ng=1
XMST2 VC S NB VSS sg13_lv_nmos w={wst2} l={lst} ng=1
.ends ref_dvbe
