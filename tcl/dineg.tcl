# dineg.tcl: the project's Tcl library. Source this file; it sources the rest.
namespace eval dineg {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
# The library: every tcl/*.tcl but the entry points (flow.tcl) and this file; each bench is
# tcl/bench_<name>.tcl. Sign-off drivers live in signoff/.
foreach f [lsort [glob -directory [file join $dineg::root tcl] *.tcl]] {
    if {[file tail $f] in {dineg.tcl flow.tcl}} continue
    source $f
}
# the sign-off checks that are Tcl library code (the Magic scripts pex.tcl and lef.tcl run inside
# magic, centroid.tcl is sourced by flow.tcl); a check that adds a flow step defines it as
# dineg::step::<name>
foreach f {drc lvs guardring devices lefcheck netnames} {
    set f [file join $dineg::root signoff $f.tcl]
    if {[file exists $f]} { source $f }
}

proc dineg::path {args} {
    variable root
    return [file join $root {*}$args]
}

# Run folders live under runs/ (git-ignored), or under DINEG_RUNS when it is set: the tests
# give themselves a root of their own so they never touch the main job's results.
proc dineg::runs {args} {
    variable root
    set base [file join $root runs]
    if {[info exists ::env(DINEG_RUNS)] && $::env(DINEG_RUNS) ne ""} { set base [file normalize $::env(DINEG_RUNS)] }
    return [file join $base {*}$args]
}

# Subckt pin order of a SPICE file, so a bench can wire a cell whatever order the
# schematic or the extractor wrote.
proc dineg::subckt_pins {file cell} {
    set fh [open $file]; set text [read $fh]; close $fh
    foreach l [dineg::netlist::lines $text] {
        set t [regexp -all -inline {\S+} $l]
        if {[string tolower [lindex $t 0]] eq ".subckt" && [string equal -nocase [lindex $t 1] $cell]} {
            set pins {}
            foreach p [lrange $t 2 end] { if {![string match *=* $p]} { lappend pins $p } }
            return $pins
        }
    }
    error "$file: no subckt '$cell'"
}

# Map a cell's pins to bench nets by name; every pin must have a net.
proc dineg::wire {pins netmap} {
    set o {}
    foreach p $pins {
        set k [string toupper $p]
        if {![dict exists $netmap $k]} { error "cell pin '$p' has no bench net" }
        lappend o [dict get $netmap $k]
    }
    return [join $o]
}

# Small formatting helpers for reports.
proc dineg::fmt_ohm {r} {
    if {abs($r) >= 1e3} { return [format "%.3f k" [expr {$r / 1e3}]] }
    return [format "%.1f " $r]
}
