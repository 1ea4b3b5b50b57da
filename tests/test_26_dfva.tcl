# The describing function of the two views against each other (tcl/bench_dfva.tcl, issue 21): the
# comparison on planted numbers (10 % just either side, both signs, one failing amplitude among
# passing ones, the sign and periodicity rules, the worst error in both orders), the gate against
# a planted listed table, garbled tables; the gate on the real views at tt 27 C (all four codes) and
# ss 125 C (codes 8 and 15) against the committed cells/negres_core/df_views.tsv; the planted model
# fault faults/va_expands.tcl, which must fail the gate naming the step; a removed run file, a
# garbled or missing table, and the committed table's writer with a point missing.

namespace eval t26 {}

proc t26::write {file text} {
    file mkdir [file dirname $file]
    set fh [open $file w]; puts -nonewline $fh $text; close $fh
    return $file
}

# R_va for an error of e % against R_sch rs (same sign).
proc t26::rv {rs e} { return [expr {$rs * (1 + $e / 100.0)}] }

# A planted table of the two views (tab-separated, dfva_cols), lines {corner temp code freq amp
# r_sch r_va err nsch nva verdict}.
proc t26::table {lines} {
    set o "# a planted table (tests/test_26_dfva.tcl)\n[join $dineg::bench::dfva_cols \t]\n"
    foreach l $lines { append o [join $l \t] \n }
    return $o
}

