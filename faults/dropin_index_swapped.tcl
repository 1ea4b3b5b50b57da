# Deliberate test bug (a planted fault, applied by a test to a copy): one corner index of the Verilog-A drop-in wrapper takes another triple's parameters,
# in a copy of cells/dineg_top/dropin/dineg_top_va.spice only. Kind bias: in every ternary of
# the bias card nbva, the branches of indices i and j trade places, so index i runs on j's fitted
# bias row (and j on i's); kind core: the subckt parameter core_index maps index i to the named
# corner j (0..4), so its core card is another MOS corner's. The user-deck checks of
# tests/test_27_bias45.tcl (I0 against the transistor top, R12 against the Verilog-A bench at
# that triple) must fail on the mutant.
# Usage: tclsh faults/dropin_index_swapped.tcl <rundir> bias|core <i> <j>
#   (writes <rundir>/dineg_top_va.spice, prints its path)
if {[llength $argv] != 4} { error "usage: tclsh faults/dropin_index_swapped.tcl <rundir> bias|core <i> <j>" }
lassign $argv dir kind i j
set dir [file normalize $dir]
foreach v [list $i $j] { if {![string is integer -strict $v] || $v < 0} { error "dropin_index_swapped: index '$v' is not an integer >= 0" } }
if {$i == $j} { error "dropin_index_swapped: i and j are both $i: nothing would change" }
set good [file join [file dirname [file dirname [file normalize [info script]]]] cells dineg_top dropin dineg_top_va.spice]
if {![file readable $good]} { error "dropin_index_swapped: the wrapper $good is missing: the fault cannot be planted" }
set fh [open $good]; set lines [split [read $fh] \n]; close $fh
set out {}; set n 0; set in 0
foreach l $lines {
    switch -- $kind {
        bias {
            # the card's lines: from its .model line to the next line that is no continuation
            if {[regexp {^\.model nbva } $l]} { set in 1 } elseif {$in && ![string match "+*" $l]} { set in 0 }
            if {$in && [string match "+*corner==$i ?*" $l] && [string match "*corner==$j ?*" $l]} {
                set l [string map [list "corner==$i ?" "corner==@J ?" "corner==$j ?" "corner==$i ?"] $l]
                set l [string map [list "corner==@J ?" "corner==$j ?"] $l]
                incr n
            }
        }
        core {
            if {$j > 4} { error "dropin_index_swapped: core index '$j' is no named corner (0..4)" }
            if {[regexp {^\.param core_index=} $l]} {
                set k [regsub "corner==$i \\? \\d+ :" $l "corner==$i ? $j :" l]
                if {$k != 1} { error "dropin_index_swapped: the line core_index of $good has no branch for index $i: the fault cannot be planted" }
                incr n
            }
        }
        default { error "dropin_index_swapped: kind '$kind' is not bias or core" }
    }
    lappend out $l
}
if {!$n} { error "dropin_index_swapped: no $kind line of $good holds indices $i and $j: the fault cannot be planted" }
file mkdir $dir
set f [file join $dir dineg_top_va.spice]
set fh [open $f w]; puts -nonewline $fh [join $out \n]; close $fh
puts [expr {$kind eq "bias" ? "bias card: indices $i and $j swapped in $n parameter(s)" : "core_index: index $i takes named corner $j's core card"}]
puts $f
