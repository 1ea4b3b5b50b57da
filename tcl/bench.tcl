# bench.tcl: what every bench shares. A bench is a template in benches/<name>.spice and a
# proc dineg::bench::<name> in tcl/bench_<name>.tcl; it runs at one point (view, corner,
# temperature) in its own run folder runs/<name>-<view>-<corner>-<temp>, and writes the
# figures it measured to runs/meas/<name>-<view>-<corner>-<temp>.tsv for the spec check.
#
# Two devices under test (option -dut):
#   top   (default) the top cell dineg_top: the core, the npn13G2 reference ref_dvbe and the
#         DAC idac4, the code set on B0..B3 by the bench's logic-level sources; I0 and its
#         temperature law are the circuit's own (tcl/top.tcl). These are the spec's points.
#   core  negres_core alone with an ideal I0 at IBIAS, I0 = code * ilsb(T, law), ilsb = I_LSB
#         (kit design constant, the value at 27 C) times the law's factor (tcl/law.tcl): the
#         hand analysis, the Verilog-A fit and the comparisons of I0 laws. The option -law picks
#         the law (core only):
#   -law ref        the design law, alpha * PTAT(T) + (1 - alpha) * CTAT(T) with the kit's design
#                   alpha (default), the law the reference is drawn to make
#   -law mix:<a>    the same mix with another alpha, e.g. mix:1 (pure PTAT), mix:0 (pure CTAT)
#   -law pow:<n>    (T/300.15 K)^n, n in -4..4, e.g. pow:0 for a constant I0
#   -nexp <n>       Release 1's spelling of -law pow:<n>, kept so old commands still run
# Core points are named <bench>-..-<temp>-core[-<law>] and filed under runs/meas-core (design
# law) or runs/meas-laws, never read by the spec check. At 27 C every law gives I_LSB.
# Views: sch (the schematic netlists; -cell a mutant core, -top a mutant top), pex (the core's
# RC-extracted layout from `make pex`; the reference and DAC are not laid out yet and stay
# schematic), va (the Verilog-A view, compiled by OpenVAF into the run folder).

namespace eval dineg::bench {
    # bench nets for the pins of the core and of the top cell
    variable nets {V1 V1 V2 V2 IBIAS IB VDD VDD VSS 0 B0 B0 B1 B1 B2 B2 B3 B3}
    # options every bench takes, with defaults. dut: top (the top cell dineg_top: core, reference
    # and DAC, the code on B0..B3; the spec's points) or core (negres_core alone with an ideal I0
    # under -law; comparisons, the hand analysis and the Verilog-A fit). cell: a mutant core
    # netlist; top: a mutant top netlist (sch view, or the transistor side of the agreement bench);
    # model: a Verilog-A source of the core in place of cells/negres_core/negres_core.va (view va:
    # a mutant model, as the planted model faults write one)
    variable common {view sch corner tt temp 27 law ref nexp "" cell "" dut top top "" model ""}
}

# Options of a bench: the common ones and the bench's own, checked.
proc dineg::bench::options {own argv} {
    variable common
    set o [dineg::flow::opts $argv [dict merge $common $own]]
    dineg::kit::view [dict get $o view]
    dict set o corner [dineg::kit::corner [dict get $o corner]]
    dineg::kit::temp [dict get $o temp]
    set dut [dict get $o dut]
    if {$dut ni {top core}} { error "unknown -dut '$dut' (top: the top cell with its reference and DAC; core: negres_core alone)" }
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
    if {[dict get $o model] ne ""} {
        if {[dict get $o view] ne "va"} { error "-model (a Verilog-A source of the core) goes with -view va, not '[dict get $o view]'" }
        if {![file readable [dict get $o model]]} { error "-model: Verilog-A source '[dict get $o model]' not found" }
        dict set o model [file normalize [dict get $o model]]
    }
    dict set o law [dineg::law::canon [dict get $o law]]
    # the law must give a positive I0 at the point's own temperature
    ilsb [dict get $o temp] [dict get $o law]
    if {$dut eq "top"} {
        if {[dict get $o law] ne "ref"} {
            error "-law '[dict get $o law]' sets an ideal I0 for the core alone (-dut core): the top cell's I0 comes from its reference and DAC"
        }
        if {[dict get $o top] ne ""} {
            # the transistor top is the schematic one (the va view's agreement bench runs the
            # mutant as its transistor side); the extracted view has no mutant
            if {[dict get $o view] eq "pex"} { error "-top (a mutant top netlist) goes with the sch view (or va, as the transistor side of agree), not 'pex'" }
            dineg::top::lint [file normalize [dict get $o top]]
        }
    } elseif {[dict get $o top] ne ""} {
        error "-top (a mutant top netlist) goes with -dut top"
    }
    return $o
}

