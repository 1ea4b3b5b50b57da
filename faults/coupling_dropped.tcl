# Deliberate test bug (a planted fault, applied by a test to a copy): the extracted view with its
# coupling capacitors dropped, as an extraction that loses them would write it.
# Usage: tclsh faults/coupling_dropped.tcl <view.pex.spice> <mutant.spice>
# Every capacitor between two different nets, neither of them the substrate node VSS, is deleted;
# a net is a node name without its subnode suffix (.n<k>, .t<k>). The capacitance check of the
# extraction (tclsh tcl/flow.tcl pexcheck -view <mutant>) must fail on it.
if {[llength $argv] != 2} { error "usage: tclsh faults/coupling_dropped.tcl <view.pex.spice> <mutant.spice>" }
lassign $argv src dst
set fh [open $src]; set lines [split [read $fh] \n]; close $fh
proc base {n} { regsub {\.[nt]\d+$} $n {} n; return $n }
set out {}; set dropped 0; set sum 0.0
foreach l $lines {
    if {[regexp {^[Cc]\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)f\s*$} $l -> a b v]} {
        set na [base $a]; set nb [base $b]
        if {$na ne $nb && $na ne "VSS" && $nb ne "VSS"} { incr dropped; set sum [expr {$sum + $v}]; continue }
    }
    lappend out $l
}
if {!$dropped} { error "coupling_dropped: $src has no coupling capacitor to drop: the fault cannot be planted" }
set fh [open $dst w]; puts -nonewline $fh [join $out \n]; close $fh
puts [format "dropped %d coupling capacitors, %.3f fF in all: %s" $dropped $sum $dst]
