* dineg_top: the tunable floating negative resistor with its bias, IHP SG13G2, 1.2 V.
* This file is the schematic netlist of the top cell (and, once laid out, its LVS source).
*
*   negres_core  the threshold-cancelling quad (cells/negres_core): R12 = -(8 K I0)^-1/2 between
*                V1 and V2; it draws I0 out of its IBIAS pin through its own PMOS bias diode
*   ref_dvbe     the npn13G2 delta-Vbe reference (cells/ref_dvbe): sources
*                I_LSB(T) = 0.6 uA (1.2 PTAT - 0.2 CTAT) into IREF, the law that holds R12 over
*                temperature (cells/negres_core/ilaw.md)
*   idac4        the binary current DAC (cells/idac4): its reference unit takes I_LSB at IREF and
*                its 1/2/4/8 units sink I0 = code x I_LSB out of the core's IBIAS, code =
*                B0 + 2 B1 + 4 B2 + 8 B3 (1.2 V logic)
*   cap_cmim     VDD decoupling, 2 x 25 x 25 um MIM (about 1.9 pF): it sits between Metal5 and
*                TopMetal1, over the blocks, and holds VDD against the DAC's switching and the
*                reference's start-up current
*
* Pins: V1 V2 (the negative resistor), VDD VSS (1.2 V supply), B0..B3 (the code, 1.2 V logic,
* from the serial tuning register cells/tune_reg, which the benches co-simulate in front of these
* pins). The common mode of V1/V2 is the user's circuit's to hold at mid-rail: the cell has no
* common-mode path of its own.
.subckt dineg_top V1 V2 VDD VSS B0 B1 B2 B3
XCORE V1 V2 IBIAS VDD VSS negres_core
XREF  IREF VDD VSS ref_dvbe
XDAC  IREF IBIAS B0 B1 B2 B3 VDD VSS idac4
XCDEC VDD VSS cap_cmim w=25u l=25u m=2
.ends dineg_top
