* tests/cases/pex: a synthetic plain C extraction (as ext2spice writes one) of a cell with nets A, B
* (wires), G (a gate), W (a poly resistor body: capacitors only) and the substrate node VSS.
* The capacitance check holds extracted views built from it (tests/test_2_flow.tcl).

.subckt cell P G VSS
X0 A G B VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u
X1 P G A VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u
C0 A VSS 10f
C1 B VSS 20f
C2 A B 5f
C3 G VSS 4f
C4 A G 1f $ **FLOATING
C5 W VSS 3f
C6 P VSS 2f
.ends
