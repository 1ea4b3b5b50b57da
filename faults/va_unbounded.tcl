# Deliberate test bug (a planted fault, applied by a test to a copy): the Verilog-A core's two bounds
# removed, in a copy of cells/negres_core/negres_core.va only: the gate drives v1c and v2c take
# the port voltages as they are (not held within the rails), and the composites' currents i1f, i4f
# are no longer held below the sink's capacity (fcap), so a port driven past a rail drives its
# composites harder and harder (the EKV current grows as the square of the overdrive). The bound
# bench (tcl/bench_bound.tcl) must fail on the mutant.
# Usage: tclsh faults/va_unbounded.tcl <rundir>   (writes <rundir>/negres_core_va.va, prints its path)
if {[llength $argv] != 1} { error "usage: tclsh faults/va_unbounded.tcl <rundir>" }
set dir [file normalize [lindex $argv 0]]
set good [file join [file dirname [file dirname [file normalize [info script]]]] cells negres_core negres_core.va]
if {![file readable $good]} { error "va_unbounded: the model $good is missing: the fault cannot be planted" }
set fh [open $good]; set x [read $fh]; close $fh
set n 0
foreach p {1 2} {
    incr n [regsub -line "^(\\s*v${p}c = )clip\\(V\\(V$p, VSS\\), vdd, vclip\\);" $x "\\1V(V$p, VSS);" x]
}
if {$n != 2} { error "va_unbounded: no lines 'v1c = clip(V(V1, VSS), vdd, vclip);' and its v2c in $good: the fault cannot be planted" }
foreach k {1 4} {
    incr n [regsub -line "^(\\s*i${k}f = )fcap\\((fekv\\(x$k, is, nut, theta\\)), imax\\);" $x {\1\2;} x]
}
if {$n != 4} { error "va_unbounded: no lines 'i1f = fcap(fekv(x1, is, nut, theta), imax);' and its i4f in $good: the fault cannot be planted" }
file mkdir $dir
set out [file join $dir negres_core_va.va]
set fh [open $out w]; puts -nonewline $fh $x; close $fh
puts "negres_core.va with the gate drives v1c, v2c unclipped and the composites' currents uncapped: $out"
