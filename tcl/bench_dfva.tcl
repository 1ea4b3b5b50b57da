# The describing function of the two views against each other (issue 21): the df bench
# (tcl/bench_df.tcl, benches/df.spice) on the transistor top and on the Verilog-A top at one point,
# |R_eff| compared per code, frequency and amplitude.
#   tclsh tcl/flow.tcl dfva -view va -corner tt -temp 27 [-codes {1 4 8 15}] [-freqs {1e6 20e6}]
#       [-amps {0.005 .. 0.6}] [-variant name] [-model mutant.va] [-run {sch va}] [-gate 1] [-listed file]
#   tclsh tcl/flow.tcl sweep -bench dfva -views va      every named triple x -40/27/125 C
#   tclsh tcl/flow.tcl dfvatable [-out file]            the committed table from the sweep's points
# The amplitude is the peak of vd = V1 - V2 (the df bench's A): 0.005 .. 0.6 V peak is 10 mVpp ..
# 1.2 Vpp. The two views run as two df processes at once (the transistor one takes nearly all the
# time), each under the df variant dfva[_<variant>] so the df bench's standard records and files
# are never overwritten (their records go to runs/meas-variant, tcl/bench.tcl measfile); a mutant
# model (-model) runs its Verilog-A side under dfva[_<variant>]_mutant and names this point's own
# folder and records with the variant "mutant" (records under runs/meas-mutant). -run names the
# views simulated; a view left out is read from the files its last run left (the planted model
# fault re-runs the Verilog-A side only), which must hold the same amplitudes.
# Per step: err = (|R_va| / |R_sch| - 1) * 100 %, and the verdict
#   not-comparable  the transistors' response is not periodic at the drive's period (nonper above
#                   df_maxnonper, the df bench's limit): no describing function to compare against
#   miss            |err| above dfva_limit, or R_eff of the two views of opposite sign (a negative
#                   and a positive resistance agree in no sense), or the model's response not
#                   periodic where the transistors' is
#   pass            otherwise
# Writes runs/dfva-va-<corner>-<temp>[-variant]/dfva.tsv (dfva_cols, one line per code, frequency
# and amplitude). Records (runs/meas/dfva-va-<corner>-<temp>[-variant].tsv):
#   dfva_maxerr_c<c>_<F>  (%, signed) the error of the largest magnitude over the comparable steps
#                         of code c at frequency tag F (ftag: 1M, 20M); not recorded when none is
#   dfva_misses, dfva_noncomp   the count of misses and of steps not comparable
#   dfva_newmisses        with -gate 1: the misses the listed table does not list as misses
# -gate 1 holds the point to the committed table (-listed, default cells/negres_core/df_views.tsv):
# it fails on any miss the table does not list as a miss at the same corner, temperature, code,
# frequency and amplitude (a new miss), prints every listed miss it met with its values, and prints
# a listed miss that now passes without failing. A table that is missing, garbled, or holds no line
# for a step of the run fails the gate. The table lists every miss of the last `make dfva`.
# Cost of one point (15 amplitudes, codes 1 4 8 15 at 1 and 20 MHz), measured over the named triples
# x -40/27/125 C: the transistor run 120-145 s on one core, the Verilog-A run 3-5 s beside it (so a
# sweep of JOBS points runs up to 2 x JOBS processes for those seconds).

namespace eval dineg::step {}
namespace eval dineg::bench {
    # the largest |err| (%) a comparable step may have: issue 21's limit on the two views'
    # describing functions
    variable dfva_limit 10.0
    # the columns of the per-point tables and of the committed table
    variable dfva_cols {corner temp code freq amp r_sch r_va err_pct nonper_sch nonper_va verdict}
    variable dfva_verdicts {pass miss not-comparable}
    # the amplitudes (V peak) of the datasheet's section
    variable dfva_show {0.01 0.1 0.3 0.6}
}

proc dineg::bench::dfva_defaults {} {
    return {codes {1 4 8 15} freqs {1e6 20e6}
        amps {0.005 0.01 0.025 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6}
        variant "" run {sch va} gate 0 listed ""}
}

# The committed table of both views' describing functions (make dfva).
proc dineg::bench::dfva_table_file {} { return [dineg::path cells negres_core df_views.tsv] }