# The device under test of a point's options: top or core (a dict built without the option
# parser, as tcl/hand.tcl builds one, is the core alone).
proc dineg::bench::dutof {o} { return [expr {[dict exists $o dut] ? [dict get $o dut] : "core"}] }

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
    # an extracted view only of the layout as it is now
    if {$view eq "pex" && [catch {dineg::extract::check_stamp [file rootname [file rootname $f]].pex.stamp} msg]} {
        error "view 'pex': $msg"
    }
    return $f
}

# The cell as a bench sees it: {include <lines> dut <instance line> spiceinit <extra lines>}.
# The instance is always called Xdut/Ndut with pins wired by name.
proc dineg::bench::dut {view corner rundir {cell ""} {model ""}} {
    variable nets
    set f [cellfile $view $cell]
    if {$view eq "va"} {
        # tcl/va.tcl compiles the model (or the mutant source model) and writes its parameter card
        return [dineg::va::dut $rundir $corner "" $model]
    }
    return [dict create include ".include $f" spiceinit "" \
        dut "Xdut [dineg::wire [dineg::subckt_pins $f negres_core] $nets] negres_core"]
}

# Name of a point: <bench>-<view>-<corner>-<temp>, with -core for the core alone and -<law>
# (mix1.2, pow1.5) under any I0 law but the design law
proc dineg::bench::tag {bench o} {
    set t $bench-[dict get $o view]-[dict get $o corner]-[dict get $o temp]
    if {[dutof $o] eq "core"} { append t -core }
    # a bench run at other than its standard conditions names itself (e.g. the start-up bench's
    # slow ramp), so it neither overwrites nor stands in for the standard point
    if {[dict exists $o variant] && [dict get $o variant] ne ""} { append t -[dict get $o variant] }
    set law [law $o]
    if {$law ne "ref"} { append t -[string map {: {}} $law] }
    return $t
}