test dfva_compare_planted {
    set amps {0.1 0.2 0.3 0.4}
    set rs [lrepeat 4 -10000.0]
    set per [lrepeat 4 0.01]
    # just inside 10 % and just past it, on both sides
    foreach {e want} {9.9 pass -9.9 pass 10.1 miss -10.1 miss} {
        set rv [lrepeat 4 [t26::rv -10000.0 $e]]
        set rows [dineg::bench::dfva_compare $amps $rs $rv $per $per]
        foreach r $rows {
            check {[lindex $r 6] eq $want} "err $e %: verdict [lindex $r 6] at [lindex $r 0] V, expected $want"
            check {abs([lindex $r 3] - $e) < 1e-9} "err $e %: computed [lindex $r 3] %"
        }
    }
    # one failing amplitude among passing ones: found, and only it
    set rv [lmap e {1.0 -2.0 -10.1 3.0} {t26::rv -10000.0 $e}]
    set rows [dineg::bench::dfva_compare $amps $rs $rv $per $per]
    set ms [lmap r $rows {expr {[lindex $r 6] eq "miss" ? [lindex $r 0] : [continue]}}]
    check {$ms eq {0.3}} "one step at -10.1 % among passing ones: misses at '$ms' V, expected 0.3 V"
    check {[dineg::bench::dfva_worst $rows] eq [list [lindex $rows 2 3] 0.3]} "worst [dineg::bench::dfva_worst $rows], expected -10.1 % at 0.3 V"
    # a positive resistance of the same magnitude: a miss, whatever |err| says
    set rows [dineg::bench::dfva_compare {0.1 0.2} {-1e4 -1e4} {-1e4 1e4} {0 0} {0 0}]
    check {[lindex $rows 0 6] eq "pass" && [lindex $rows 1 6] eq "miss" && [string match *sign* [lindex $rows 1 7]]} "opposite sign: [lindex $rows 1]"
    # the transistors not periodic: not comparable, even at 50 %; at the limit (1 %) still comparable
    set rows [dineg::bench::dfva_compare {0.1 0.2 0.3} {-1e4 -1e4 -1e4} {-1.5e4 -1.5e4 -1.01e4} {1.01 5 1.0} {0 0 0}]
    check {[lindex $rows 0 6] eq "not-comparable" && [lindex $rows 1 6] eq "not-comparable" && [lindex $rows 2 6] eq "pass"} \
        "transistors' nonper 1.01 %, 5 %, 1.0 %: [lmap r $rows {lindex $r 6}]"
    # the model not periodic where the transistors are: a miss at 1 % err; at the limit, a pass
    set rows [dineg::bench::dfva_compare {0.1 0.2} {-1e4 -1e4} {-1.01e4 -1.01e4} {0.1 0.1} {1.01 1.0}]
    check {[lindex $rows 0 6] eq "miss" && [lindex $rows 1 6] eq "pass"} "model's nonper 1.01 % / 1.0 %: [lmap r $rows {lindex $r 6}]"
    # the worst (largest |err|, signed) on unequal values in both orders, either sign the larger
    foreach {errs want} {{5.0 -7.0} -7.0 {-7.0 5.0} -7.0 {7.0 -5.0} 7.0 {-5.0 7.0} 7.0} {
        set rows [dineg::bench::dfva_compare {0.1 0.2} {-1e4 -1e4} [lmap e $errs {t26::rv -1e4 $e}] {0 0} {0 0}]
        set w [dineg::bench::dfva_worst $rows]
        check {abs([lindex $w 0] - $want) < 1e-9} "worst of $errs: $w, expected $want"
    }
    # a step not comparable does not count for the worst; none comparable: no worst
    set rows [dineg::bench::dfva_compare {0.1 0.2} {-1e4 -1e4} {-1.8e4 -1.03e4} {3 0} {0 0}]
    check {abs([lindex [dineg::bench::dfva_worst $rows] 0] - 3.0) < 1e-9} "worst with an 80 % step not comparable: [dineg::bench::dfva_worst $rows]"
    check {[dineg::bench::dfva_worst [dineg::bench::dfva_compare {0.1} {-1e4} {-2e4} {3} {0}]] eq ""} "a worst over no comparable step"
    foreach {script pat} {
        {dineg::bench::dfva_compare {0.1 0.2} {-1e4} {-1e4 -1e4} {0 0} {0 0}} "*2 amplitudes and 1 R_eff*"
        {dineg::bench::dfva_compare {0.1 0.2} {-1e4 -1e4} {-1e4 nan} {0 0} {0 0}} "*R_eff 'nan' is not a number*"
        {dineg::bench::dfva_compare {0.1 0.2} {-1e4 0} {-1e4 -1e4} {0 0} {0 0}} "*R_eff is 0*"
        {dineg::bench::dfva_compare {0.1 0.2} {-1e4 -1e4} {-1e4 -1e4} {0} {0 0}} "*2 amplitudes and 1 values of the transistors' periodicity*"
        {dineg::bench::dfva_compare {0.1 0.2} {-1e4 -1e4} {-1e4 -1e4} {0 0} {0 -1}} "*Verilog-A periodicity '-1'*"
        {dineg::bench::dfva_compare {0.2 0.1} {-1e4 -1e4} {-1e4 -1e4} {0 0} {0 0}} "*does not increase*"
    } {
        refuses $script $pat $script
    }

    # the gate against a planted listed table: a new miss, a listed miss met again, a listed miss
    # that passes now, a step the table does not hold
    set k1 [dineg::bench::dfva_key tt 27 8 1e6 0.3]
    set k2 [dineg::bench::dfva_key tt 27 8 1e6 0.4]
    set k3 [dineg::bench::dfva_key tt 27 8 20e6 0.6]
    set k4 [dineg::bench::dfva_key tt 27 8 20e6 0.5]
    set k5 [dineg::bench::dfva_key tt 27 15 1e6 0.1]
    set dir [R t26-tables]; file delete -force $dir
    set listed [dineg::bench::dfva_table_read [t26::write $dir/listed.tsv [t26::table {
        {tt 27 8 1M 0.3 -11472 -11663 1.66 0 0 pass}
        {tt 27 8 1M 0.4 -11404 -10200 -10.56 0 0 miss}
        {tt 27 8 20M 0.6 -23476 -11328 -51.75 0 0 miss}
        {tt 27 8 20M 0.5 -14899 -11616 -22.0 1.3 0 not-comparable}
    }]]]
    set run [list [list $k1 -11472 -10000 -12.8 0 0 miss] [list $k2 -11404 -10100 -11.4 0 0 miss] \
        [list $k3 -23476 -22000 -6.3 0 0 pass] [list $k4 -14899 -11000 -26.2 0.5 0 miss] [list $k5 -8500 -8510 0.1 0 0 pass]]
    set g [dineg::bench::dfva_gate $run $listed]
    check {[lmap x [dict get $g new] {lindex $x 0}] eq [list $k1 $k4]} "new misses: [lmap x [dict get $g new] {lindex $x 0}], expected $k1 (listed pass) and $k4 (listed not comparable)"
    check {[lmap x [dict get $g listed] {lindex $x 0}] eq [list $k2]} "listed misses met: [dict get $g listed]"
    check {[lmap x [dict get $g nowpass] {lindex $x 0}] eq [list $k3]} "listed misses passing now: [dict get $g nowpass]"
    check {[lmap x [dict get $g absent] {lindex $x 0}] eq [list $k5]} "steps the table lacks: [dict get $g absent]"
    check {[string match "code 8 1 MHz 0.3 V peak: R_sch -11472 ohm, R_va -10000 ohm, err -12.80 % (miss)" [dineg::bench::dfva_step_text $k1 [lindex $run 0]]]} \
        "step text: [dineg::bench::dfva_step_text $k1 [lindex $run 0]]"
    # garbled tables: each refused naming the line
    set good {tt 27 8 1M 0.3 -11472 -11663 1.66 0 0 pass}
    foreach {what text pat} [list \
        fields [t26::table [list $good {tt 27 8 1M 0.4 -11404 -10200 -10.56 0 0}]] "*line 4: 10 fields, expected 11*" \
        number [t26::table [list $good {tt 27 8 1M 0.4 -11404 abc -10.56 0 0 miss}]] "*line 4: r_va 'abc' is not a number*" \
        nan [t26::table [list $good {tt 27 8 1M 0.4 -11404 -10200 nan 0 0 miss}]] "*line 4: err_pct 'nan' is not a number*" \
        verdict [t26::table [list $good {tt 27 8 1M 0.4 -11404 -10200 -10.56 0 0 fail}]] "*line 4: verdict 'fail'*" \
        corner [t26::table [list $good {xx 27 8 1M 0.4 -11404 -10200 -10.56 0 0 miss}]] "*line 4: corner 'xx'*" \
        code [t26::table [list $good {tt 27 16 1M 0.4 -11404 -10200 -10.56 0 0 miss}]] "*line 4: code '16'*" \
        freq [t26::table [list $good {tt 27 8 1e6 0.4 -11404 -10200 -10.56 0 0 miss}]] "*line 4: frequency '1e6'*" \
        twice [t26::table [list $good $good]] "*line 4: the step * is listed twice*" \
        zero [t26::table [list {tt 27 8 1M 0.3 0 -11663 1.66 0 0 pass}]] "*line 3: R_eff is 0*" \
        header "# comment\n[join [lrange $dineg::bench::dfva_cols 0 end-1] \t]\n" "*line 2: header*" \
        spaces "[join $dineg::bench::dfva_cols { }]\n[join $good { }]\n" "*line 1: header*" \
        empty "# nothing\n" "*holds no header line*" \
        nostep [t26::table {}] "*holds no step*" \
    ] {
        refuses [list dineg::bench::dfva_table_read [t26::write $dir/$what.tsv $text]] $pat "table, $what"
    }
    refuses {dineg::bench::dfva_table_read $dir/none.tsv} "*'$dir/none.tsv' is missing*" "a missing table"
    return "10 % just either side on both signs, one failing amplitude found among passing ones, sign and periodicity rules, worst in both orders, the gate's four kinds, 14 bad tables refused"
}

