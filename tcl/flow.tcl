#!/usr/bin/env tclsh
# flow.tcl: one entry point per flow step; the Makefile calls it, so does the test runner.
#   tclsh tcl/flow.tcl <step> ?-option value ...?
# Steps: cdl layout drc lvs pex lef centroid sweep corners triples datasheet spec benchmark, and one per bench (tcl/bench_<name>.tcl):
#   tclsh tcl/flow.tcl <bench> -view sch|pex|va -corner tt -temp 27 ...   one point
#   tclsh tcl/flow.tcl sweep -bench <bench> -views .. -corners .. -temps ..  all points, in parallel
# Every step checks the kit and its inputs before it writes anything.
source [file join [file dirname [file normalize [info script]]] dineg.tcl]
source [file join $dineg::root signoff centroid.tcl]

namespace eval dineg::flow {}

proc dineg::flow::opts {argv defaults} {
    set o $defaults
    if {[llength $argv] % 2} { error "options must come as -name value pairs: '$argv'" }
    foreach {k v} $argv {
        set k [string trimleft $k -]
        if {![dict exists $defaults $k]} { error "unknown option '-$k' (known: [join [dict keys $defaults] {, }])" }
        dict set o $k $v
    }
    return $o
}

# Run a Magic Tcl script in batch with the kit's rc file; env is a dict of variables. Magic runs
# with address-space randomisation off: extresist orders its resistor network by memory address, so
# each run numbered the subnodes differently and rounded some capacitances in the last digit
# otherwise (three runs of the same layout, three different views). With it off, runs in the same
# folder write the same netlist; a run under another path can still number subnodes otherwise, which
# moved the extracted bandwidth in its ninth digit (spec/triples.tsv keeps six).
proc dineg::flow::magic {script env log} {
    set m [dineg::kit::tool magic]
    set sa [dineg::kit::tool setarch]
    set rc [dineg::kit::path libs.tech/magic/ihp-sg13g2.magicrc]
    dict for {k v} $env { set ::env($k) $v }
    set st [catch {exec $sa [exec uname -m] -R $m -dnull -noconsole -rcfile $rc $script </dev/null 2>@1} out]
    set fh [open $log w]; puts $fh $out; close $fh
    if {$st} { error "magic [file tail $script] failed (log: $log): [lindex [split [string trim $out] \n] end]" }
    return $out
}

proc dineg::flow::cell {} {
    return [dineg::netlist::read [dineg::path cells negres_core negres_core.spice] negres_core]
}

proc dineg::flow::cdl {argv} {
    set o [opts $argv [dict create out [dineg::runs cdl negres_core.cdl]]]
    file mkdir [file dirname [dict get $o out]]
    dineg::netlist::write_cdl [cell] [dict get $o out]
    puts "CDL: [dict get $o out]"
}

proc dineg::flow::layout {argv} {
    set o [opts $argv [dict create cdl [dineg::runs cdl negres_core.cdl] out [dineg::runs layout]]]
    set cdl [file normalize [dict get $o cdl]]
    if {![file readable $cdl]} { error "layout: CDL '$cdl' not found (run 'make cdl' first)" }
    set out [file normalize [dict get $o out]]
    file delete -force $out; file mkdir $out
    magic [dineg::path cells negres_core layout.tcl] [dict create DINEG_CDL $cdl DINEG_OUT $out] $out/magic.log
    foreach f {negres_core.gds negres_core.mag} {
        if {![file exists $out/$f]} { error "layout: $out/$f was not written (log: $out/magic.log)" }
    }
    # what drew it, for the extracted view's stamp (dineg::extract::check_stamp)
    set fh [open $cdl]; set ctext [read $fh]; close $fh
    set fh [open $out/sources.sha256 w]
    puts $fh [dineg::extract::sources_sha [dineg::path cells negres_core layout.tcl] $ctext]
    close $fh
    puts "layout: $out/negres_core.gds"
}

