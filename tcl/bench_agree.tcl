# Agreement bench: the Verilog-A view against the transistors (the schematic, or a mutant with
# -cell), both driven by the same deck benches/ivsweep.spice: DC sweep of vd over +-250 mV in
# 2 mV steps at every code. R12 at the origin is compared at each port (vd/i1 and vd/-i2) and
# differentially; a fault in one half of the cell (M1 resized) moves one port's R12 more than the
# differential one, so the gate holds the ports.
#   tclsh tcl/flow.tcl agree -view va -corner tt -temp 27 [-cell mutant.spice]
# Records (view va): view_agreement = the worst R12 mismatch over codes 1..15 and both ports (%,
# signed), iv_mismatch_fs = the worst I-V difference over the sweep in % of that code's full
# scale (the transistors' largest |i1| over the sweep). Code 0 has no R12 (infinite): it is
# held as a conductance against the code-1 conductance and printed apart (see agree_code0).
# Writes iv_sch.dat and iv_va.dat (vd, then i1 per code) into runs/agree-va-<corner>-<temp>.
# Fails when the gate (spec row view_agreement) fails, after recording the figures.

namespace eval dineg::bench {}

proc dineg::bench::agree_defaults {} { return {codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}} }

# The gate: the spec row's own check (dineg::spec::hold), 1 when the mismatch (%) is within it.
proc dineg::bench::agree_gate {mismatch} { return [dineg::spec::hold view_agreement $mismatch] }

# One view's sweep files -> dict code -> {vd list, i1 list}.
proc dineg::bench::agree_curves {dir codes} {
    set out {}
    foreach c $codes {
        set f [file join $dir iv_c$c.dat]
        if {![file readable $f]} { error "agree: sweep file $f was not written" }
        set fh [open $f]; set lines [split [string trim [read $fh]] \n]; close $fh
        set vs {}; set is {}
        foreach l [lrange $lines 1 end] {
            lassign $l v i
            if {![string is double -strict $v] || ![string is double -strict $i]} { error "agree: $f: malformed line '$l'" }
            lappend vs $v; lappend is $i
        }
        if {[llength $vs] < 3} { error "agree: $f holds [llength $vs] points" }
        dict set out $c [list $vs $is]
    }
    return $out
}

proc dineg::bench::agree_write {file codes curves} {
    set fh [open $file.tmp w]
    puts $fh [join [concat vd [lmap c $codes {string cat i1_c $c}]] \t]
    set vs [lindex [dict get $curves [lindex $codes 0]] 0]
    for {set k 0} {$k < [llength $vs]} {incr k} {
        set row [list [format %.6g [lindex $vs $k]]]
        foreach c $codes { lappend row [format %.8e [lindex [dict get $curves $c] 1 $k]] }
        puts $fh [join $row \t]
    }
    close $fh
    file rename -force $file.tmp $file
}

