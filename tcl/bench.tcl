# bench.tcl: what every bench shares. A bench is a template in benches/<name>.spice and a
# proc dineg::bench::<name> in tcl/bench_<name>.tcl; it runs at one point (view, corner,
# temperature) in its own run folder runs/<name>-<view>-<corner>-<temp>, and writes the
# figures it measured to runs/meas/<name>-<view>-<corner>-<temp>.tsv for the spec check.
#
# Views: sch (cells/negres_core/negres_core.spice, or -cell for a mutant), pex (the RC-extracted
# layout from `make pex`), va (the Verilog-A view, compiled by OpenVAF into the run folder).
# I0 is an ideal current at IBIAS (the reference and DAC of Release 2 stand in as a bench
# element): I0 = code * ilsb(T, law), ilsb = I_LSB (kit design constant, the value at 27 C)
# times the law's factor (tcl/law.tcl). The option -law picks the law:
#   -law ref        the design law, alpha * PTAT(T) + (1 - alpha) * CTAT(T) with the kit's design
#                   alpha (default; its points are the spec's, filed under runs/meas)
#   -law mix:<a>    the same mix with another alpha, e.g. mix:1 (pure PTAT), mix:0 (pure CTAT)
#   -law pow:<n>    (T/300.15 K)^n, n in -4..4, e.g. pow:0 for a constant I0
#   -nexp <n>       Release 1's spelling of -law pow:<n>, kept so old commands still run
# Points under any law but ref are comparisons: they are named <bench>-..-<temp>-<law> and
# filed under runs/meas-laws, never read by the spec check. At 27 C every law gives I_LSB.

namespace eval dineg::bench {
    # bench nets for the cell pins
    variable nets {V1 V1 V2 V2 IBIAS IB VDD VDD VSS 0}
    # options every bench takes, with defaults
    variable common {view sch corner tt temp 27 law ref nexp "" cell ""}
}

# Options of a bench: the common ones and the bench's own, checked.
proc dineg::bench::options {own argv} {
    variable common
    set o [dineg::flow::opts $argv [dict merge $common $own]]
    dineg::kit::view [dict get $o view]
    dineg::kit::corner_libs [dict get $o corner]
    dineg::kit::temp [dict get $o temp]
    # -nexp n (Release 1) is -law pow:n; both at once is ambiguous
    set n [dict get $o nexp]
    if {$n ne ""} {
        if {![string is double -strict $n] || abs($n) > 4} {
            error "I0 temperature exponent '$n' (-nexp) is not a number in -4..4"
        }
        if {[dict get $o law] ne "ref"} { error "give the I0 law once: -law '[dict get $o law]' and -nexp '$n'" }
        dict set o law pow:$n
    }
    dict unset o nexp
    dict set o law [dineg::law::canon [dict get $o law]]
    # the law must give a positive I0 at the point's own temperature
    ilsb [dict get $o temp] [dict get $o law]
    return $o
}

# The law of a point's options, canonical (a dict built without the option parser, as
# tcl/hand.tcl builds one, names its law too).
proc dineg::bench::law {o} { return [dineg::law::canon [dict get $o law]] }

# A list of DAC codes, each checked.
proc dineg::bench::codes {codes} {
    if {![llength $codes]} { error "no DAC code given" }
    set cs {}
    foreach c $codes { lappend cs [dineg::kit::code $c] }
    return $cs
}

# I_LSB at temperature t (C) under a law (tcl/law.tcl; default ref, the design law).
proc dineg::bench::ilsb {t {law ref}} {
    return [expr {[dineg::kit::design ilsb] * [dineg::law::factor $law $t]}]
}

# The netlist file a view simulates.
proc dineg::bench::cellfile {view {cell ""}} {
    switch -- $view {
        sch { set f [expr {$cell ne "" ? [file normalize $cell] : [dineg::path cells negres_core negres_core.spice]}] }
        pex { set f [dineg::runs pex negres_core.pex.spice] }
        va  { set f [dineg::path cells negres_core negres_core.va] }
    }
    if {![file readable $f]} {
        error "view '$view': netlist $f is missing[expr {$view eq "pex" ? " (run 'make pex' first)" : ""}]"
    }
    return $f
}

# The cell as a bench sees it: {include <lines> dut <instance line> spiceinit <extra lines>}.
# The instance is always called Xdut/Ndut with pins wired by name.
proc dineg::bench::dut {view corner rundir {cell ""}} {
    variable nets
    set f [cellfile $view $cell]
    if {$view eq "va"} {
        # tcl/va.tcl compiles the model into the run folder and writes its parameter card
        return [dineg::va::dut $rundir $corner]
    }
    return [dict create include ".include $f" spiceinit "" \
        dut "Xdut [dineg::wire [dineg::subckt_pins $f negres_core] $nets] negres_core"]
}

# Name of a point: <bench>-<view>-<corner>-<temp>, with -<law> (mix1.2, pow1.5) under any I0
# law but the design law
proc dineg::bench::tag {bench o} {
    set t $bench-[dict get $o view]-[dict get $o corner]-[dict get $o temp]
    set law [law $o]
    if {$law ne "ref"} { append t -[string map {: {}} $law] }
    return $t
}

# Where a point's figures go: runs/meas, which the spec check reads, for points under the design
# law; runs/meas-laws for points under another I0 temperature law, which are comparisons (the
# temperature bench's cross-check) and must never stand in for a spec figure.
proc dineg::bench::measfile {bench o} {
    set dir [expr {[law $o] ne "ref" ? "meas-laws" : "meas"}]
    return [dineg::runs $dir [tag $bench $o].tsv]
}