proc dineg::flow::drc {argv} {
    set o [opts $argv [dict create gds [dineg::runs layout negres_core.gds] dir [dineg::runs drc]]]
    set r [dineg::drc::run [dict get $o gds] negres_core [dict get $o dir]]
    set decks [dict get $r decks]
    summary [dict get $o dir] [list violations [dict get $r violations] seconds [dict get $r seconds] \
        decks [join [dict keys $decks] ,]]
    puts [format "DRC: %d violations in %.1f s, %d run(s); decks %s; density left out (not a finished tile)" \
        [dict get $r violations] [dict get $r seconds] [dict get $r tries] \
        [join [lmap {d n} $decks {string cat "$d ($n rules)"}] {, }]]
    dict for {rule n} [dict get $r rules] { puts "  $rule ([dict get $r deck_of $rule] deck): $n" }
    if {[dict get $r violations]} {
        error "DRC: [dict get $r violations] violations ([join [lmap {rule n} [dict get $r rules] {string cat "$rule $n"}] {, }])"
    }
}

proc dineg::flow::lvs {argv} {
    set o [opts $argv [dict create gds [dineg::runs layout negres_core.gds] \
        cdl [dineg::runs cdl negres_core.cdl] dir [dineg::runs lvs]]]
    set r [dineg::lvs::run [dict get $o gds] [dict get $o cdl] negres_core [dict get $o dir]]
    summary [dict get $o dir] [list match [dict get $r match] seconds [dict get $r seconds]]
    if {![dict get $r match]} { error "LVS: netlists do not match: [dict get $r why] (see [dict get $o dir]/lvs.log)" }
    puts [format "LVS: netlists match (pins, devices, sizes) in %.1f s" [dict get $r seconds]]
}

