# Deliberate test bug (a planted fault, applied by a test to a copy): an active common-mode path in the Verilog-A core,
# in a copy of cells/negres_core/negres_core.va only. An internal node CMYLP carries the ports'
# common mode low-passed at 100 MHz, vlp = vcm / (1 + s tlp), and each port sinks -g tlp dvlp/dt,
# so the common-mode admittance gains Ycm = -2 g s tlp / (1 + s tlp): a negative real part that
# grows as f^2 below 100 MHz and reaches -2 g = -100 uS above it. The current is a time derivative
# (nothing at DC: the I-V and R12 are the model's) and the same into both ports (nothing in the
# differential current: Y12 is the model's at every frequency). The common-mode admittance bench
# (tcl/bench_cmy.tcl) must fail on the mutant.
# Usage: tclsh faults/va_cm_active.tcl <rundir>   (writes <rundir>/negres_core_va.va, prints its path)
if {[llength $argv] != 1} { error "usage: tclsh faults/va_cm_active.tcl <rundir>" }
set dir [file normalize [lindex $argv 0]]
set good [file join [file dirname [file dirname [file normalize [info script]]]] cells negres_core negres_core.va]
if {![file readable $good]} { error "va_cm_active: the model $good is missing: the fault cannot be planted" }
set fh [open $good]; set x [read $fh]; close $fh
# the node, declared as a module item just before the analog block
set n [regsub -line {^(\s*)analog begin\s*$} $x "\\1electrical CMYLP;\n&" x]
if {$n != 1} { error "va_cm_active: no single line 'analog begin' in $good: the fault cannot be planted" }
# the contributions, at the end of the analog block: g = 50 uS, tlp = 1/(2 pi 100 MHz)
set add {        // planted fault (faults/va_cm_active.tcl): an active common-mode path
        I(CMYLP) <+ V(CMYLP) - (V(V1, VSS) + V(V2, VSS)) / 2;
        I(CMYLP) <+ ddt(1.5915494e-9 * V(CMYLP));
        I(V1, VSS) <+ -50e-6 * 1.5915494e-9 * ddt(V(CMYLP));
        I(V2, VSS) <+ -50e-6 * 1.5915494e-9 * ddt(V(CMYLP));
}
set n [regsub {\n    end\nendmodule} $x "\n[string map {\\ \\\\ & \\&} $add]    end\nendmodule" x]
if {$n != 1} { error "va_cm_active: no single 'end' of the analog block before 'endmodule' in $good: the fault cannot be planted" }
file mkdir $dir
set out [file join $dir negres_core_va.va]
set fh [open $out w]; puts -nonewline $fh $x; close $fh
puts "negres_core.va + an active common-mode path (-100 uS above 100 MHz): $out"
