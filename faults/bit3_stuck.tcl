# Deliberate test bug (a planted fault, applied by a test to a copy): a DAC code bit stuck at zero: idac4's B3 (the MSB, 8 units) tied to VSS in the
# top cell instead of the pin B3. The code sweep of R12 against the Verilog-A view (the agreement
# bench, codes 0..15; the view reads B3 from the pin) must fail at codes 8..15.
# Usage: tclsh faults/bit3_stuck.tcl <rundir>   (writes <rundir>/mutant_top.spice, prints its path)
if {[llength $argv] != 1} { error "usage: tclsh faults/bit3_stuck.tcl <rundir>" }
set dir [file normalize [lindex $argv 0]]
set good [file join [file dirname [file dirname [file normalize [info script]]]] cells dineg_top dineg_top.spice]
set fh [open $good]; set x [read $fh]; close $fh
# the DAC instance: IREF IOUT B0 B1 B2 B3 VDD VSS; its B3 node onto VSS. The top's pin B3 then
# reaches nothing, which the top's own check refuses (a pin left open): the mutant keeps the pin
# on a bench-visible load, a 1 fF cap_cmim to VSS, as a stuck-at input buffer would.
set n [regsub -line -nocase {^(XDAC(?:\s+\S+){5}\s+)B3(\s)} $x {\1VSS\2} x]
if {$n != 1} { error "bit3_stuck: no line 'XDAC ... B3 VDD VSS ...' in $good: the fault cannot be planted" }
append x ""
regsub {\.ends dineg_top} $x "XB3LOAD B3 VSS cap_cmim w=1u l=1u m=1\n.ends dineg_top" x
file mkdir $dir
set fh [open $dir/mutant_top.spice w]; puts -nonewline $fh $x; close $fh
puts "XDAC B3 -> VSS (code bit 3 stuck at zero): $dir/mutant_top.spice"