# RC extraction (signoff/pex.tcl in Magic, tcl/extract.tcl): the extracted view runs/pex/negres_core.pex.spice
# with Magic's resistor network and every capacitance of the C extraction. The step fails on an
# extraction warning it cannot explain, on a net whose total capacitance in the view is more than
# 5 % from the C extraction's (caps.tsv, per net), on a coupling total more than 10 % from the .ext's,
# and on pins other than the cell's. It stamps the view with the layout it came from, so no bench
# simulates a view of a layout that changed since (dineg::bench::cellfile).
proc dineg::flow::pex {argv} {
    set o [opts $argv [dict create mag [dineg::runs layout negres_core.mag] cdl [dineg::runs cdl negres_core.cdl] \
        out [dineg::runs pex] pieces 2]]
    set mag [file normalize [dict get $o mag]]
    if {![file readable $mag]} { error "pex: layout '$mag' not found (run 'make layout' first)" }
    set gds [file rootname $mag].gds
    set srcs [file join [file dirname $mag] sources.sha256]
    foreach f [list $gds $srcs] { if {![file readable $f]} { error "pex: '$f' not found beside the layout (run 'make layout' first)" } }
    set cdl [file normalize [dict get $o cdl]]
    if {![file readable $cdl]} { error "pex: CDL '$cdl' not found (run 'make cdl' first)" }
    set out [file normalize [dict get $o out]]
    file delete -force $out; file mkdir $out
    set t0 [clock milliseconds]
    set log [magic [dineg::path signoff pex.tcl] [dict create DINEG_MAG $mag DINEG_OUT $out DINEG_CELL negres_core] $out/magic.log]
    foreach f {negres_core.c.spice negres_core_flat_c.ext negres_core.cc.spice negres_core.rc.spice negres_core_flat.ext negres_core_flat.res.ext} {
        if {![file exists $out/$f]} { error "pex: $out/$f was not written (log: $out/magic.log)" }
    }
    set ws [dineg::extract::warnings $log]
    lassign [dineg::extract::merge $out/negres_core.cc.spice $out/negres_core.rc.spice \
        [dineg::extract::read_rnodes $out/negres_core_flat.res.ext] [dineg::extract::schematic_sd_shorted $cdl] \
        negres_core [dict get $o pieces]] text rep
    # the warnings against the devices the merge restored (one per device Magic warned of)
    set why [dineg::extract::explain_warnings $ws [dict get $rep fixes]]
    set f $out/negres_core.pex.spice
    set tmp $f.tmp
    set fh [open $tmp w]; puts -nonewline $fh $text; close $fh
    set pins [dineg::subckt_pins $tmp negres_core]
    if {[lsort [string toupper $pins]] ne [lsort {V1 V2 IBIAS VDD VSS}]} {
        error "pex: extracted pins '$pins' are not V1 V2 IBIAS VDD VSS"
    }
    set chk [dineg::extract::hold $tmp $out]
    lassign [dict get $chk coupling] cr cg cd
    if {[llength [dict get $chk bad]]} {
        error "pex: the extracted view does not keep what Magic extracted: [join [dict get $chk bad] {; }] (see $out/caps.tsv)"
    }
    file rename -force $tmp $f
    set fh [open $srcs]; set src [string trim [read $fh]]; close $fh
    set fh [open $out/negres_core.pex.stamp w]
    puts $fh "layout $gds [dineg::extract::sha $gds]"
    puts $fh "sources $src"
    close $fh
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    lassign [dict get $chk worst] wn wd
    summary $out [list nets [dict size [dict get $chk nets]] worst_net_pct [format %.3f [expr {abs($wd)}]] \
        coupling_fF [format %.2f [expr {$cg * 1e15}]] coupling_pct [format %.3f $cd] capacitors [dict get $rep caps] \
        resistors [dict get $rep resistors] warnings [llength $ws] dummies [dict get $why dummy] \
        moscaps [dict get $why capacitor] seconds $secs]
    puts [format "PEX: %s (%d capacitors, %d resistors, %d devices) in %.1f s" $f [dict get $rep caps] [dict get $rep resistors] [dict get $rep devices] $secs]
    puts [format "PEX: every net's capacitance within %.2f %% of the C extraction (worst %s), coupling total %.2f fF (%+.2f %% against the .ext)" \
        [expr {abs($wd)}] $wn [expr {$cg * 1e15}] $cd]
    puts [format "PEX: %d extraction warning(s), each a device missing a terminal: %d dummies and %d MOS capacitors with source = drain (their second diffusion restored)" \
        [llength $ws] [dict get $why dummy] [dict get $why capacitor]]
    if {[llength [dict get $rep dropped]]} {
        puts [format "PEX: %.3f fF on %s dropped: no device, resistor or pin touches them (poly resistor bodies; the kit's model carries their capacitance)" \
            [expr {[dict get $rep dropped_f] * 1e15}] [join [dict get $rep dropped] {, }]]
    }
}

# The capacitance check of the pex step on a given netlist (-view) against the plain C extraction in
# -dir (negres_core.c.spice, negres_core_flat_c.ext): every net's total within 5 % of it, the
# coupling total within 10 % of its .ext. Planted faults and Magic's own RC netlist are held to it this way.
proc dineg::flow::pexcheck {argv} {
    set o [opts $argv [dict create view [dineg::runs pex negres_core.pex.spice] dir [dineg::runs pex]]]
    set chk [dineg::extract::check_caps [dict get $o view] [file join [dict get $o dir] negres_core.c.spice] \
        [file join [dict get $o dir] negres_core_flat_c.ext]]
    foreach n [lsort -dictionary [dict keys [dict get $chk nets]]] {
        lassign [dict get $chk nets $n] r g d
        puts [format "  %-18s %9.3f fF  view %9.3f fF  %+7.2f %%" $n [expr {$r * 1e15}] [expr {$g * 1e15}] $d]
    }
    lassign [dict get $chk coupling] cr cg cd
    lassign [dict get $chk worst] wn wd
    puts [format "PEXCHECK: worst net %s %+.2f %%; coupling total %.3f fF against %.3f fF in the .ext (%+.2f %%); left out: %s" \
        $wn $wd [expr {$cg * 1e15}] [expr {$cr * 1e15}] $cd [expr {[llength [dict get $chk skip]] ? [join [dict get $chk skip] {, }] : "none"}]]
    if {[llength [dict get $chk bad]]} { error "pexcheck: [llength [dict get $chk bad]] failure(s): [join [dict get $chk bad] {; }]" }
}