test dfva_section_planted {
    set dir [R t26-tables]
    set f [t26::write $dir/section.tsv [t26::table {
        {tt 27 8 1M 0.01 -11898 -11898 0.0 0 0 pass}
        {tt 27 8 1M 0.1 -11855 -11924 0.58 0 0 pass}
        {tt 27 8 1M 0.3 -11472 -11663 1.66 0 0 pass}
        {tt 27 8 1M 0.6 -13801 -10484 -24.03 0 0 miss}
        {tt 27 8 20M 0.01 -12826 -12763 -0.49 0 0 pass}
        {tt 27 8 20M 0.6 -23476 -11328 -51.75 77 0 not-comparable}
        {ss 125 15 1M 0.6 -13000 -12000 -7.69 0 0 pass}
    }]]
    set md [dineg::bench::dfva_section $f]
    check {[regexp -line {^\| 27 °C \| 8 \| 1 MHz \| 11.90 / 11.90 \| 11.86 / 11.92 \| 11.47 / 11.66 \| 13.80 / 10.48 ✗ \| -24.0 % at 0.6 V \| 1: 0.6 V \|$} $md]} \
        "code 8 1 MHz row not as expected:\n$md"
    check {[regexp -line {^\| 27 °C \| 8 \| 20 MHz \| 12.83 / 12.76 \| — \| — \| 23.48 / 11.33 n/c \| -0.5 % at 0.01 V \| none \|$} $md]} "code 8 20 MHz row (a step not comparable, left out of the worst):\n$md"
    check {[string first "\nss:\n" $md] > [string first "\ntt:\n" $md] && [string first "\nff:\n" $md] < 0} "corners: tt, then ss, no table for a corner without steps:\n$md"
    check {[string match "*not measured*" [dineg::bench::dfva_section $dir/none.tsv]]} "a missing table gives no 'not measured'"
    return "the section's cells, marks and worst from a planted table"
}