# Which way I0 flows at IBIAS: "out" (the DAC sinks I0 out of the pin, PMOS bias diode inside:
# negres_core since the quad redesign) or "in" (I0 pushed into an NMOS bias diode, as the
# Release 1 core and some design-study candidates). A cell file says so in a comment line
# "* ibias: in|out"; without one the kit's design constant holds. Returns in or out.
proc dineg::bench::ibias_dir {file} {
    set dir [dineg::kit::design ibias]
    if {[file readable $file]} {
        set fh [open $file]; set x [read $fh]; close $fh
        if {[regexp -line -nocase {^\*\s*ibias:\s*(\S+)} $x -> d]} { set dir [string tolower $d] }
    }
    if {$dir ni {in out}} { error "$file: ibias direction '$dir' is neither in nor out" }
    return $dir
}

# The nodes of the bench's ideal source "IB <from> <to>" for a cell file: current flows from
# <from> through the source to <to>.
proc dineg::bench::ibias_nodes {file} {
    return [dict get {in {VDD IB} out {IB 0}} [ibias_dir $file]]
}

# A fresh run folder with the deck of one point. fields: the bench's own @KEY@ values;
# CORNERLIBS INCLUDE DUT TEMP VDD VCM ILSB LAW are filled here. Returns the deck path.
proc dineg::bench::deck {bench o fields {mismatch 0}} {
    # the law first: a law that fails at this temperature leaves no run folder behind
    set i [ilsb [dict get $o temp] [law $o]]
    set rundir [dineg::runs [tag $bench $o]]
    file delete -force $rundir
    file mkdir $rundir
    set d [dut [dict get $o view] [dict get $o corner] $rundir [dict get $o cell]]
    set fh [open [dineg::kit::path libs.tech/ngspice/.spiceinit]]; set init [read $fh]; close $fh
    append init \n[dict get $d spiceinit]\n
    set fh [open [file join $rundir .spiceinit] w]; puts -nonewline $fh $init; close $fh
    set t [dict get $o temp]
    lassign [ibias_nodes [cellfile [expr {[dict get $o view] eq "va" ? "sch" : [dict get $o view]}] [dict get $o cell]]] ibp ibn
    set all [dict merge [dict create IBP $ibp IBN $ibn \
        CORNERLIBS [dineg::kit::corner_libs [dict get $o corner] $mismatch] \
        INCLUDE [dict get $d include] DUT [dict get $d dut] TEMP $t \
        VDD [dineg::kit::design vdd] VCM [dineg::kit::design vcm] \
        ILSB $i LAW [law $o]] $fields]
    set text [dineg::sim::fill [dineg::path benches $bench.spice] $all]
    set deck [file join $rundir $bench.sp]
    set fh [open $deck w]; puts -nonewline $fh $text; close $fh
    return $deck
}

# Run a point's deck and parse the expected results.
proc dineg::bench::run {deck expected} {
    return [dineg::sim::parse [dineg::sim::run $deck] $expected $deck]
}

# Write the figures of one point: recs is a list of {id value}.
proc dineg::bench::record {bench o recs} {
    set out {}
    foreach r $recs {
        lassign $r id v
        lappend out [list $id $v [dict get $o view] [dict get $o corner] [dict get $o temp]]
    }
    dineg::spec::record [measfile $bench $o] $out
}

# The benches this tree has: tcl/bench_<name>.tcl
proc dineg::bench::names {} {
    set out {}
    foreach f [lsort [glob -nocomplain -directory [dineg::path tcl] bench_*.tcl]] {
        lappend out [string range [file rootname [file tail $f]] 6 end]
    }
    return $out
}

# Read a frequency table a bench's deck wrote (an optional header line, then one row per
# frequency): what names the file in errors, cols the column names. Every value must be a
# finite number (positive too with positive 1), the frequency must increase, and with npoints
# given the row count must be what the run made. Returns one list per column.
proc dineg::bench::freq_table {file what cols {npoints ""} {positive 0}} {
    if {![file readable $file]} { error "$what file '$file' is missing" }
    set fh [open $file]; set lines [split [string trim [read $fh]] \n]; close $fh
    set out [lrepeat [llength $cols] {}]
    set n 0
    foreach l $lines {
        incr n
        set t [regexp -all -inline {\S+} $l]
        if {$n == 1 && ![string is double -strict [lindex $t 0]]} continue
        if {[llength $t] != [llength $cols]} { error "$what file '$file' line $n: expected [join $cols], got '$l'" }
        foreach v $t {
            if {![string is double -strict $v] || [regexp -nocase {nan|inf} $v] || ($positive && $v <= 0)} {
                error "$what file '$file' line $n: '$v' is not a [expr {$positive ? "positive " : ""}]number"
            }
        }
        set f [lindex $t 0]
        if {[llength [lindex $out 0]] && $f <= [lindex $out 0 end]} { error "$what file '$file' line $n: frequency $f does not increase" }
        set i 0
        foreach v $t { lset out $i end+1 $v; incr i }
    }
    if {$npoints ne "" && [llength [lindex $out 0]] != $npoints} {
        error "$what file '$file': [llength [lindex $out 0]] points, the run made $npoints"
    }
    return $out
}
