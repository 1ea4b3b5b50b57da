# Deliberate test bug (a planted fault, applied by a test to a copy): the Verilog-A core's supply counts the
# bias branches as 3.5 I0, as the model did before issue 21 (the well bias M28's I0/2 and the
# branches' channel-length modulation left out), in a copy of cells/negres_core/negres_core.va
# only. The agreement bench's supply hold (2 % of the transistors', tcl/bench_agree.tcl) must fail
# on the mutant at the top codes; the port currents are unchanged.
# Usage: tclsh faults/va_supply_short.tcl <rundir>   (writes <rundir>/negres_core_va.va, prints its path)
if {[llength $argv] != 1} { error "usage: tclsh faults/va_supply_short.tcl <rundir>" }
set dir [file normalize [lindex $argv 0]]
set good [file join [file dirname [file dirname [file normalize [info script]]]] cells negres_core negres_core.va]
if {![file readable $good]} { error "va_supply_short: the model $good is missing: the fault cannot be planted" }
set fh [open $good]; set x [read $fh]; close $fh
set n [regsub -line {^(\s*I\(VDD, VSS\) <\+ )fcap\(kb \* i0, ibmax\)( \+ i1f \+ i4f;)} $x {\13.5 * i0\2} x]
if {$n != 1} { error "va_supply_short: no line 'I(VDD, VSS) <+ fcap(kb * i0, ibmax) + i1f + i4f;' in $good: the fault cannot be planted" }
file mkdir $dir
set out [file join $dir negres_core_va.va]
set fh [open $out w]; puts -nonewline $fh $x; close $fh
puts "negres_core.va with the bias branches' supply 3.5 I0: $out"