# The gate on the real views, at tt 27 C (every code) and ss 125 C (codes 8 and 15), the two points
# at once (each runs its two views at once; the Verilog-A runs take seconds).
test dfva_gate_real_views {
    dineg::kit::require
    set listed [dineg::bench::dfva_table_read [dineg::bench::dfva_table_file]]
    set cmds [list \
        [list $::TCLSH [dineg::path tcl flow.tcl] dfva -view va -corner tt -temp 27 -gate 1] \
        [list $::TCLSH [dineg::path tcl flow.tcl] dfva -view va -corner ss -temp 125 -codes {8 15} -gate 1]]
    set t0 [clock milliseconds]
    set res [dineg::pool::run $cmds 2]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    set rep {}
    foreach r $res pt {{tt 27} {ss 125}} {
        lassign $r st out
        check {!$st} "the gate at $pt C failed:\n$out"
        lassign $pt c t
        set tab [dineg::bench::dfva_table_read [R dfva-va-$c-$t dfva.tsv] "the point's table"]
        set n [expr {$c eq "tt" ? 120 : 60}]
        check {[dict size $tab] == $n} "$pt: [dict size $tab] steps in the point's table, expected $n"
        set f [R meas dfva-va-$c-$t.tsv]
        check {[meas_value $f dfva_newmisses] == 0} "$pt: dfva_newmisses [meas_value $f dfva_newmisses]"
        # the records are the table's: the misses counted, the worst of code 8 at 1 MHz
        set nm [llength [lmap v [dict values $tab] {expr {[lindex $v 5] eq "miss" ? 1 : [continue]}}]]
        check {[meas_value $f dfva_misses] == $nm} "$pt: dfva_misses [meas_value $f dfva_misses], the table holds $nm"
        set w ""
        dict for {k v} $tab {
            if {[lindex $k 2] == 8 && [lindex $k 3] eq "1M" && [lindex $v 5] ne "not-comparable" && ($w eq "" || abs([lindex $v 2]) > abs($w))} { set w [lindex $v 2] }
        }
        check {$w ne "" && abs([meas_value $f dfva_maxerr_c8_1M] - $w) < 1e-3} "$pt: dfva_maxerr_c8_1M [meas_value $f dfva_maxerr_c8_1M], the table's worst $w"
        # every listed miss met is printed with its values
        set met [llength [regexp -all -line -inline {^  listed miss: code} $out]]
        set lm 0
        dict for {k v} $tab { if {[lindex $v 5] eq "miss" && [dict exists $listed $k] && [lindex [dict get $listed $k] 5] eq "miss"} { incr lm } }
        check {$met == $lm} "$pt: $met listed misses printed, $lm met"
        lappend rep "$pt C: $nm miss(es), all listed; worst code 8 1 MHz [format %+.1f $w] %"
    }
    return "[join $rep {; }] ([format %.0f $secs] s for both points)"
}

# The real model's files and records at tt 27 C (name -> mtime): a mutant's run must leave them.
proc t26::real_files {} {
    set out {}
    foreach f [concat [list [R meas dfva-va-tt-27.tsv] [R dfva-va-tt-27 dfva.tsv] [R meas-variant df-va-tt-27-dfva.tsv]] \
        [glob -nocomplain -directory [R df-va-tt-27-dfva] *.dat]] {
        if {[file exists $f]} { dict set out $f [file mtime $f] }
    }
    return $out
}