# The df variant each view's run is filed under: dfva, dfva_<variant>; the mutant model's
# Verilog-A run with _mutant after it.
proc dineg::bench::dfva_subvariant {variant view {mutant 0}} {
    set v [expr {$variant eq "" ? "dfva" : "dfva_$variant"}]
    if {$view eq "va" && $mutant} { append v _mutant }
    return $v
}

# The variant of a point's own folder and records: the one given, with _mutant (or mutant alone)
# for a mutant model.
proc dineg::bench::dfva_point_variant {variant mutant} {
    if {!$mutant} { return $variant }
    return [expr {$variant eq "" ? "mutant" : "${variant}_mutant"}]
}

# The key of a step in the tables: corner temp code ftag amplitude, numbers as %g.
proc dineg::bench::dfva_key {corner temp code f a} {
    return [list $corner [format %g $temp] [format %d $code] [ftag $f] [format %g $a]]
}

# One step's verdict and why: rs, rv the two views' R_eff (ohm, neither 0), ns, nv their nonper (%),
# err (%). Returns {verdict why}.
proc dineg::bench::dfva_verdict {rs rv ns nv err limit maxnonper} {
    if {$ns > $maxnonper} { return [list not-comparable [format "the transistors' response %.3g %% from periodic" $ns]] }
    if {($rs < 0) != ($rv < 0)} { return [list miss "R_eff of opposite sign"] }
    if {$nv > $maxnonper} { return [list miss [format "the model's response %.3g %% from periodic" $nv]] }
    if {abs($err) > $limit} { return [list miss [format "|err| above %g %%" $limit]] }
    return [list pass ""]
}

# The two views' tables of one code and frequency, step by step: amps (V peak), rs rv (R_eff, ohm),
# ns nv (nonper, %); limit (%) and maxnonper (%) default to dfva_limit and df_maxnonper. Returns
# one row per amplitude {amp rsch rva err nsch nva verdict why}, err = (|rva|/|rsch| - 1) * 100.
proc dineg::bench::dfva_compare {amps rs rv ns nv {limit ""} {maxnonper ""}} {
    variable dfva_limit
    variable df_maxnonper
    if {$limit eq ""} { set limit $dfva_limit }
    if {$maxnonper eq ""} { set maxnonper $df_maxnonper }
    df_table $amps $rs "describing-function comparison, transistors"
    df_table $amps $rv "describing-function comparison, Verilog-A"
    foreach {what l} [list "transistors' periodicity" $ns "Verilog-A periodicity" $nv] {
        if {[llength $l] != [llength $amps]} { error "describing-function comparison: [llength $amps] amplitudes and [llength $l] values of the $what" }
        foreach v $l {
            if {![string is double -strict $v] || [regexp -nocase {nan|inf} $v] || $v < 0} { error "describing-function comparison: $what '$v' is not a number >= 0 (%)" }
        }
    }
    set out {}
    foreach a $amps r1 $rs r2 $rv n1 $ns n2 $nv {
        set err [expr {(abs(double($r2)) / abs(double($r1)) - 1.0) * 100.0}]
        lassign [dfva_verdict $r1 $r2 $n1 $n2 $err $limit $maxnonper] v why
        lappend out [list $a $r1 $r2 $err $n1 $n2 $v $why]
    }
    return $out
}

# The error of the largest magnitude (signed, %) over the comparable rows of dfva_compare, and its
# amplitude: {err amp}; the first of equal magnitudes; "" when no row is comparable.
proc dineg::bench::dfva_worst {rows} {
    set w ""
    foreach r $rows {
        lassign $r a - - err - - v
        if {$v eq "not-comparable"} continue
        if {$w eq "" || abs($err) > abs([lindex $w 0])} { set w [list $err $a] }
    }
    return $w
}