proc dineg::bench::agree {argv} {
    set o [options [agree_defaults] $argv]
    if {[dict get $o view] ne "va"} {
        error "agree compares the Verilog-A view against the transistors: use -view va (got '[dict get $o view]')"
    }
    set cs [lsort -integer -unique [codes [dict get $o codes]]]
    if {0 in $cs && 1 ni $cs} { error "agree: code 0 is held against code 1: give code 1 too" }
    set fields [dict create CODES $cs VDMAX 0.25 VDSTEP 0.002]
    set decks [list [deck ivsweep [dict replace $o view sch] $fields] [deck ivsweep $o $fields]]
    set want {}
    foreach c $cs { lappend want g12p1_c$c g12p2_c$c g12_c$c }
    set res {}; set curves {}
    foreach text [dineg::hand::run_decks $decks 1] d $decks v {sch va} {
        dict set res $v [dineg::sim::parse $text $want $d]
        dict set curves $v [agree_curves [file dirname $d] $cs]
    }
    set dir [dineg::runs [tag agree $o]]
    file delete -force $dir; file mkdir $dir
    foreach v {sch va} { agree_write [file join $dir iv_$v.dat] $cs [dict get $curves $v] }

    # R12 per code and port; the gate takes the ports, the differential is printed beside
    set worst 0.0; set wat ""; set lines {}
    foreach c $cs {
        if {$c == 0} continue
        set row {}
        foreach k {g12p1 g12p2 g12} {
            set rs [expr {1.0 / [dict get $res sch ${k}_c$c]}]
            set rv [expr {1.0 / [dict get $res va ${k}_c$c]}]
            set e [expr {($rv / $rs - 1.0) * 100}]
            lappend row $rs $e
            if {$k ne "g12" && abs($e) > abs($worst)} { set worst $e; set wat "code $c port [string index $k end]" }
        }
        lappend lines [format "  code %2d  R12 sch %9.3f k  va: port1 %+6.2f %%  port2 %+6.2f %%  diff %+6.2f %%" $c \
            [expr {[lindex $row 4] / 1e3}] [lindex $row 1] [lindex $row 3] [lindex $row 5]]
    }
    # the I-V curves, in % of each code's full scale
    set ivw 0.0; set ivat ""
    foreach c $cs {
        lassign [dict get $curves sch $c] vs is
        set iv [lindex [dict get $curves va $c] 1]
        set ref [expr {$c == 0 && 1 in $cs ? 1 : $c}]
        set fs 0.0
        foreach i [lindex [dict get $curves sch $ref] 1] { set fs [expr {max($fs, abs($i))}] }
        foreach a $is b $iv v $vs {
            set e [expr {abs($b - $a) / $fs * 100}]
            if {$e > $ivw} { set ivw $e; set ivat [format "code %d at vd %+.0f mV" $c [expr {$v * 1e3}]] }
        }
    }
    set recs [list [list view_agreement $worst] [list iv_mismatch_fs $ivw]]
    set code0 ""
    if {0 in $cs} {
        set code0 [agree_code0 $res]
        lappend recs [list g12_c0_sch_pct [dict get $code0 sch]] [list g12_c0_va_pct [dict get $code0 va]]
    }
    record agree $o $recs
    puts "Agreement va against [expr {[dict get $o cell] eq "" ? "the schematic" : [dict get $o cell]}], [dict get $o corner] [dict get $o temp] C:"
    puts [join $lines \n]
    if {$code0 ne ""} { puts [dict get $code0 text] }
    puts [format "  worst R12 mismatch %+.2f %% at %s; worst I-V mismatch %.2f %% of full scale at %s" $worst $wat $ivw $ivat]
    puts "  curves: $dir/iv_sch.dat, $dir/iv_va.dat"
    if {![agree_gate $worst]} {
        error [format "view agreement: R12 mismatch %+.2f %% at %s (%s %s C) is beyond the %s %% limit" \
            $worst $wat [dict get $o corner] [dict get $o temp] [dict get [dineg::spec::row view_agreement] limit]]
    }
    return [dict create view_agreement $worst at $wat iv_mismatch_fs $ivw]
}

# The sweep's summary: the worst R12 mismatch between the views per corner, over every code of
# every temperature the sweep ran (the records of runs/meas), and where.
proc dineg::bench::agree_summary {views corners temps} {
    set meas [dineg::spec::measurements [file dirname [measfile agree [dict create view va corner tt temp 27 law ref dut top]]]]
    set out [list "agreement: worst R12 mismatch per corner (Verilog-A against transistors, every code, [join $temps /] C)"]
    foreach c $corners {
        set w ""; set at ""
        foreach r $meas {
            lassign $r id v view cc tt
            if {$id eq "view_agreement" && $cc eq $c && $tt in $temps && ($w eq "" || abs($v) > abs($w))} { set w $v; set at "$tt C" }
        }
        lappend out [expr {$w eq "" ? [format "  %-12s not measured" $c] : [format "  %-12s %+6.2f %% at %s" $c $w $at]}]
    }
    return [join $out \n]
}

# Code 0: R12 is infinite, so the views are held as conductances. Returns both views' |G12|
# at code 0 in % of the transistors' |G12| at code 1 (ports and differential, the largest), and
# a text saying whether the cell is off (below 1 %) in each view.
proc dineg::bench::agree_code0 {res} {
    set g1 [expr {abs([dict get $res sch g12_c1])}]
    set out {}
    foreach v {sch va} {
        set m 0.0
        foreach k {g12p1 g12p2 g12} { set m [expr {max($m, abs([dict get $res $v ${k}_c0]) / $g1 * 100)}] }
        dict set out $v $m
    }
    set say [lmap v {sch va} {format "%s %.3f %%%s" $v [dict get $out $v] [expr {[dict get $out $v] < 1.0 ? "" : " (NOT off)"}]}]
    dict set out text [format "  code  0  R12 infinite, held as |G12| in %% of code 1: %s; views differ by %.3f %% of G12(1)" \
        [join $say {, }] [expr {abs([dict get $out va] - [dict get $out sch])}]]
    return $out
}