test fault_va_expands_dfva {
    dineg::kit::require
    if {![file exists [dineg::bench::df_file {view sch corner tt temp 27 variant dfva} 8 1e6]]} { ok dfva -view va -corner tt -temp 27 }
    set before [t26::real_files]
    set d [R t26-fault]
    file delete -force $d
    set msg [exec $::TCLSH [dineg::path faults va_expands.tcl] $d 2>@1]
    set m [file join $d negres_core_va.va]
    check {[file readable $m]} "the fault wrote no mutant: $msg"
    # the Verilog-A side alone: the transistors' runs are the real gate's
    set out [fails {new miss\(es\), not listed as misses in [^\n]*:\n +code [0-9]+ [0-9]+ MHz [0-9.]+ V peak: R_sch} \
        dfva -view va -corner tt -temp 27 -gate 1 -run va -model $m]
    check {[t26::real_files] eq $before} "the mutant's run touched the real model's files or records"
    check {[meas_value [R meas-mutant dfva-va-tt-27-mutant.tsv] dfva_newmisses] > 0} "the mutant's records under meas-mutant count no new miss"
    # the fault acted as planted: at code 8, 1 MHz, 0.6 V peak the mutant's |R_eff| is 20 % or more
    # below the real model's (the cubic term takes 30 % off a model at the transistors' value)
    set mt [dineg::bench::dfva_table_read [R dfva-va-tt-27-mutant dfva.tsv] "the mutant's table"]
    lassign [dineg::bench::df_read [dineg::bench::df_file {view va corner tt temp 27 variant dfva} 8 1e6]] amps reffs
    check {[lindex $amps end] == 0.6} "the real model's run does not end at 0.6 V"
    set drop [expr {1 - abs([lindex [dict get $mt [dineg::bench::dfva_key tt 27 8 1e6 0.6]] 1]) / abs([lindex $reffs end])}]
    check {$drop >= 0.2} "the mutant's |R_eff| at code 8, 1 MHz, 0.6 V is only [format %.1f [expr {100 * $drop}]] % below the real model's"
    regexp {(\d+) new miss} $out -> nnew
    regexp -line {^ +(code [0-9]+ [0-9]+ MHz [0-9.]+ V peak)} [string range $out [string first "new miss" $out] end] -> first
    return [format "the gate failed on the mutant with %d new misses (the first %s); |R_eff| at code 8, 1 MHz, 0.6 V %.0f %% below the real model's" $nnew $first [expr {100 * $drop}]]
}