# Where a point's figures go: runs/meas, which the spec check reads, for the top cell's points;
# runs/meas-core for the core alone under the design law (the bench law that stood in for the
# reference until Release 2), runs/meas-laws under another I0 temperature law, runs/meas-mutant
# for a mutant netlist or register (-cell, -top, -ref, -rtl, -cosim): none may ever stand in for a
# spec figure.
proc dineg::bench::measfile {bench o} {
    set dir [expr {[law $o] ne "ref" ? "meas-laws" : [dutof $o] eq "core" ? "meas-core" : "meas"}]
    # a mutant (-cell, -top, -ref, -rtl, -cosim: a planted fault or a test case) is never the cell
    # the spec holds
    foreach k {cell top ref rtl cosim model} { if {[dict exists $o $k] && [dict get $o $k] ne ""} { set dir meas-mutant } }
    # a variant of the Y12 or describing-function bench (another frequency or code list, the
    # oscillator bench's sub-points) names the same figures as the standard point, which the
    # datasheet reads by name: filed apart, under runs/meas-variant
    if {$dir eq "meas" && $bench in {yac df} && [dict exists $o variant] && [dict get $o variant] ne ""} { set dir meas-variant }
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

# The top netlist a point simulates: its mutant (-top), or the cell's.
proc dineg::bench::topfile {o} {
    if {[dict exists $o top] && [dict get $o top] ne ""} { return [file normalize [dict get $o top]] }
    return [dineg::top::file]
}

# The instance path of the core in a point's deck: the bench's Xdut itself for the core alone,
# Xdut's negres_core instance on the top (named as the top netlist names it).
proc dineg::bench::corepath {o} {
    if {[dutof $o] eq "core"} { return xdut }
    set f [topfile $o]
    foreach i [lindex [dineg::top::instances $f] 1] {
        if {[lindex $i 2] eq "negres_core"} { return xdut.[string tolower [lindex $i 0]] }
    }
    error "top netlist '$f': no instance of negres_core"
}

# The top cell as a bench sees it (tcl/top.tcl): the blocks' netlists and the probed copy of
# the top netlist written into the run folder, or the Verilog-A top (tcl/va.tcl). Same dict as
# dut.
proc dineg::bench::topdut {o rundir} {
    variable nets
    set view [dict get $o view]
    if {$view eq "va"} {
        # codeparam: the bias takes its code from the parameter code (agree -words), not the pins
        return [dineg::va::top_dut $rundir [dict get $o corner] "" [expr {[dict exists $o codeparam] && [dict get $o codeparam]}] \
            [expr {[dict exists $o model] ? [dict get $o model] : ""}]]
    }
    set files [dict create negres_core [cellfile $view [dict get $o cell]] \
        ref_dvbe [dineg::top::block_file ref_dvbe] idac4 [dineg::top::block_file idac4]]
    set f [file join $rundir dineg_top.spice]
    set fh [open $f w]; puts -nonewline $fh [dineg::top::probed [topfile $o] $files]; close $fh
    set inc [join [lmap m [dict keys $files] {string cat ".include " [dict get $files $m]}] \n]
    return [dict create include "$inc\n.include $f" spiceinit "" \
        dut "Xdut [dineg::wire [dineg::subckt_pins $f dineg_top] $nets] dineg_top"]
}

# The bench lines that set the code. Top: the code drives B0..B3 from ideal sources at the
# supply's logic levels through .param code; core: an ideal I0 = code x I_LSB(T) at IBIAS.
# Returns a dict:
#   bias      the netlist lines (the sources, at code $code)
#   altcode   control lines that set the code to $c on the parsed circuit, with no reset: `alter`
#             of the sources' dc values (B0..B3 on the top, IB on the core alone), the values
#             the parameters would give (a `reset` after it would undo it). The deck and the kit
#             libraries are parsed once, and no state is left behind by a re-parse either: the
#             next solve starts from the last one's node voltages unless it starts from zero:
#             an op or a transient's op under option noopiter does (benches/iv.spice), a dc
#             sweep's first point does not (it tries a plain Newton solve from there first, which
#             walked into a wrong state from the code before: extracted core, sf -40 C)
#   vecprobes control lines that echo, from the vectors of an analysis that holds the op point at
#             code $c as one of its points (a transient's t = 0, a dc sweep's vd = 0; each vector
#             at the index the ngspice variable vd0 holds), i0_c$c (A) and on the top the supply
#             of each block, isup_<block>_c$c (A, VDD into the block: core, ref, dac)
proc dineg::bench::codelines {o code ilsb ibp ibn} {
    if {[dutof $o] eq "core"} {
        return [dict create bias ".param i0=[expr {$code * $ilsb}]\nIB $ibp $ibn {i0}" \
            altcode "let i0x=\$c*$ilsb\nalter IB dc=\$&i0x" vecprobes "let i0x=\$c*$ilsb\necho \"@@RES i0_c\$c \$&i0x\""]
    }
    set dp "let i0x=i(v.xdut.vpi0)\[\$vd0\]\necho \"@@RES i0_c\$c \$&i0x\""
    foreach b {core ref dac} {
        append dp "\nlet isx=i(v.xdut.vpx$b)\[\$vd0\]\necho \"@@RES isup_${b}_c\$c \$&isx\""
    }
    set vdd [dineg::kit::design vdd]
    set b ".param code=$code"
    set alt {}
    for {set i 0} {$i < 4} {incr i} {
        set bit "$vdd*(floor(code/[expr {1 << $i}])-2*floor(code/[expr {2 << $i}]))"
        append b "\nVB$i B$i 0 {$bit}"
        lappend alt "let vbx=[string map {code $c} $bit]" "alter VB$i dc=\$&vbx"
    }
    return [dict create bias $b \
        altcode [join $alt \n] vecprobes $dp]
}

# A fresh run folder with the deck of one point (template: benches/<template>.spice, default the
# bench's own). fields: the bench's own @KEY@ values (CODE,
# the code the deck starts at, default 0); CORNERLIBS INCLUDE DUT TEMP VDD VCM ILSB LAW IBP IBN
# BIAS ALTCODE VECPROBES (codelines) are filled here. Returns the deck path.
proc dineg::bench::deck {bench o fields {mismatch 0} {template ""}} {
    # the law first: a law that fails at this temperature leaves no run folder behind
    set i [ilsb [dict get $o temp] [law $o]]
    set rundir [dineg::runs [tag $bench $o]]
    file delete -force $rundir
    file mkdir $rundir
    # an earlier run's record of this point must not outlive a run that fails on it (a run that
    # records nothing by design, such as the Monte Carlo's plain-section check, says norecord)
    if {![dict exists $o norecord]} { file delete -force [measfile $bench $o] }
    if {[dutof $o] eq "top"} {
        set d [topdut $o $rundir]
    } else {
        set d [dut [dict get $o view] [dict get $o corner] $rundir [dict get $o cell] [expr {[dict exists $o model] ? [dict get $o model] : ""}]]
    }
    set fh [open [dineg::kit::path libs.tech/ngspice/.spiceinit]]; set init [read $fh]; close $fh
    append init \n[dict get $d spiceinit]\n
    set fh [open [file join $rundir .spiceinit] w]; puts -nonewline $fh $init; close $fh
    set t [dict get $o temp]
    lassign [ibias_nodes [cellfile [expr {[dict get $o view] eq "va" ? "sch" : [dict get $o view]}] [dict get $o cell]]] ibp ibn
    set code [expr {[dict exists $fields CODE] ? [dict get $fields CODE] : 0}]
    set cl [codelines $o $code $i $ibp $ibn]
    set all [dict merge [dict create IBP $ibp IBN $ibn \
        CORNERLIBS [dineg::kit::corner_libs [dict get $o corner] $mismatch] \
        INCLUDE [dict get $d include] DUT [dict get $d dut] TEMP $t \
        VDD [dineg::kit::design vdd] VCM [dineg::kit::design vcm] \
        ILSB $i LAW [law $o] BIAS [dict get $cl bias] \
        ALTCODE [dict get $cl altcode] \
        VECPROBES [dict get $cl vecprobes]] $fields]
    set text [dineg::sim::fill [dineg::path benches [expr {$template eq "" ? $bench : $template}].spice] $all]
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

# Mean and sample standard deviation (N - 1) of a list of at least two numbers (the Monte Carlo
# benches' statistics: mc, dac).
proc dineg::bench::mean_sigma {xs} {
    set n [llength $xs]
    if {$n < 2} { error "mean and sigma of $n value(s): at least 2 are needed" }
    set m [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set ss 0.0
    foreach x $xs { set ss [expr {$ss + ($x - $m) ** 2}] }
    return [list $m [expr {sqrt($ss / ($n - 1))}]]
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