# The LEF abstract (signoff/lef.tcl in Magic), sized from the GDS, with the pins' DIRECTION and
# USE of dineg::lefcheck::pins; it replaces the view in -out only once it matches the GDS
# (signoff/lefcheck.tcl, the check of step lefcheck).
proc dineg::flow::lef {argv} {
    set o [opts $argv [dict create mag [dineg::runs layout negres_core.mag] gds [dineg::runs layout negres_core.gds] \
        out [dineg::path cells negres_core]]]
    set mag [file normalize [dict get $o mag]]
    if {![file readable $mag]} { error "lef: layout '$mag' not found (run 'make layout' first)" }
    set gds [file normalize [dict get $o gds]]
    if {![file readable $gds]} { error "lef: GDS '$gds' not found (run 'make layout' first): the LEF takes its size from it" }
    set tmp [file normalize [dineg::runs lef]]
    file delete -force $tmp; file mkdir $tmp
    # the GDS's extent, implants included, for SIZE and ORIGIN (signoff/lef.tcl)
    set f [dineg::lefcheck::gds_facts $gds $tmp]
    set d [dict get $f dbu]
    set digits [expr {max(0, int(ceil(-log10($d) - 1e-9)))}]
    set bbox [lmap v [dict get $f bbox] {format %.*f $digits [expr {$v * $d}]}]
    set cell [file rootname [file tail $mag]]
    set pins [expr {[dict exists $dineg::lefcheck::pins $cell] ? [dict get $dineg::lefcheck::pins $cell] : ""}]
    if {$pins eq ""} { error "lef: no DIRECTION and USE for the pins of $cell in dineg::lefcheck::pins" }
    magic [dineg::path signoff lef.tcl] [dict create DINEG_MAG $mag DINEG_OUT $tmp DINEG_BBOX $bbox \
        DINEG_PINS [concat {*}[lmap {p du} $pins {list $p {*}$du}]]] $tmp/magic.log
    if {![file exists $tmp/$cell.lef]} { error "lef: not written (log: $tmp/magic.log)" }
    # the view is replaced only by a LEF that matches the GDS
    set terms [dineg::lefcheck::check $tmp/$cell.lef $f]
    set bad [lmap t $terms {expr {[lindex $t 1] ? [continue] : "[lindex $t 0]: [lindex $t 2]"}}]
    if {[llength $bad]} {
        error "lef: $tmp/$cell.lef differs from the GDS, not copied: [join $bad {; }]"
    }
    file copy -force $tmp/$cell.lef [file join [dict get $o out] $cell.lef]
    puts [join [dineg::lefcheck::report $terms] \n]
    puts "LEF: [file join [dict get $o out] $cell.lef] (matches the GDS in [llength $terms] terms)"
}

# Common-centroid check of the matched groups (signoff/centroid.tcl): the finger table from the
# layout (kit LVS for the device names, signoff/centroid.py for the gate shapes), or a given one
# (-fingers, e.g. a synthetic case); -groups limits the check to the named groups.
proc dineg::flow::centroid {argv} {
    set o [opts $argv [dict create gds [dineg::runs layout negres_core.gds] \
        cdl [dineg::runs cdl negres_core.cdl] dir [dineg::runs centroid] fingers "" groups ""]]
    set t0 [clock milliseconds]
    set dir ""
    if {[dict get $o fingers] eq ""} {
        set dir [file normalize [dict get $o dir]]
        file delete -force $dir
        lassign [dineg::centroid::extract [dict get $o gds] [dict get $o cdl] $dir] tsv msg
        puts [string trim $msg]
    } else {
        set tsv [dict get $o fingers]
    }
    set res [dineg::centroid::check [dineg::centroid::read_table $tsv] [dict get $o groups]]
    puts [join [dineg::centroid::report $res] \n]
    set bad [lmap r $res {expr {[dict get $r pass] ? [continue] : [dict get $r group]}}]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    if {$dir ne ""} {
        set worst 0.0
        foreach r $res {
            if {[dict exists $r offset] && [dict get $r pitch] > 0} {
                set worst [expr {max($worst, [dict get $r offset] / [dict get $r pitch])}]
            }
        }
        summary $dir [list groups [llength $res] failed [llength $bad] worst_offset_pitch [format %.3f $worst] seconds $secs]
    }
    if {[llength $bad]} { error "centroid: [llength $bad] group(s) not common-centroid: [join $bad {, }]" }
    puts [format "CENTROID: %d groups common-centroid within one finger pitch, dummies at both row ends (%.1f s)" \
        [llength $res] $secs]
}

