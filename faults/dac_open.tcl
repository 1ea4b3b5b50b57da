# Deliberate test bug (a planted fault, applied by a test to a copy): the DAC's output opened in the top cell: idac4's IOUT pin left on a net of its
# own, so the core's IBIAS is fed nothing and I0 no longer follows the code. The tuning ratio row
# (|R12(1)/R12(15)| >= 3.5, the I-V bench on the top) must fail on the mutant.
# Usage: tclsh faults/dac_open.tcl <rundir>   (writes <rundir>/mutant_top.spice, prints its path)
if {[llength $argv] != 1} { error "usage: tclsh faults/dac_open.tcl <rundir>" }
set dir [file normalize [lindex $argv 0]]
set good [file join [file dirname [file dirname [file normalize [info script]]]] cells dineg_top dineg_top.spice]
set fh [open $good]; set x [read $fh]; close $fh
# the DAC instance: IREF IOUT B0 B1 B2 B3 VDD VSS; its second node (IOUT) onto an open net
set n [regsub -line -nocase {^(XDAC\s+\S+\s+)IBIAS(\s)} $x {\1IOUT_OPEN\2} x]
if {$n != 1} { error "dac_open: no line 'XDAC <IREF> IBIAS ...' in $good: the fault cannot be planted" }
file mkdir $dir
set fh [open $dir/mutant_top.spice w]; puts -nonewline $fh $x; close $fh
puts "XDAC IOUT IBIAS -> IOUT_OPEN (the DAC's output opened): $dir/mutant_top.spice"