test dfva_bad_input {
    dineg::kit::require
    set before [run_files dfva]
    foreach {pat args} {
        {use -view va} {-view sch}
        {-run 'sch pex'} {-view va -run {sch pex}}
        {-gate '2'} {-view va -gate 2}
        {names a code twice} {-view va -codes {8 8}}
        {exceeds 1.2 V} {-view va -amps {0.1 1.3}}
        {names a frequency twice} {-view va -freqs {1e6 1000000}}
        {-cell is not taken} {-view va -cell x.spice}
        {-dut core is not taken} {-view va -dut core}
        {table of the two views '/nonexistent/df_views.tsv' is missing} {-view va -gate 1 -listed /nonexistent/df_views.tsv}
    } {
        fails $pat dfva -corner tt -temp 27 {*}$args
    }
    check {[run_files dfva] eq $before} "a refused run left files behind"
    # the runs of the real gate, copied under a variant of their own, compared again without
    # simulating (-run ""): a garbled table, a table lacking a step, a removed run file
    foreach v {sch va} {
        set src [dineg::bench::df_dir [dict create view $v corner tt temp 27 variant dfva]]
        if {![file exists [file join $src df-c15-f2e+07.dat]]} { ok dfva -view va -corner tt -temp 27 }
        set dst [dineg::bench::df_dir [dict create view $v corner tt temp 27 variant dfva_t26]]
        file delete -force $dst; file copy $src $dst
    }
    set base [list dfva -view va -corner tt -temp 27 -variant t26 -run ""]
    set o [ok {*}$base -gate 1]
    check {[string match "*gate: no new miss*" $o]} "the copied runs against the committed table:\n$o"
    set fh [open [dineg::bench::dfva_table_file]]; set good [read $fh]; close $fh
    set lines [split $good \n]
    # a step of code 8 at 1 MHz listed as passing with |err| under 3 %: listed as a miss instead, it
    # is a listed miss that passes now (printed, the gate passes); its transistor R_eff 1.2 times
    # larger in the run's file, it is a new miss (err about -14 %) among passing ones, named
    set ip [lsearch -regexp $lines "^tt\t27\t8\t1M\t\[^\t\]+\t\[^\t\]+\t\[^\t\]+\t-?\[0-2\]\\.\[0-9\]+\t\[^\t\]+\t\[^\t\]+\tpass$"]
    check {$ip >= 0} "the committed table lists no step of code 8, 1 MHz at tt 27 C passing with |err| under 3 %"
    set pa [lindex [split [lindex $lines $ip] \t] 4]
    set g [t26::write [R t26-tables nowpass.tsv] [join [lreplace $lines $ip $ip [string map [list \tpass \tmiss] [lindex $lines $ip]]] \n]]
    set o [ok {*}$base -gate 1 -listed $g]
    check {[regexp "listed miss now pass: code 8 1 MHz $pa V peak" $o] && [string match "*gate: no new miss*" $o]} "a listed miss that passes now, code 8 1 MHz $pa V:\n$o"
    set df [dineg::bench::df_file {view sch corner tt temp 27 variant dfva_t26} 8 1e6]
    set fh [open $df]; set dl [split [string trim [read $fh]] \n]; close $fh
    set j [lsearch -regexp $dl "^[string map {. \\.} $pa] "]
    check {$j > 0} "$df holds no line for $pa V"
    set row [split [lindex $dl $j] " "]
    t26::write $df "[join [lreplace $dl $j $j [join [lreplace $row 1 1 [expr {1.2 * [lindex $row 1]}]] " "]] \n]\n"
    set o [fails "1 new miss\\(es\\), not listed as misses in \[^\n\]*:\n +code 8 1 MHz $pa V peak: R_sch" {*}$base -gate 1]
    check {[meas_value [R meas dfva-va-tt-27-t26.tsv] dfva_newmisses] == 1} "the planted new miss is not counted in the records"
    file copy -force [dineg::bench::df_file {view sch corner tt temp 27 variant dfva} 8 1e6] $df
    set i [lsearch -regexp $lines "^tt\t27\t8\t20M\t0.3\t"]
    check {$i >= 0} "the committed table holds no line for tt 27 C code 8 20 MHz 0.3 V"
    set g [t26::write [R t26-tables garbled.tsv] [join [lreplace $lines $i $i [join [lrange [split [lindex $lines $i] \t] 0 end-1] \t]] \n]]
    fails "garbled.tsv' line [expr {$i + 1}]: 10 fields" {*}$base -gate 1 -listed $g
    set g [t26::write [R t26-tables lacking.tsv] [join [lreplace $lines $i $i] \n]]
    fails {holds no line for 1 step\(s\) of this run, e.g. tt 27 8 20M 0.3} {*}$base -gate 1 -listed $g
    # a run file removed
    file delete [dineg::bench::df_file {view sch corner tt temp 27 variant dfva_t26} 8 20e6]
    fails {df-c8-f2e\+07.dat' is missing \(the sch view is read from its last run} {*}$base -gate 1
    check {![file exists [R dfva-va-tt-27-t26 dfva.tsv]] && ![file exists [R meas dfva-va-tt-27-t26.tsv]]} "a run that failed on a missing file left a table or records"
    # the Verilog-A side re-run with other amplitudes than the transistors' files hold
    fails {holds the amplitudes .* this run's are} dfva -view va -corner tt -temp 27 -variant t26 -run "" -amps {0.005 0.01}
    # the committed table's writer, with points of the sweep missing: fails naming one, writes nothing
    set out [R t26-tables written.tsv]
    fails {describing-function table of the point tt -40 C '[^']*' is missing} dfvatable -out $out
    check {![file exists $out]} "dfvatable wrote $out with points missing"
    return "9 bad options refused; a listed miss that passes now printed, one transistor R_eff planted 1.2 times larger a new miss named ($pa V); a garbled table line, a table lacking a step, a removed run file, amplitudes that differ, the writer with points missing: each fails naming it"
}