# Run bench points (cmds, each a flow command; pts, their names) in parallel over the cores and
# print what each printed; returns the points that failed, each with its last line.
proc dineg::flow::run_points {cmds pts} {
    set bad {}
    foreach r [dineg::pool::run $cmds] p $pts {
        lassign $r st out
        if {$st} { lappend bad "$p: [lindex [split [string trim $out] \n] end]" } else { puts -nonewline $out }
    }
    return $bad
}

# Sweep one bench over views x corners x temperatures, one process per point, run in parallel
# over the cores (tcl/pool.tcl). Any point that fails fails the sweep, naming the point.
proc dineg::flow::sweep {argv} {
    set o [opts $argv [dict create bench iv views sch corners [dineg::kit::corner_names] \
        temps [dineg::kit::design temps] args {}]]
    set b [dict get $o bench]
    if {$b ni [dineg::bench::names]} { error "unknown bench '$b' (benches: [join [dineg::bench::names] {, }])" }
    set cmds {}; set pts {}
    foreach v [dict get $o views] {
        dineg::kit::view $v
        foreach c [dict get $o corners] {
            set c [dineg::kit::corner $c]
            foreach t [dict get $o temps] {
                dineg::kit::temp $t
                lappend cmds [list [info nameofexecutable] [dineg::path tcl flow.tcl] $b -view $v -corner $c -temp $t {*}[dict get $o args]]
                lappend pts "$v $c ${t}C"
            }
        }
    }
    # a bench may prepare what its points share (e.g. load: the register's build)
    if {[info procs ::dineg::bench::${b}_prepare] ne ""} { dineg::bench::${b}_prepare {*}[dict get $o args] }
    set t0 [clock milliseconds]
    set bad [run_points $cmds $pts]
    puts [format "sweep %s: %d points in %.1f s on %d jobs" $b [llength $cmds] \
        [expr {([clock milliseconds] - $t0) / 1000.0}] [dineg::pool::jobs]]
    # a bench may summarise its sweep (e.g. agree: the worst mismatch per corner)
    if {[info procs ::dineg::bench::${b}_summary] ne ""} {
        puts [dineg::bench::${b}_summary [dict get $o views] [lmap c [dict get $o corners] {dineg::kit::corner $c}] [dict get $o temps] [dict get $o args]]
    }
    if {[llength $bad]} { error "sweep $b: [llength $bad] point(s) failed:\n  [join $bad "\n  "]" }
}

# Every other corner triple of the kit (MOS x RES x HBT: the 40 beside the five named) through
# the benches whose figures move with the RES and HBT sections (through I0): the I-V bench at
# -40/27/125 C (R12 per code, the tuning ratio, I0 and the supply), THD at the same points, the
# temperature bench (drift over -40..125 C), the reference's start-up, and the agreement of the
# Verilog-A top (its bias card fitted at each triple, cells/dineg_top/bias_params.tsv) with the
# transistors at codes 1 8 15: the datasheet's corner table, and points the spec check holds as
# well. -benches picks some.
proc dineg::flow::corners {argv} {
    set o [opts $argv [dict create temps [dineg::kit::design temps] benches {iv thd temp startup agree}]]
    # the named triples are the spec's own points, which the benches' own targets run (the I-V
    # bench there at every code): left out here, so their records are never cut to codes 1 8 15
    set all [lmap c [dineg::kit::all_corners] {expr {$c in [dineg::kit::corner_names] ? [continue] : $c}}]
    foreach b [dict get $o benches] {
        switch -- $b {
            iv      { sweep [list -bench iv -views sch -corners $all -temps [dict get $o temps] -args {-codes {1 8 15}}] }
            thd     -
            startup { sweep [list -bench $b -views sch -corners $all -temps [dict get $o temps]] }
            temp    { sweep [list -bench temp -views sch -corners $all -temps 27] }
            agree   { sweep [list -bench agree -views va -corners $all -temps [dict get $o temps] -args {-codes {1 8 15}}] }
            default { error "corners: bench '$b' is not one of iv, thd, temp, startup, agree" }
        }
    }
}

