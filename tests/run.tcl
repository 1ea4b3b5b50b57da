#!/usr/bin/env tclsh
# tests/run.tcl: every test CI runs (`make test`). The flow steps run as the user runs them
# (tclsh tcl/flow.tcl ...), under a run root of their own (runs/test), and each sign-off step
# is a test that fails on a miss. Planted faults pass only when their named check fails.
# Ends with the OPEN FIGURES list and the line "N passed, N failed".
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tcl dineg.tcl]
# Run root: runs/test, or DINEG_TEST_RUNS (a worker's own). Arguments: test files to run
# (e.g. test_5_thd), default all.
set ::env(DINEG_RUNS) [dineg::path runs test]
if {[info exists ::env(DINEG_TEST_RUNS)] && $::env(DINEG_TEST_RUNS) ne ""} { set ::env(DINEG_RUNS) [file normalize $::env(DINEG_TEST_RUNS)] }
set ::TCLSH [info nameofexecutable]
file delete -force $::env(DINEG_RUNS)
file mkdir $::env(DINEG_RUNS)

set ::tests {}
proc test {name body} { lappend ::tests $name $body }

# Run a flow step as a separate process; returns {exit-status output}. extra env as a dict.
proc flow {args} {
    set env {}
    if {[lindex $args 0] eq "-env"} { set env [lindex $args 1]; set args [lrange $args 2 end] }
    set saved {}
    dict for {k v} $env {
        if {[info exists ::env($k)]} { dict set saved $k $::env($k) }
        set ::env($k) $v
    }
    set st [catch {exec $::TCLSH [dineg::path tcl flow.tcl] {*}$args 2>@1} out]
    dict for {k v} $env {
        if {[dict exists $saved $k]} { set ::env($k) [dict get $saved $k] } else { unset ::env($k) }
    }
    return [list $st $out]
}
proc ok {args} {
    lassign [flow {*}$args] st out
    if {$st} { error "flow $args failed: $out" }
    return $out
}
proc fails {pattern args} {
    lassign [flow {*}$args] st out
    if {!$st} { error "flow $args should have failed, it passed:\n$out" }
    if {![regexp -nocase -- $pattern $out]} { error "flow $args failed without naming '$pattern':\n$out" }
    return $out
}
proc check {cond msg} { if {![uplevel 1 [list expr $cond]]} { error $msg } }
# A script that must be refused with an error matching pattern (glob); what names the case.
proc refuses {script pattern what} {
    if {![catch {uplevel 1 $script} m]} { error "$what: should have been refused, it passed" }
    if {![string match $pattern $m]} { error "$what: refused, but not with '$pattern': '$m'" }
    return $m
}
# The value of record id in a measurement file (tcl/spec.tcl's lines "id value view corner temp").
proc meas_value {file id} {
    if {![file readable $file]} { error "no record file $file" }
    set fh [open $file]; set x [read $fh]; close $fh
    if {![regexp -line "^[string map {. \\.} $id]\t(\\S+)\t" $x -> v]} { error "$file has no record '$id'" }
    return $v
}
# The files a bench's runs left in the run root, its records and its mutants' (name -> mtime).
proc run_files {bench} {
    set out {}
    foreach f [glob -nocomplain [R meas $bench-*] [R meas-mutant $bench-*] [R $bench-*]] { dict set out $f [file mtime $f] }
    return $out
}
proc R {args} { return [dineg::runs {*}$args] }

# A user's deck in a fresh folder of the test run root: the kit's .spiceinit only beside it; run
# with plain ngspice. Returns {exit-status output}.
proc user_deck {name text} {
    dineg::kit::require
    set d [R user-$name]
    file delete -force $d; file mkdir $d
    file copy [dineg::kit::path libs.tech/ngspice/.spiceinit] [file join $d .spiceinit]
    set fh [open [file join $d $name.sp] w]; puts -nonewline $fh $text; close $fh
    set st [catch {exec sh -c "cd '$d' && ngspice -b $name.sp 2>&1"} out]
    return [list $st $out]
}

# The iv bench's record of tt 27 C with R12 at codes: run (again) only when one is missing, and
# then with the codes the record holds already and codes 1 and 15 besides, since a run replaces
# the record whole and the spec check at the end reads the tuning ratio and the supply at code 15
# from it. Returns the record file.
proc iv_tt27 {codes} {
    set f [R meas iv-sch-tt-27.tsv]
    set have {}
    if {[file readable $f]} {
        set fh [open $f]; set x [read $fh]; close $fh
        foreach {- k} [regexp -all -inline -line {^r12_c(\d+)\t} $x] { lappend have $k }
    }
    if {[llength [lmap c $codes {expr {$c in $have ? [continue] : $c}}]]} {
        ok iv -view sch -corner tt -temp 27 -codes [lsort -integer -unique [concat $have $codes 1 15]]
    }
    return $f
}

# The RC-extracted view, made once for the tests that simulate it (test_2_flow makes it first
# when the whole suite runs).
proc need_pex {} {
    if {[file exists [R pex negres_core.pex.spice]]} return
    ok cdl; ok layout; ok pex
}

# in the order of their numbers (test_2 before test_10): bad-input tests that hold "nothing was
# written" run before any bench has written
set files [lsort -dictionary [glob -directory $here test_*.tcl]]
if {[llength $argv]} {
    set files [lmap f $files {expr {[file rootname [file tail $f]] in $argv ? $f : [continue]}}]
    if {![llength $files]} { error "no test file named [join $argv {, }]" }
}
foreach f $files { source $f }

# the tally lives in a namespace of its own: the test bodies run at global level, and one that
# sets a variable of the same name (a regexp's match into `failed`) must not rewrite it
namespace eval ::tally { variable pass 0 fail 0 failed {} }
# each test's result as it ends (name, ok or FAIL, seconds): OPEN FIGURES counts an item of the
# brief built only when the tests its line names passed here (spec/deliverables.tsv), and
# `make benchmark` prints the times
set ::tally::results [R tests.tsv]
close [open $::tally::results w]
# the loop's own state lives in ::tally too: a test body runs at global level and may set a
# variable called name, t0 or msg (a timer of its own) without changing what is printed here
foreach {::tally::name ::tally::body} $::tests {
    set ::tally::t0 [clock milliseconds]
    set ::tally::st [catch {uplevel #0 $::tally::body} ::tally::msg]
    namespace eval ::tally {
        variable name; variable t0; variable st; variable msg; variable dt; variable fh
        variable pass; variable fail; variable failed; variable results
        # a test says what it measured with `return`; any other value is not a report
        if {$st == 2} { set st 0 } elseif {!$st} { set msg "" }
        set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
        if {$st} {
            incr fail; lappend failed $name
            puts [format "FAIL %-28s %6.1f s  %s" $name $dt [string map {\n "\n     "} $msg]]
        } else {
            incr pass
            puts [format "ok   %-28s %6.1f s  %s" $name $dt [string map {\n "\n     "} [string trim $msg]]]
        }
        set fh [open $results a]; puts $fh [join [list $name [expr {$st ? "FAIL" : "ok"}] $dt] \t]; close $fh
        flush stdout
    }
}
puts ""
lassign [flow spec] st out
puts $out
if {$st} { incr ::tally::fail; lappend ::tally::failed open-figures }
if {$::tally::fail} { puts "failed: [join $::tally::failed {, }]" }
puts "$::tally::pass passed, $::tally::fail failed"
exit [expr {$::tally::fail ? 1 : 0}]
