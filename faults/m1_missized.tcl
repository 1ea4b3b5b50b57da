# Deliberate test bug (a planted fault, applied by a test to a copy): the top device of composite C1 (M1) drawn at half its width, in the layout only.
# Usage: tclsh faults/m1_missized.tcl <good.cdl> <rundir>
# Writes <rundir>/mutant.cdl (M1 w halved) and lays it out in <rundir>/layout; the schematic is
# untouched, so LVS against the true CDL must fail on the device size.
lassign $argv good dir
file mkdir $dir
set fh [open $good]; set x [read $fh]; close $fh
if {![regexp -line {^M1 .* w=([0-9.]+)u} $x -> w]} { error "no M1 width in $good" }
set half [expr {$w / 2.0}]
regsub -line {^(M1 .* w=)[0-9.]+u} $x "\\1${half}u" x
set fh [open $dir/mutant.cdl w]; puts -nonewline $fh $x; close $fh
exec [info nameofexecutable] [file join [file dirname [file dirname [file normalize [info script]]]] tcl flow.tcl] \
    layout -cdl $dir/mutant.cdl -out $dir/layout 2>@1
puts "M1 w ${w}u -> ${half}u in $dir/layout/negres_core.gds"