# Each row's worst place that the last full make kept (spec/triples.tsv) and that is not one of the
# named triples (those the benches' own sweeps run), re-run with the row's bench as make corners
# runs it, in parallel: a run of the named triples (CI) then measures every row where the full run
# found it worst, and its OPEN FIGURES carry the same worst values (tests/test_15_triples.tcl holds
# the two together).
proc dineg::flow::triples {argv} {
    set o [opts $argv [dict create file $dineg::spec::triples_file]]
    set kept [dineg::spec::read_triples [dict get $o file]]
    if {![dict size $kept]} { error "triples: '[dict get $o file]' keeps no worst place (a full make writes them)" }
    # the benches make corners runs at the other triples, with its arguments; a figure taken over
    # temperature (the drift) is one run of the temperature bench
    set how {iv {-codes {1 8 15}} thd {} temp {} startup {} agree {-codes {1 8 15}}}
    set cmds {}; set pts {}
    dict for {key v} $kept {
        lassign $key id view
        lassign [split [lindex $v 1] /] c t
        if {$c in [dineg::kit::corner_names]} continue
        set c [dineg::kit::corner $c]
        set b [dict get [dineg::spec::row $id] bench]
        if {![dict exists $how $b]} { error "triples: row $id is worst at $c, but its bench '$b' runs at the named triples only" }
        if {[string match *..* $t]} { set t 27 } else { dineg::kit::temp $t }
        set p "$b $view $c ${t}C"
        if {$p in $pts} continue
        lappend cmds [list [info nameofexecutable] [dineg::path tcl flow.tcl] $b -view $view -corner $c -temp $t {*}[dict get $how $b]]
        lappend pts $p
    }
    set t0 [clock milliseconds]
    set bad [run_points $cmds $pts]
    puts [format "triples: %d worst place(s) re-run in %.1f s: %s" [llength $cmds] \
        [expr {([clock milliseconds] - $t0) / 1000.0}] [join $pts {, }]]
    if {[llength $bad]} { error "triples: [llength $bad] point(s) failed:\n  [join $bad "\n  "]" }
}

# The OPEN FIGURES list: the rows not met, with the worst of all 45 triples the last full make kept
# (spec/triples.tsv, rewritten here after one), and the specification's items not built, by the tests of
# the last test run (this run root's tests.tsv, else runs/test's). At a release (spec.tsv release
# >= 1) anything that refuses one fails the step.
proc dineg::flow::spec {argv} {
    opts $argv {}
    if {[dineg::spec::write_triples [dineg::runs meas] $dineg::spec::triples_file]} {
        puts "spec: the worst of every row over all 45 corner triples -> $dineg::spec::triples_file"
    }
    set res ""
    foreach f [list [dineg::runs tests.tsv] [dineg::path runs test tests.tsv]] {
        if {[file exists $f]} { set res [dineg::spec::test_results $f]; break }
    }
    lassign [dineg::spec::print_open [dineg::runs meas] stdout [dict create triples $dineg::spec::triples_file \
        deliverables $dineg::spec::deliverables_file attempts $dineg::spec::attempts_file root $dineg::root results $res]] nmiss bl
    if {$dineg::spec::release >= 1 && [llength $bl]} {
        error "release $dineg::spec::release refused: [join $bl {; }]"
    }
}

