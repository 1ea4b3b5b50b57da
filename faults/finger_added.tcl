# Deliberate test bug (a planted fault, applied by a test to a copy): one device drawn with a finger more, at the same total width, in the layout only.
# Usage: tclsh faults/finger_added.tcl <good.cdl> <rundir> ?device?
# Writes <rundir>/mutant.cdl, the good CDL with the device's ng raised by one and its w kept, and
# lays it out with the flow's layout step in <rundir>/layout; the good CDL is untouched. The
# layout then draws ng+1 fingers of w/(ng+1) where the schematic has ng of w/ng: the same W*m and
# L, which is all the kit LVS compares, so LVS against the good CDL still matches and only the
# device check (signoff/devices.tcl) can see it.
# Default device M26 (the level shifters' bias diode, ng=1, w=4u): it sits alone on the axis of
# its row, so the generator draws a second finger without touching any other device, and
# 4 um / 2 lands on the 10 nm drawing grid. The composites, the mirror loads and the bias
# devices cannot take one finger more: their rows need equal or even counts, which the
# generator enforces.
lassign $argv good dir dev
if {$good eq "" || $dir eq ""} { error "usage: finger_added.tcl <good.cdl> <rundir> ?device?" }
if {$dev eq ""} { set dev M26 }
if {![file readable $good]} { error "finger_added: CDL '$good' not found" }
file mkdir $dir
set fh [open $good]; set x [read $fh]; close $fh
if {![regexp -line "^$dev \[^\\n\]* w=(\[0-9.\]+)u .*\\mng=(\[0-9\]+)" $x -> w ng]} { error "finger_added: no $dev with w and ng in $good" }
set ng2 [expr {$ng + 1}]
set wf [expr {double($w) / $ng2}]
if {abs(round($wf / 0.01) * 0.01 - $wf) > 1e-9} {
    error "finger_added: $dev w=${w}u over $ng2 fingers is ${wf}u, off the 10 nm drawing grid"
}
regsub -line "^($dev \[^\\n\]*\\mng=)$ng\\M" $x "\\1$ng2" x
set fh [open $dir/mutant.cdl w]; puts -nonewline $fh $x; close $fh
exec [info nameofexecutable] [file join [file dirname [file dirname [file normalize [info script]]]] tcl flow.tcl] \
    layout -cdl $dir/mutant.cdl -out $dir/layout 2>@1
puts "$dev ng $ng -> $ng2 at w=${w}u (fingers of [format %.3f $wf] um) in $dir/layout/negres_core.gds"