# Read a table of the two views (the committed one, or a point's dfva.tsv): lines starting with #
# are comments, then the header line dfva_cols, then one line per step, every number checked, the
# verdict one of dfva_verdicts, no step twice. what names the file in errors. Returns a dict
# key (dfva_key) -> {r_sch r_va err_pct nonper_sch nonper_va verdict}, in the file's order.
proc dineg::bench::dfva_table_read {file {what "describing-function table of the two views"}} {
    variable dfva_cols
    variable dfva_verdicts
    if {![file readable $file]} { error "$what '$file' is missing (make dfva writes it)" }
    set fh [open $file]; set lines [split [read $fh] \n]; close $fh
    set out {}; set head 0; set ln 0
    foreach l $lines {
        incr ln
        if {[string trim $l] eq "" || [string index $l 0] eq "#"} continue
        set t [split $l \t]
        if {!$head} {
            if {$t ne $dfva_cols} { error "$what '$file' line $ln: header '$l', expected '[join $dfva_cols \t]' (tab-separated)" }
            set head 1; continue
        }
        if {[llength $t] != [llength $dfva_cols]} { error "$what '$file' line $ln: [llength $t] fields, expected [llength $dfva_cols] ([join $dfva_cols {, }]): '$l'" }
        lassign $t c tp code fg a rs rv err ns nv v
        if {[catch {dineg::kit::corner $c} cc] || $cc ne $c} { error "$what '$file' line $ln: corner '$c' is not a corner name" }
        foreach {n x} [list temp $tp code $code amp $a r_sch $rs r_va $rv err_pct $err nonper_sch $ns nonper_va $nv] {
            if {![string is double -strict $x] || [regexp -nocase {nan|inf} $x]} { error "$what '$file' line $ln: $n '$x' is not a number" }
        }
        if {[catch {dineg::kit::code $code}]} { error "$what '$file' line $ln: code '$code' is not a DAC code" }
        if {![regexp {^[0-9.e+-]+M$} $fg] || ![string is double -strict [string range $fg 0 end-1]]} { error "$what '$file' line $ln: frequency '$fg' is not a tag such as 1M or 20M" }
        if {$a <= 0} { error "$what '$file' line $ln: amplitude '$a' is not positive" }
        if {$rs == 0 || $rv == 0} { error "$what '$file' line $ln: R_eff is 0" }
        if {$v ni $dfva_verdicts} { error "$what '$file' line $ln: verdict '$v' is not one of [join $dfva_verdicts {, }]" }
        set k [dfva_key $c $tp $code [expr {[string range $fg 0 end-1] * 1e6}] $a]
        if {[dict exists $out $k]} { error "$what '$file' line $ln: the step $k is listed twice" }
        dict set out $k [list $rs $rv $err $ns $nv $v]
    }
    if {!$head} { error "$what '$file' holds no header line ([join $dfva_cols {, }])" }
    if {![dict size $out]} { error "$what '$file' holds no step" }
    return $out
}

# The lines of a table of steps: rows {key r_sch r_va err nsch nva verdict}.
proc dineg::bench::dfva_lines {rows} {
    set out {}
    foreach r $rows {
        lassign $r k rs rv err ns nv v
        lappend out [join [concat $k [list [format %.7g $rs] [format %.7g $rv] [format %.3f $err] \
            [format %.3g $ns] [format %.3g $nv] $v]] \t]
    }
    return $out
}

proc dineg::bench::dfva_write {file head rows} {
    variable dfva_cols
    set fh [open $file.tmp w]
    if {$head ne ""} { puts $fh $head }
    puts $fh [join $dfva_cols \t]
    foreach l [dfva_lines $rows] { puts $fh $l }
    close $fh
    file rename -force $file.tmp $file
}

# The gate: this run's steps (rows {key r_sch r_va err nsch nva verdict}) against the listed table
# (dfva_table_read). Returns a dict: new (the run's misses not listed as misses), listed (listed
# misses that miss again), nowpass (listed misses that no longer miss), absent (steps the table
# holds no line for); each a list of {key run-row listed-row}.
proc dineg::bench::dfva_gate {rows listed} {
    set out [dict create new {} listed {} nowpass {} absent {}]
    foreach r $rows {
        set k [lindex $r 0]
        if {![dict exists $listed $k]} { dict lappend out absent [list $k $r ""]; continue }
        set l [dict get $listed $k]
        set was [lindex $l 5]; set now [lindex $r 6]
        if {$now eq "miss"} {
            dict lappend out [expr {$was eq "miss" ? "listed" : "new"}] [list $k $r $l]
        } elseif {$was eq "miss"} {
            dict lappend out nowpass [list $k $r $l]
        }
    }
    return $out
}

