# Deliberate test bug (a planted fault, applied by a test to a copy): the self-cascode ratio a of composite C1 halved, in the transistor netlist only:
# M1 (top of C1) drawn at w = a*wb/2 instead of a*wb. The Verilog-A view and its frozen
# parameters do not know, so the agreement bench must fail on the mutant.
# Usage: tclsh faults/m1_a_halved.tcl <rundir>   (writes <rundir>/mutant.spice, prints its path)
if {[llength $argv] != 1} { error "usage: tclsh faults/m1_a_halved.tcl <rundir>" }
set dir [file normalize [lindex $argv 0]]
set good [file join [file dirname [file dirname [file normalize [info script]]]] cells negres_core negres_core.spice]
set fh [open $good]; set x [read $fh]; close $fh
# the one line of M1, its width written in terms of a and wb
set n [regsub -line -nocase {^(XM1\s.*\sw=)\{a\*wb\}(\s)} $x {\1{a*wb/2}\2} x]
if {$n != 1} { error "m1_a_halved: no line 'XM1 ... w={a*wb}' in $good: the fault cannot be planted" }
file mkdir $dir
set fh [open $dir/mutant.spice w]; puts -nonewline $fh $x; close $fh
puts "M1 w {a*wb} -> {a*wb/2} (a of C1 halved): $dir/mutant.spice"
