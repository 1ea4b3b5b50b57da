# Deliberate test bug (a planted fault, applied by a test to a copy): a DAC code bit stuck at zero at the register's output: tune_reg's B3 (the MSB,
# eight units of I0) tied to 0 in the RTL, whatever the word and the reset. The code sweep through
# the serial load (agree -view va -words, every code: the Verilog-A view takes each word's code)
# must fail at codes 8..15, and agree at codes 1..7.
# Usage: tclsh faults/reg_b3_stuck.tcl <rundir>   (writes <rundir>/tune_reg.v, prints its path)
if {[llength $argv] != 1} { error "usage: tclsh faults/reg_b3_stuck.tcl <rundir>" }
set dir [file normalize [lindex $argv 0]]
set good [file join [file dirname [file dirname [file normalize [info script]]]] cells tune_reg tune_reg.v]
set fh [open $good]; set x [read $fh]; close $fh
# B3 becomes a wire tied low; the register's own bit 3 goes on into a flop nobody reads
set n1 [regsub {output reg  B3\M} $x {output wire B3} x]
set n2 [regsub -all {\{B3, B2, B1, B0\}} $x {{b3_q, B2, B1, B0}} x]
set n3 [regsub {(reg \[3:0\] shift;)} $x "\\1\n    reg b3_q;\n    assign B3 = 1'b0;" x]
if {$n1 != 1 || $n2 != 2 || $n3 != 1} { error "reg_b3_stuck: $good is not the register the fault expects (B3 declared $n1, assigned $n2, shift register $n3 times): the fault cannot be planted" }
file mkdir $dir
set fh [open $dir/tune_reg.v w]; puts -nonewline $fh $x; close $fh
puts "B3 tied to 0 at the register's output: $dir/tune_reg.v"