# A step as the gate prints it: "code 8 20 MHz 0.6 V peak: R_sch .. R_va .. err .. %".
proc dineg::bench::dfva_step_text {k r} {
    lassign $k - - code fg a
    lassign $r - rs rv err ns nv v
    return [format "code %s %s MHz %s V peak: R_sch %s ohm, R_va %s ohm, err %+.2f %% (%s)" $code \
        [string range $fg 0 end-1] $a [format %.6g $rs] [format %.6g $rv] $err $v]
}

proc dineg::bench::dfva {argv} {
    variable dfva_limit
    variable df_maxnonper
    set o [options [dfva_defaults] $argv]
    if {[dict get $o view] ne "va"} {
        error "dfva compares the Verilog-A view against the transistors: use -view va (got '[dict get $o view]')"
    }
    if {[dict get $o dut] ne "top"} { error "dfva runs the top cell's two views: -dut core is not taken" }
    foreach k {cell top} { if {[dict get $o $k] ne ""} { error "dfva: -$k is not taken (a mutant model goes with -model)" } }
    lassign [df_inputs $o] cs amps fs
    # the records name each frequency by its MHz tag: two that share one are refused too
    if {[llength [lsort -unique [lmap f $fs {ftag $f}]]] != [llength $fs]} { error "frequency list '$fs' names a frequency twice (as MHz)" }
    set runv [dict get $o run]
    foreach v $runv { if {$v ni {sch va}} { error "-run '$runv': the views to simulate are sch and va" } }
    if {[llength [lsort -unique $runv]] != [llength $runv]} { error "-run '$runv' names a view twice" }
    set gate [dict get $o gate]
    if {$gate ni {0 1}} { error "-gate '$gate' is neither 0 nor 1" }
    set model [dict get $o model]
    set mutant [expr {$model ne ""}]
    set corner [dict get $o corner]; set temp [dict get $o temp]
    # the listed table first: a gate that cannot be held runs nothing
    set listed {}
    set lfile [expr {[dict get $o listed] ne "" ? [file normalize [dict get $o listed]] : [dfva_table_file]}]
    if {$gate} { set listed [dfva_table_read $lfile] }
    # this point's own folder and records, named apart for a mutant; an earlier run's table and
    # records must not outlive a run that fails
    set po [dict replace $o variant [dfva_point_variant [dict get $o variant] $mutant]]
    set dir [dineg::runs [tag dfva $po]]
    file delete -force $dir [measfile dfva $po]
    file mkdir $dir

    set pts {}
    foreach v {sch va} {
        dict set pts $v [dict create view $v corner $corner temp $temp variant [dfva_subvariant [dict get $o variant] $v $mutant]]
    }
    set cmds {}
    foreach v $runv {
        set cmd [list [info nameofexecutable] [dineg::path tcl flow.tcl] df -view $v -corner $corner -temp $temp \
            -codes $cs -freqs $fs -amps $amps -variant [dict get $pts $v variant]]
        if {$v eq "va" && $mutant} { lappend cmd -model $model }
        lappend cmds $cmd
    }
    set t0 [clock milliseconds]
    if {[llength $cmds]} {
        set bad {}
        foreach r [dineg::pool::run $cmds [expr {min(2, [llength $cmds])}]] v $runv {
            lassign $r st out
            puts -nonewline $out
            if {$st} { lappend bad "the $v view's df run failed: [lindex [split [string trim $out] \n] end]" }
        }
        if {[llength $bad]} { error "dfva [dict get $o corner] $temp C: [join $bad {; }]" }
    }
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]

    # every file read and checked before anything is written
    set rows {}; set worst {}
    foreach c $cs {
        foreach f $fs {
            set tab {}
            foreach v {sch va} {
                set p [dict get $pts $v]
                set df [df_file $p $c $f]
                set pf [file join [df_dir $p] dfper-c$c-f[format %g $f].dat]
                if {[catch {
                    lassign [df_read $df] a r
                    lassign [df_nonper_read $pf] pa np
                } msg]} {
                    error "dfva: $msg[expr {$v in $runv ? "" : " (the $v view is read from its last run: run it again with -run including $v)"}]"
                }
                foreach {file got} [list $df $a $pf $pa] {
                    if {[lmap x $got {format %g $x}] ne [lmap x $amps {format %g $x}]} {
                        error "dfva: '$file' holds the amplitudes {$got}, this run's are {$amps}[expr {$v in $runv ? "" : " (the $v view is read from its last run: run it again with -run including $v)"}]"
                    }
                }
                dict set tab $v [list $r $np]
            }
            set cmp [dfva_compare $amps [lindex [dict get $tab sch] 0] [lindex [dict get $tab va] 0] \
                [lindex [dict get $tab sch] 1] [lindex [dict get $tab va] 1]]
            dict set worst $c $f [dfva_worst $cmp]
            foreach r $cmp {
                lassign $r a rs rv err ns nv v why
                lappend rows [list [dfva_key $corner $temp $c $f $a] $rs $rv $err $ns $nv $v $why]
            }
        }
    }
    set nmiss 0; set nnc 0
    foreach r $rows {
        switch -- [lindex $r 6] { miss { incr nmiss } not-comparable { incr nnc } }
    }
    set g ""
    if {$gate} { set g [dfva_gate $rows $listed] }

    dfva_write [file join $dir dfva.tsv] "" [lmap r $rows {lrange $r 0 6}]
    set recs [list [list dfva_misses $nmiss] [list dfva_noncomp $nnc]]
    foreach c $cs {
        foreach f $fs {
            set w [dict get $worst $c $f]
            if {$w ne ""} { lappend recs [list dfva_maxerr_c${c}_[ftag $f] [format %.4f [lindex $w 0]]] }
        }
    }
    if {$gate} { lappend recs [list dfva_newmisses [llength [dict get $g new]]] }
    record dfva $po $recs

    puts [format "describing function, Verilog-A against the transistors%s, %s %s C: %d steps, %d miss(es), %d not comparable (limit %g %%, periodic within %g %%), %.0f s for the run(s) of %s" \
        [expr {$mutant ? " (mutant model $model)" : ""}] $corner $temp [llength $rows] $nmiss $nnc $dfva_limit $df_maxnonper $secs \
        [expr {[llength $runv] ? [join $runv " and "] : "no view (both read from their last runs)"}]]
    foreach c $cs {
        foreach f $fs {
            set w [dict get $worst $c $f]
            set mine [lmap r $rows {expr {[lindex $r 0 2] == $c && [lindex $r 0 3] eq [ftag $f] ? $r : [continue]}}]
            set ms [lmap r $mine {expr {[lindex $r 6] eq "miss" ? [lindex $r 0 4] : [continue]}}]
            set ncs [lmap r $mine {expr {[lindex $r 6] eq "not-comparable" ? [lindex $r 0 4] : [continue]}}]
            puts [format "  code %2d %4s  worst %s%s%s" $c [ftag $f] \
                [expr {$w eq "" ? "none comparable" : [format "%+7.2f %% at %g V" {*}$w]}] \
                [expr {[llength $ms] ? "; miss at [join $ms {, }] V" : ""}] \
                [expr {[llength $ncs] ? "; not comparable at [join $ncs {, }] V" : ""}]]
            foreach r $mine {
                lassign $r k rs rv err ns nv v why
                puts [format "    %5g V  R_sch %11.4f k  R_va %11.4f k  err %+8.2f %%  %s%s" [lindex $k 4] [expr {$rs / 1e3}] [expr {$rv / 1e3}] \
                    $err $v [expr {$why eq "" ? "" : " ($why)"}]]
            }
        }
    }
    puts "  table: [file join $dir dfva.tsv]"
    if {!$gate} { return [dict create rows $rows misses $nmiss] }
    foreach x [dict get $g listed] { puts "  listed miss: [dfva_step_text {*}[lrange $x 0 1]]" }
    foreach x [dict get $g nowpass] {
        lassign $x k r l
        puts "  listed miss now [lindex $r 6]: [dfva_step_text $k $r]; listed with R_va [format %.6g [lindex $l 1]] ohm, err [format %+.2f [lindex $l 2]] %"
    }
    set bad {}
    if {[llength [dict get $g absent]]} {
        lappend bad "$lfile holds no line for [llength [dict get $g absent]] step(s) of this run, e.g. [lindex [dict get $g absent] 0 0] (make dfva writes it for codes, frequencies and amplitudes of dfva_defaults)"
    }
    if {[llength [dict get $g new]]} {
        lappend bad "[llength [dict get $g new]] new miss(es), not listed as misses in $lfile:\n    [join [lmap x [dict get $g new] {dfva_step_text {*}[lrange $x 0 1]}] "\n    "]"
    }
    if {[llength $bad]} { error "dfva gate $corner $temp C[expr {$mutant ? " (mutant model)" : ""}]: [join $bad "\n  "]" }
    puts "  gate: no new miss against $lfile ([llength [dict get $g listed]] listed miss(es) met, [llength [dict get $g nowpass]] listed miss(es) no longer missing)"
    return [dict create rows $rows misses $nmiss gate $g]
}

