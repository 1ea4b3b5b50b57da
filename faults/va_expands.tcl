# Deliberate test bug (a planted fault, applied by a test to a copy): an expanding cubic term in the Verilog-A core,
# in a copy of cells/negres_core/negres_core.va only: each port sinks i = -g3 vd^3 more (V1 and V2
# opposite, vd = V(V1, V2): no common-mode current, nothing in R12 at the origin), so the
# differential current grows faster than the cell's at large swing and |R_eff| falls, by
# 1 - 1/(1 + 3/4 g3 A^2 |R_eff|) at amplitude A. g3 = 115 uA/V^3 is taken from the transistors'
# |R_eff| of 13.8 kohm at code 8, 1 MHz, 0.6 V peak, tt 27 C (the df bench): a model that matched it
# there would fall by 30 % at 0.6 V peak, and by less at the smaller amplitudes (A^2). The
# describing-function gate of the two views (tcl/bench_dfva.tcl, -gate 1) must fail on the mutant.
# Usage: tclsh faults/va_expands.tcl <rundir>   (writes <rundir>/negres_core_va.va, prints its path)
if {[llength $argv] != 1} { error "usage: tclsh faults/va_expands.tcl <rundir>" }
set dir [file normalize [lindex $argv 0]]
set good [file join [file dirname [file dirname [file normalize [info script]]]] cells negres_core negres_core.va]
if {![file readable $good]} { error "va_expands: the model $good is missing: the fault cannot be planted" }
set fh [open $good]; set x [read $fh]; close $fh
# at the end of the analog block; vd cubed as a product (a pow of a negative base is no number)
set add {        // planted fault (faults/va_expands.tcl): an expanding cubic term across the ports
        I(V1, VSS) <+ -115e-6 * V(V1, V2) * V(V1, V2) * V(V1, V2);
        I(V2, VSS) <+ 115e-6 * V(V1, V2) * V(V1, V2) * V(V1, V2);
}
set n [regsub {\n    end\nendmodule} $x "\n[string map {\\ \\\\ & \\&} $add]    end\nendmodule" x]
if {$n != 1} { error "va_expands: no single 'end' of the analog block before 'endmodule' in $good: the fault cannot be planted" }
file mkdir $dir
set out [file join $dir negres_core_va.va]
set fh [open $out w]; puts -nonewline $fh $x; close $fh
puts "negres_core.va + an expanding cubic term (-115 uA/V^3 vd^3 into V1, the opposite into V2): $out"