# Time per bench point and per test (not a test): one point of every bench at tt 27 C (the
# agreement bench on its va view), one after another on one job in a run root of its own
# (runs/benchmark), then each test's time in the last test run (runs/test/tests.tsv), slowest first.
proc dineg::flow::benchmark {argv} {
    set o [opts $argv [dict create benches [dineg::bench::names] results [dineg::path runs test tests.tsv]]]
    set saved {}
    foreach k {DINEG_RUNS DINEG_JOBS} { if {[info exists ::env($k)]} { dict set saved $k $::env($k) } }
    set ::env(DINEG_RUNS) [dineg::runs benchmark]
    set ::env(DINEG_JOBS) 1
    file delete -force $::env(DINEG_RUNS)
    puts "bench points (tt 27 C, one job):"
    set tot 0.0
    foreach b [dict get $o benches] {
        if {$b ni [dineg::bench::names]} { error "benchmark: unknown bench '$b'" }
        set t0 [clock milliseconds]
        set st [catch {exec [info nameofexecutable] [dineg::path tcl flow.tcl] sweep -bench $b \
            -views [expr {$b in {agree bound cmy dfva} ? "va" : "sch"}] -corners tt -temps 27 2>@1} out]
        set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
        set tot [expr {$tot + $dt}]
        puts [format "  %-12s %7.1f s%s" $b $dt [expr {$st ? "  FAILED: [lindex [split [string trim $out] \n] end]" : ""}]]
    }
    puts [format "  %-12s %7.1f s" total $tot]
    foreach k {DINEG_RUNS DINEG_JOBS} { if {[dict exists $saved $k]} { set ::env($k) [dict get $saved $k] } else { unset ::env($k) } }
    set f [dict get $o results]
    if {![file exists $f]} { puts "tests: no test run yet ($f; run make test)"; return }
    set rows {}
    set fh [open $f]
    foreach l [split [read $fh] \n] { if {$l ne ""} { lappend rows [split $l \t] } }
    close $fh
    set rows [lsort -real -decreasing -index 2 $rows]
    set sum 0.0; foreach r $rows { set sum [expr {$sum + [lindex $r 2]}] }
    puts [format "tests of the last run (%s): %d, %.0f s in all, slowest first:" $f [llength $rows] $sum]
    set cum 0.0
    foreach r $rows {
        lassign $r name st dt
        set cum [expr {$cum + $dt}]
        puts [format "  %-34s %4s %7.1f s  (with the slower ones: %5.1f %% of the run)" $name $st $dt [expr {100.0 * $cum / max($sum, 1e-9)}]]
    }
}

proc dineg::flow::datasheet {argv} {
    set o [opts $argv [dict create out [dineg::path datasheet negres_core.md] plots ""]]
    dineg::datasheet::write [dict get $o out] [dict get $o plots]
    puts "datasheet: [dict get $o out]"
}

# step summaries (key value lines) for the datasheet
proc dineg::flow::summary {dir kv} {
    set fh [open [file join $dir summary.txt] w]
    dict for {k v} $kv { puts $fh "$k $v" }
    close $fh
}

proc dineg::flow::main {argv} {
    set steps {cdl layout drc lvs pex pexcheck lef centroid sweep corners triples datasheet spec benchmark}
    # steps the library adds (tcl/hand.tcl, tcl/va.tcl, ...) live in namespace dineg::step
    set more [lmap p [info procs ::dineg::step::*] {namespace tail $p}]
    set benches [dineg::bench::names]
    set step [lindex $argv 0]
    if {$step ni $steps && $step ni $benches && $step ni $more} {
        error "unknown step '$step' (steps: [join [concat $steps $more $benches] {, }])"
    }
    dineg::kit::require
    dineg::spec::load [dineg::path spec spec.tsv]
    if {$step in $benches} {
        dineg::bench::$step [lrange $argv 1 end]
    } elseif {$step in $more} {
        dineg::step::$step [lrange $argv 1 end]
    } else {
        $step [lrange $argv 1 end]
    }
}

if {[catch {dineg::flow::main $argv} msg]} {
    puts stderr "dineg: error: $msg"
    exit 1
}