# After a sweep (flow.tcl sweep -bench dfva): per point the misses, the steps not comparable and the
# worst error per code and frequency, from each point's table.
proc dineg::bench::dfva_summary {views corners temps bargs} {
    set o [dineg::flow::opts $bargs [dict merge $dineg::bench::common [dfva_defaults]]]
    set lines [list "describing function of the two views, per point (misses / not comparable / worst err per code and frequency):"]
    foreach c $corners {
        foreach t $temps {
            set pv [dfva_point_variant [dict get $o variant] [expr {[dict get $o model] ne ""}]]
            set f [file join [dineg::runs [tag dfva [point_opts [dict create view va corner $c temp $t variant $pv]]]] dfva.tsv]
            if {[catch {dfva_table_read $f "table of the point"} tab]} { lappend lines "  $c $t C: no table ($tab)"; continue }
            set nm 0; set nn 0; set w {}
            dict for {k r} $tab {
                lassign $k - - code fg a
                lassign $r - - err - - v
                if {$v eq "miss"} { incr nm }
                if {$v eq "not-comparable"} { incr nn; continue }
                if {![dict exists $w "$code $fg"] || abs($err) > abs([dict get $w "$code $fg"])} { dict set w "$code $fg" $err }
            }
            lappend lines [format "  %-3s %4s C: %3d miss(es), %3d not comparable; %s" $c $t $nm $nn \
                [join [lmap {cf e} $w {format "c%s %s %+.1f %%" {*}$cf $e}] ", "]]
        }
    }
    return [join $lines \n]
}

