# Deliberate test bug (a planted fault, applied by a test to a copy): the reference's start-up circuit removed. cells/ref_dvbe/ref_dvbe.spice starts
# by XMSP (the weak pull-up of S), XMPS/XMNS (the sense copy of a VP unit into NS), XMSN (pulls S
# down once the reference runs) and XMST/XMST2 (pull VP and VC down into NB while S is high); the
# mutant has none of the six, so besides its running state the reference keeps its zero-current
# state, and a power-up from 0 V may stay there. The operating-point uniqueness bench must fail on
# it: the power-up ends off where the ops and the walks find the reference running.
# The mutant keeps the subckt's name and pins (it stands in for the cell through the bench's -ref
# option): a top netlist cannot carry it, since a bench's probed copy keeps only the top's subckt.
# Usage: tclsh faults/ref_startup_removed.tcl <rundir>   (writes <rundir>/ref_dvbe_nostart.spice,
# prints its path)
if {[llength $argv] != 1} { error "usage: tclsh faults/ref_startup_removed.tcl <rundir>" }
set dir [file normalize [lindex $argv 0]]
set good [file join [file dirname [file dirname [file normalize [info script]]]] cells ref_dvbe ref_dvbe.spice]
set fh [open $good]; set x [read $fh]; close $fh
set devs {XMSP XMPS XMNS XMSN XMST XMST2}
set out {}; set in 0; set drop 0; set gone {}
foreach l [split $x \n] {
    set t [string toupper [lindex [regexp -all -inline {\S+} $l] 0]]
    if {$t eq ".SUBCKT"} { set in [string equal -nocase [lindex [regexp -all -inline {\S+} $l] 1] ref_dvbe] }
    if {$t eq ".ENDS"} { set in 0 }
    # a device's continuation lines go with it
    if {$drop && [string index [string trimleft $l] 0] eq "+"} continue
    set drop [expr {$in && $t in $devs}]
    if {$drop} { lappend gone $t; continue }
    lappend out $l
}
set missing [lmap d $devs {expr {$d in $gone ? [continue] : $d}}]
if {[llength $missing]} { error "ref_startup_removed: no [join $missing {, }] in subckt ref_dvbe of $good: the fault cannot be planted" }
if {[llength $gone] != [llength $devs]} { error "ref_startup_removed: $good has [join $gone {, }]: some device appears twice" }
file mkdir $dir
set f [file join $dir ref_dvbe_nostart.spice]
set fh [open $f w]
puts $fh "* MUTANT (faults/ref_startup_removed.tcl) of $good: start-up devices [join $devs {, }] removed"
puts -nonewline $fh [join $out \n]
close $fh
puts "ref_dvbe start-up removed ([join $devs { }]): $f"
