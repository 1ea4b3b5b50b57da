# Deliberate test bug (a planted fault, applied by a test to a copy): the tuning register's outputs reversed in the RTL: LOAD copies the shift register
# to B0..B3 instead of B3..B0, so the code a word asks for lands mirrored (1000 presents 0001).
# The stand-alone Icarus test (make reg-test) must fail on the mutant.
# Usage: tclsh faults/reg_bits_reversed.tcl <rundir>   (writes <rundir>/tune_reg.v, prints its path)
if {[llength $argv] != 1} { error "usage: tclsh faults/reg_bits_reversed.tcl <rundir>" }
set dir [file normalize [lindex $argv 0]]
set good [file join [file dirname [file dirname [file normalize [info script]]]] cells tune_reg tune_reg.v]
set fh [open $good]; set x [read $fh]; close $fh
set n [regsub {(else\s+)\{B3, B2, B1, B0\}(\s*<=\s*shift;)} $x {\1{B0, B1, B2, B3}\2} x]
if {$n != 1} { error "reg_bits_reversed: no line 'else {B3, B2, B1, B0} <= shift;' in $good: the fault cannot be planted" }
file mkdir $dir
set fh [open $dir/tune_reg.v w]; puts -nonewline $fh $x; close $fh
puts "LOAD: {B3, B2, B1, B0} <= shift -> {B0, B1, B2, B3} <= shift (outputs reversed): $dir/tune_reg.v"