# The committed table from the sweep's points (every named triple x temperature, each holding the
# codes, frequencies and amplitudes of dfva_defaults): written whole or not at all.
#   tclsh tcl/flow.tcl dfvatable [-out cells/negres_core/df_views.tsv]
proc dineg::step::dfvatable {argv} {
    set o [dineg::flow::opts $argv [dict create out [dineg::bench::dfva_table_file]]]
    set d [dineg::bench::dfva_defaults]
    set rows {}; set nmiss 0; set nnc 0
    foreach c [dineg::kit::corner_names] {
        foreach t [dineg::kit::design temps] {
            set f [file join [dineg::runs [dineg::bench::tag dfva [dineg::bench::point_opts [dict create view va corner $c temp $t]]]] dfva.tsv]
            set tab [dineg::bench::dfva_table_read $f "describing-function table of the point $c $t C"]
            foreach code [dict get $d codes] {
                foreach fq [dict get $d freqs] {
                    foreach a [dict get $d amps] {
                        set k [dineg::bench::dfva_key $c $t $code $fq $a]
                        if {![dict exists $tab $k]} { error "dfvatable: '$f' holds no line for $k: run the point with the defaults (tclsh tcl/flow.tcl dfva -view va -corner $c -temp $t)" }
                        set r [dict get $tab $k]
                        lappend rows [list $k {*}$r]
                        switch -- [lindex $r 5] { miss { incr nmiss } not-comparable { incr nnc } }
                    }
                }
            }
        }
    }
    set head [join [list \
        "# The describing function of the two views, transistors (sch) against Verilog-A (va), of the top cell:" \
        "# R_eff = A / I_p (ohm) at amplitude amp (V peak of V1 - V2) and frequency freq (MHz), from the df bench" \
        "# (tcl/bench_df.tcl); err_pct = (|r_va| / |r_sch| - 1) * 100; nonper_* (%) how far each view's response is" \
        "# from periodic at the drive's period. verdict: pass (|err| <= [format %g $dineg::bench::dfva_limit] %), miss (|err| above it, R_eff of" \
        "# opposite sign, or the model not periodic where the transistors are), not-comparable (the transistors'" \
        "# response more than [format %g $dineg::bench::df_maxnonper] % from periodic: no describing function). Every miss is listed with its values;" \
        "# the gate (tclsh tcl/flow.tcl dfva -gate 1, tests/test_26_dfva.tcl) fails on a miss not listed here." \
        "# Written by `make dfva` (tclsh tcl/flow.tcl sweep -bench dfva -views va, then tclsh tcl/flow.tcl dfvatable);" \
        "# never edited by hand. [llength $rows] steps, $nmiss miss(es), $nnc not comparable."] \n]
    set out [file normalize [dict get $o out]]
    dineg::bench::dfva_write $out $head $rows
    puts "dfvatable: $out ([llength $rows] steps, $nmiss miss(es), $nnc not comparable)"
}

