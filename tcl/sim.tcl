# sim.tcl: deck generation from a bench template, one ngspice run per run folder, and
# measure parsing that fails when an expected figure is missing (a failed .meas exits 0).

namespace eval dineg::sim {}

# Fill @KEY@ fields of a template; any field left unfilled is an error, so a typo in a
# bench never reaches ngspice as literal text.
proc dineg::sim::fill {template fields} {
    set fh [open $template]; set text [read $fh]; close $fh
    set map {}
    dict for {k v} $fields { lappend map @$k@ $v }
    set text [string map $map $text]
    if {[regexp {@[A-Z0-9_]+@} $text left]} {
        error "bench [file tail $template]: field $left has no value"
    }
    return $text
}

# Write a deck into a fresh run folder with the kit's .spiceinit beside it.
# Returns the deck path. The folder is emptied first: a stale result never survives.
proc dineg::sim::deck {rundir template fields} {
    set text [fill $template $fields]
    file delete -force $rundir
    file mkdir $rundir
    file copy -force [dineg::kit::path libs.tech/ngspice/.spiceinit] [file join $rundir .spiceinit]
    set deck [file join $rundir [file rootname [file tail $template]].sp]
    set fh [open $deck w]; puts -nonewline $fh $text; close $fh
    return $deck
}

# One batch run, one thread, in the deck's folder. Returns the output text; the log is kept.
proc dineg::sim::run {deck} {
    set ng [dineg::kit::tool ngspice]
    set dir [file dirname $deck]
    set here [pwd]
    cd $dir
    # stderr goes to a file of its own: ngspice writes notes (gmin stepping) there unbuffered,
    # and merged into stdout they can land inside an @@RES line
    set rc [catch {exec $ng -b [file tail $deck] 2> ngspice.err} out]
    cd $here
    set fh [open [file join $dir ngspice.err]]; set err [read $fh]; close $fh
    set fh [open [file join $dir ngspice.log] w]; puts $fh $out; puts $fh $err; close $fh
    set m [fault $deck $rc $out $err $dir/ngspice.log]
    if {$m ne ""} { error $m }
    return $out
}

# What is wrong with one batch run of deck (exit status st, stdout out, stderr err; log: where its
# output was kept, for the message): an error line, a failed measurement (a failed .meas exits 0),
# or a run that stopped before its end marker. Returns the message, "" when nothing is.
proc dineg::sim::fault {deck st out err log} {
    set all "$out\n$err"
    if {[regexp -line {^.*(fatal error|Error: .*|could not find.*|no such vector.*)$} $all e]} {
        return "ngspice failed on $deck: [string trim $e] (log: $log)"
    }
    if {[regexp -line {^\s*meas.*failed!?\s*$} $all e]} {
        return "ngspice: a measurement failed in $deck: [string trim $e] (log: $log)"
    }
    if {$st && ![string match *@@END* $out]} {
        return "ngspice stopped before the end of $deck (log: $log)"
    }
    return ""
}

# The pool command (tcl/pool.tcl) of one batch run of deck in its folder, its stderr into
# ngspice.err there: ngspice's convergence notes (gmin stepping) arrive unbuffered and would
# otherwise split a buffered @@RES line in two (seen at ss -40 C).
proc dineg::sim::batch_cmd {deck} {
    return [list sh -c {cd "$1" && exec "$0" -b "$2" 2>ngspice.err} [dineg::kit::tool ngspice] [file dirname $deck] [file tail $deck]]
}

# A pool run's stderr, kept beside its deck by batch_cmd ("" when there is none).
proc dineg::sim::stderr_of {deck} {
    set f [file join [file dirname $deck] ngspice.err]
    if {![file exists $f]} { return "" }
    set fh [open $f]; set err [read $fh]; close $fh
    return $err
}

# Results are printed by the deck as "@@RES <name> <value>". Every expected name must be
# present and numeric; the result is a dict.
proc dineg::sim::parse {out expected {deck "?"}} {
    set res {}
    foreach {- k v} [regexp -all -inline -line {^@@RES\s+(\S+)\s+(\S+)} $out] {
        dict set res $k $v
    }
    foreach k $expected {
        if {![dict exists $res $k]} { error "$deck: expected result '$k' missing (a .meas failed?)" }
        set v [dict get $res $k]
        if {![string is double -strict $v] || [regexp -nocase {nan|inf} $v]} {
            error "$deck: result '$k' is not a number: '[dict get $res $k]'"
        }
    }
    if {![string match *@@END* $out]} { error "$deck: run did not reach its end marker" }
    return $res
}