# The datasheet's section (markdown): per named corner, temperature, code and frequency, |R_eff| of
# both views at the amplitudes dfva_show, the worst error over the comparable steps and the misses,
# from the committed table (file, default dfva_table_file).
proc dineg::bench::dfva_section {{file ""}} {
    variable dfva_show
    variable dfva_limit
    variable df_maxnonper
    if {$file eq ""} { set file [dfva_table_file] }
    set o "\n## Large signal: the two views' describing functions\n\n"
    append o "The describing function R_eff(A) of the transistor top and of the Verilog-A top, each driven by the same sine "
    append o "(df bench, amplitude A the peak of V1 − V2, 0.005 to 0.6 V: 10 mVpp to 1.2 Vpp; `make dfva`). "
    append o "err = \\|R_eff,va\\| / \\|R_eff,sch\\| − 1, held within ±[dineg::datasheet::num $dfva_limit] % at every step where the transistors' "
    append o "response repeats at the drive's period (within [dineg::datasheet::num $df_maxnonper] %; elsewhere \"n/c\", not comparable). "
    append o "Cells give \\|R_eff\\| in kΩ, transistors / Verilog-A; ✗ marks a miss (beyond the limit, opposite sign, or the model not "
    append o "periodic where the transistors are). Every miss with its values: `cells/negres_core/df_views.tsv`.\n"
    if {[catch {dfva_table_read $file} tab]} { return "$o\nnot measured (`make dfva`): $tab\n" }
    set byp {}
    dict for {k r} $tab {
        lassign $k c t code fg a
        dict set byp [list $c $t] [list $code $fg] $a $r
    }
    foreach c [dineg::kit::corner_names] {
        set rows {}
        foreach t [dineg::kit::design temps] {
            set pk [list $c [format %g $t]]
            if {![dict exists $byp $pk]} continue
            foreach cf [lsort -command {apply {{x y} {
                    set d [expr {[lindex $x 0] - [lindex $y 0]}]
                    expr {$d ? $d : [string range [lindex $x 1] 0 end-1] < [string range [lindex $y 1] 0 end-1] ? -1 : 1}}}} [dict keys [dict get $byp $pk]]] {
                set steps [dict get $byp $pk $cf]
                set row [list "$t °C" [lindex $cf 0] "[string range [lindex $cf 1] 0 end-1] MHz"]
                foreach a $dfva_show {
                    set ak [format %g $a]
                    if {![dict exists $steps $ak]} { lappend row "—"; continue }
                    lassign [dict get $steps $ak] rs rv err ns nv v
                    lappend row [format "%.2f / %.2f%s" [expr {abs($rs) / 1e3}] [expr {abs($rv) / 1e3}] \
                        [expr {$v eq "miss" ? " ✗" : $v eq "not-comparable" ? " n/c" : ""}]]
                }
                set w ""; set ms {}
                dict for {ak r} $steps {
                    lassign $r - - err - - v
                    if {$v eq "miss"} { lappend ms $ak }
                    if {$v ne "not-comparable" && ($w eq "" || abs($err) > abs([lindex $w 0]))} { set w [list $err $ak] }
                }
                lappend row [expr {$w eq "" ? "—" : [format "%+.1f %% at %s V" {*}$w]}] \
                    [expr {[llength $ms] ? "[llength $ms]: [join $ms {, }] V" : "none"}]
                lappend rows $row
            }
        }
        if {![llength $rows]} continue
        append o "\n$c:\n\n"
        append o [dineg::datasheet::table [concat [list point code f] [lmap a $dfva_show {string cat "\\|R_eff\\| at $a V"}] \
            [list "worst err" "misses"]] $rows]
    }
    return $o
}
