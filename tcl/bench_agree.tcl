# Agreement bench: the Verilog-A view against the transistors (the schematic, or a mutant with
# -cell), both driven by the same deck benches/ivsweep.spice: DC sweep of vd over +-250 mV in
# 2 mV steps at every code. R12 at the origin is compared at each port (vd/i1 and vd/-i2) and
# differentially; a fault in one half of the cell (M1 resized) moves one port's R12 more than the
# differential one, so the gate holds the ports. Two more holds of the model (issue 21):
#  - the large-signal I-V: both views swept over vd = +-1.2 V at the common modes the cell works
#    in (agree_lsvcm), each port's current against the transistors' in % of the code's full scale;
#  - the supply current at the origin against the transistors', every code.
# The model's bound past the rails: tcl/bench_bound.tcl.
#   tclsh tcl/flow.tcl agree -view va -corner tt -temp 27 [-cell mutant.spice] [-model mutant.va]
# Records (view va): view_agreement = the worst R12 mismatch over codes 0..15 and both ports (%,
# signed), iv_mismatch_fs = the worst I-V difference over the +-250 mV sweep at codes 1..15 in %
# of that code's full scale (the transistors' largest |i1| over the sweep), iv_ls_fs = the worst
# large-signal difference at codes 1..15 (% of full scale), iv_mismatch_fs_c0 and iv_ls_fs_c0 the
# same at code 0 against code 1's full scale (stated, not held: its followers off, its ports'
# currents are lopsided, which the model does not carry),
# isupply_va_err the worst supply difference (%, signed). Code 0's R12 counts in the worst; its
# conductance is also printed against code 1's (agree_code0): the cell is not off at code 0.
# Writes iv_sch.dat and iv_va.dat (vd, then i1 per code) and ivls_<view>_p<port>_<vcm>.dat into
# runs/agree-va-<corner>-<temp>.
# Fails when the gate (spec row view_agreement) or a hold fails, after recording the figures.

namespace eval dineg::bench {}

proc dineg::bench::agree_defaults {} { return {codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} words "" rtl "" cosim ""} }

namespace eval dineg::bench {
    # The large-signal I-V: both views swept over vd = +-agree_lsrange in agree_lsstep (V) at each
    # common mode of agree_lsvcm, the range the datasheet states the cell works in (the cm bench:
    # R12 within 5 % of its value at 0.6 V from 0.60 to 0.62 V at every named corner and
    # temperature); each port's current held to agree_lslimit % of the code's full scale (the
    # transistors' largest |i| over the sweep at 0.6 V, code 0 against code 1's). Issue 21 names
    # no figure for it: a fifth of full scale keeps the model's compression on the transistors'
    # (the model before issue 21 was 250-330 % off at +-1.2 V), and the bound bench takes the
    # same tolerance on the transistors' largest current.
    variable agree_lsrange 1.2
    variable agree_lsstep 0.02
    variable agree_lsvcm {0.6 0.62}
    variable agree_lslimit 20.0
    # The supply current at the origin, VDD into the top, held to agree_suplimit % of the
    # transistors' at every code.
    variable agree_suplimit 2.0
}

# The gate: the spec row's own check (dineg::spec::hold), 1 when the mismatch (%) is within it.
proc dineg::bench::agree_gate {mismatch} { return [dineg::spec::hold view_agreement $mismatch] }

# One view's sweep files -> dict code -> {vd list, i1 list}; col 3 takes the differential
# current idf instead of i1 (the file's columns: vd i1 vd idf).
proc dineg::bench::agree_curves {dir codes {col 1}} {
    set out {}
    foreach c $codes {
        set f [file join $dir iv_c$c.dat]
        if {![file readable $f]} { error "agree: sweep file $f was not written" }
        set fh [open $f]; set lines [split [string trim [read $fh]] \n]; close $fh
        set vs {}; set is {}
        foreach l [lrange $lines 1 end] {
            set v [lindex $l 0]; set i [lindex $l $col]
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
    if {[dict get $o words] ne ""} { return [agree_serial $o] }
    foreach k {rtl cosim} { if {[dict get $o $k] ne ""} { error "agree: -$k goes with -words (the register's serial load)" } }
    set cs [lsort -integer -unique [codes [dict get $o codes]]]
    if {0 in $cs && 1 ni $cs} { error "agree: code 0 is held against code 1: give code 1 too" }
    set fields [dict create CODES $cs VDMAX 0.25 VDSTEP 0.002]
    set decks [list [deck ivsweep [dict replace $o view sch] $fields] [deck ivsweep $o $fields]]
    # the large-signal sweeps, both views at each common mode
    variable agree_lsvcm
    set lsdecks {}
    foreach vc $agree_lsvcm {
        foreach v {sch va} {
            set lo [dict replace $o view $v variant ls[format %03.0f [expr {$vc * 100}]] norecord 1]
            lappend lsdecks [deck ivsweep $lo [dict create CODES $cs VDMAX $dineg::bench::agree_lsrange \
                VDSTEP $dineg::bench::agree_lsstep VCM $vc]]
        }
    }
    set want {}
    foreach c $cs { lappend want g12p1_c$c g12p2_c$c g12_c$c isupply_c$c }
    set res {}; set curves {}
    set texts [dineg::hand::run_decks [concat $decks $lsdecks] 1]
    foreach text [lrange $texts 0 1] d $decks v {sch va} {
        dict set res $v [dineg::sim::parse $text $want $d]
        dict set curves $v [agree_curves [file dirname $d] $cs]
    }
    set ls {}
    foreach text [lrange $texts 2 end] d $lsdecks {v vc} [concat {*}[lmap vc $agree_lsvcm {list sch $vc va $vc}]] {
        dineg::sim::parse $text {} $d
        dict set ls $vc $v [agree_ports [file dirname $d] $cs]
    }
    set dir [dineg::runs [tag agree $o]]
    file delete -force $dir; file mkdir $dir
    foreach v {sch va} { agree_write [file join $dir iv_$v.dat] $cs [dict get $curves $v] }
    foreach vc $agree_lsvcm {
        foreach v {sch va} {
            foreach port {1 2} {
                agree_write [file join $dir ivls_${v}_p${port}_[format %03.0f [expr {$vc * 100}]].dat] $cs \
                    [dict map {c cv} [dict get $ls $vc $v] {list [lindex $cv 0] [lindex $cv $port]}]
            }
        }
    }

    lassign [agree_r12 $res $cs] worst wat lines
    # the I-V curves, in % of each code's full scale: codes 1-15, and code 0 apart (against code
    # 1's full scale; its followers off, the model does not carry its shape)
    set ivw 0.0; set ivat ""; set ivw0 ""
    foreach c $cs {
        lassign [dict get $curves sch $c] vs is
        set iv [lindex [dict get $curves va $c] 1]
        set ref [expr {$c == 0 && 1 in $cs ? 1 : $c}]
        set fs 0.0
        foreach i [lindex [dict get $curves sch $ref] 1] { set fs [expr {max($fs, abs($i))}] }
        foreach a $is b $iv v $vs {
            set e [expr {abs($b - $a) / $fs * 100}]
            if {$c == 0} {
                if {$ivw0 eq "" || $e > $ivw0} { set ivw0 $e; set ivat0 [format "vd %+.0f mV" [expr {$v * 1e3}]] }
            } elseif {$e > $ivw} { set ivw $e; set ivat [format "code %d at vd %+.0f mV" $c [expr {$v * 1e3}]] }
        }
    }
    # the large-signal I-V: codes 1-15 held, code 0 stated
    set fsc [agree_fullscale [dict get $ls [lindex $agree_lsvcm 0] sch] $cs]
    lassign [agree_ls_worst $ls $fsc [lmap c $cs {expr {$c > 0 ? $c : [continue]}}]] lsw lsat
    set ls0 ""
    if {0 in $cs} { lassign [agree_ls_worst $ls $fsc 0] ls0 ls0at }
    # the supply at the origin
    lassign [agree_supply $res $cs] supw supat
    set recs [list [list view_agreement $worst] [list iv_mismatch_fs $ivw] [list iv_ls_fs $lsw] [list isupply_va_err $supw]]
    if {$ls0 ne ""} { lappend recs [list iv_ls_fs_c0 $ls0] [list iv_mismatch_fs_c0 $ivw0] }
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
    if {$ivw0 ne ""} { puts [format "  I-V mismatch at code 0: %.2f %% of code 1's full scale at %s" $ivw0 $ivat0] }
    puts [format "  large signal (vd +-%g V, Vcm %s V): worst %.2f %% of the code's full scale at %s (codes 1-15, limit %g %%)" \
        $dineg::bench::agree_lsrange [join $agree_lsvcm /] $lsw $lsat $dineg::bench::agree_lslimit]
    if {$ls0 ne ""} { puts [format "  large signal at code 0: %.2f %% of code 1's full scale at %s (not held: listed miss, the model carries no code-0 large-signal law)" $ls0 $ls0at] }
    puts [format "  supply at the origin: worst %+.2f %% at %s (limit %g %%)" $supw $supat $dineg::bench::agree_suplimit]
    puts "  curves: $dir/iv_sch.dat, $dir/iv_va.dat, $dir/ivls_*.dat"
    set fails {}
    if {![agree_gate $worst]} {
        lappend fails [format "view agreement: R12 mismatch %+.2f %% at %s (%s %s C) is beyond the %s %% limit" \
            $worst $wat [dict get $o corner] [dict get $o temp] [dict get [dineg::spec::row view_agreement] limit]]
    }
    if {$lsw > $dineg::bench::agree_lslimit} {
        lappend fails [format "large-signal I-V: %.2f %% of full scale at %s (%s %s C) is beyond %g %%" \
            $lsw $lsat [dict get $o corner] [dict get $o temp] $dineg::bench::agree_lslimit]
    }
    if {abs($supw) > $dineg::bench::agree_suplimit} {
        lappend fails [format "supply: the Verilog-A top's %+.2f %% at %s (%s %s C) is beyond %g %%" \
            $supw $supat [dict get $o corner] [dict get $o temp] $dineg::bench::agree_suplimit]
    }
    if {[llength $fails]} { error [join $fails "; "] }
    return [dict create view_agreement $worst at $wat iv_mismatch_fs $ivw iv_ls_fs $lsw isupply_va_err $supw]
}

# One view's large-signal sweep files -> dict code -> {vd list, i1 list, i2 list} (i2 from the
# file's i1 and idf = (i1 - i2)/2).
proc dineg::bench::agree_ports {dir codes} {
    set a [agree_curves $dir $codes 1]
    set d [agree_curves $dir $codes 3]
    return [dict map {c cv} $a {
        list [lindex $cv 0] [lindex $cv 1] [lmap i1 [lindex $cv 1] idf [lindex [dict get $d $c] 1] {expr {2 * $idf - $i1}}]
    }]
}

# Each code's full scale from the transistors' sweep (agree_ports' dict): the largest |i1| or
# |i2|; code 0 takes code 1's when the sweep holds it. Returns dict code -> A.
proc dineg::bench::agree_fullscale {sch cs} {
    set out {}
    foreach c $cs {
        set ref [expr {$c == 0 && 1 in $cs ? 1 : $c}]
        set fs 0.0
        foreach i [concat [lindex [dict get $sch $ref] 1] [lindex [dict get $sch $ref] 2]] { set fs [expr {max($fs, abs($i))}] }
        if {$fs <= 0} { error "agree: the transistors' sweep of code $ref carries no current" }
        dict set out $c $fs
    }
    return $out
}

# The worst large-signal difference of the views over the common modes of ls (dict vcm -> view ->
# agree_ports' dict), the codes cs and both ports, in % of each code's full scale fsc: {worst where}.
proc dineg::bench::agree_ls_worst {ls fsc cs} {
    set w -1.0; set at ""
    dict for {vc vv} $ls {
        foreach c $cs {
            set fs [dict get $fsc $c]
            lassign [dict get $vv sch $c] vs a1 a2
            lassign [dict get $vv va $c] vb b1 b2
            if {[llength $vb] != [llength $vs]} { error "agree: the views' large-signal sweeps at Vcm $vc code $c differ in length" }
            foreach port {1 2} {
                foreach v $vs a [set a$port] b [set b$port] {
                    set e [expr {abs($b - $a) / $fs * 100}]
                    if {$e > $w} { set w $e; set at [format "code %d port %d at vd %+.0f mV, Vcm %g V" $c $port [expr {$v * 1e3}] $vc] }
                }
            }
        }
    }
    if {$w < 0} { error "agree: no large-signal point to compare" }
    return [list $w $at]
}

# The supply current at the origin of both views (res: view -> isupply_c<code>): the worst
# (signed, %) of the Verilog-A top's against the transistors' over the codes, and where.
proc dineg::bench::agree_supply {res cs} {
    set w ""; set at ""
    foreach c $cs {
        set s [dict get $res sch isupply_c$c]
        if {$s <= 0} { error "agree: the transistors' supply at code $c is $s A" }
        set e [expr {([dict get $res va isupply_c$c] / $s - 1) * 100}]
        if {$w eq "" || abs($e) > abs($w)} { set w $e; set at "code $c" }
    }
    return [list $w $at]
}

# R12 per code and port of both views' conductances (res: view -> g12p1_c<code> g12p2_c<code>
# g12_c<code>); the gate takes the ports, the differential is printed beside. Code 0 counts (the
# cell is not off there, its R12 finite) unless with0 is 0; agree_code0 prints it as a conductance
# too. labels: dict code -> the text that leads its line (default "code <c>").
# Returns {worst (%, signed) where lines}.
proc dineg::bench::agree_r12 {res cs {labels {}} {with0 1}} {
    set worst 0.0; set wat ""; set lines {}
    foreach c $cs {
        if {$c == 0 && !$with0} continue
        set row {}
        foreach k {g12p1 g12p2 g12} {
            set rs [expr {1.0 / [dict get $res sch ${k}_c$c]}]
            set rv [expr {1.0 / [dict get $res va ${k}_c$c]}]
            set e [expr {($rv / $rs - 1.0) * 100}]
            lappend row $rs $e
            if {$k ne "g12" && abs($e) > abs($worst)} { set worst $e; set wat "code $c port [string index $k end]" }
        }
        set lead [expr {[dict exists $labels $c] ? [dict get $labels $c] : [format "code %2d" $c]}]
        lappend lines [format "  %s  R12 sch %9.3f k  va: port1 %+6.2f %%  port2 %+6.2f %%  diff %+6.2f %%" $lead \
            [expr {[lindex $row 4] / 1e3}] [lindex $row 1] [lindex $row 3] [lindex $row 5]]
    }
    return [list $worst $wat $lines]
}

# Agreement through the serial load (-words): the transistor top takes each word through the
# tuning register (the serial-load deck of tcl/bench_load.tcl: shifted in, loaded, settled, R12 at
# the origin from vd held at -2 and +2 mV, each port and differentially); the Verilog-A top takes
# the word's code as its code parameter (dineg_bias.va code=, its B0..B3 held low: the pins say
# nothing), R12 from the same +-2 mV about the origin. The gate is the view-agreement row's limit,
# at each port, every word; code 0 as in the plain sweep (printed: off, and far from settled in
# the hold, so its conductance through the register reads below the DC one). B0..B3 are read back
# after each load: a word that the register presents as another code is named. Records
# view_agreement_serial (%, signed) and serial_readback_errors. The words must name distinct
# codes.
proc dineg::bench::agree_serial {o} {
    set words [dict get $o words]
    set codes [dineg::reg::codes $words]
    if {[llength [lsort -unique $codes]] != [llength $codes]} { error "agree: -words '$words' name a code twice" }
    if {0 in $codes && 1 ni $codes} { error "agree: code 0 is held against code 1: give the word [dineg::reg::code_word 1] too" }
    set cs [lsort -integer $codes]
    set vd [dict get $dineg::bench::load_timing vd]
    set so [dict replace $o view sch variant serial norecord 1]
    lassign [load_deck agree $so $words] tdeck windows b keys
    # the Verilog-A top: the code as a parameter, the pins low. The deck sets each code on the
    # parsed circuit (benches/ivsweep.spice, no reset): the instance parameter code of both bias
    # instances (tcl/va_top.tcl: Nxref and Nxdac in the wrapper, code={code})
    set vo [dict replace $o variant serial codeparam 1]
    set bias ".param code=[lindex $cs 0]"
    for {set i 0} {$i < 4} {incr i} { append bias "\nVB$i B$i 0 0" }
    set alt [join [lmap n {nxref nxdac} {string cat "alter n.xdut.$n code=\$c"}] \n]
    set vdeck [deck ivsweep $vo [dict create CODES $cs VDMAX $vd VDSTEP $vd BIAS $bias ALTCODE $alt]]
    lassign [load_run $tdeck $windows $keys] rs secs
    set want {}
    foreach c $cs { lappend want g12p1_c$c g12p2_c$c g12_c$c }
    set res [dict create va [dineg::sim::parse [lindex [dineg::hand::run_decks [list $vdeck] 1] 0] $want $vdeck]]
    set labels {}
    foreach r $rs {
        set c [dict get $r code]
        foreach k {g12p1 g12p2 g12} { dict set res sch ${k}_c$c [dict get $r $k] }
        dict set labels $c [format "word %s code %2d read %s" [dict get $r word] $c [dineg::reg::code_word [dict get $r read]]]
    }
    # code 0 left out of the worst: through the register it is far from settled in the hold
    lassign [agree_r12 $res $cs $labels 0] worst wat lines
    set bad [load_readback $rs]
    # settled, as the serial-load bench holds it
    lassign [load_worst_settle $rs] sworst sat
    set recs [list [list view_agreement_serial $worst] [list serial_readback_errors [llength $bad]]]
    set code0 ""
    if {0 in $cs} { set code0 [agree_code0 $res] }
    record agree [dict replace $o variant serial] $recs
    puts "Agreement through the serial load: the transistor top loaded by tune_reg (d_cosim), the Verilog-A top given each word's code, [dict get $o corner] [dict get $o temp] C:"
    puts [join $lines \n]
    if {$code0 ne ""} { puts [string map [list "  code  0 " "  [dict get $labels 0] "] [dict get $code0 text]] }
    puts [format "  worst R12 mismatch %+.2f %% at %s; co-simulation %.1f s for %d loads" $worst $wat $secs [llength $rs]]
    set fails {}
    if {![agree_gate $worst]} {
        lappend fails [format "view agreement: R12 mismatch %+.2f %% at %s (%s %s C) is beyond the %s %% limit" \
            $worst $wat [dict get $o corner] [dict get $o temp] [dict get [dineg::spec::row view_agreement] limit]]
    }
    if {[llength $bad]} { lappend fails "readback: [join $bad {, }]" }
    if {![load_settled $sworst]} { lappend fails [format "R12 not settled: the halves of a hold differ by %.4f %% at %s" $sworst $sat] }
    if {[llength $fails]} { error "agreement through the serial load: [join $fails {; }]" }
    return [dict create view_agreement_serial $worst at $wat]
}

# The sweep's summary: the worst R12 mismatch between the views per corner, over every code of
# every temperature the sweep ran (the records of runs/meas), and where; with -words in the
# sweep's bench arguments, the agreement through the serial load.
proc dineg::bench::agree_summary {views corners temps {bargs ""}} {
    set meas [dineg::spec::measurements [file dirname [measfile agree [dict create view va corner tt temp 27 law ref dut top]]]]
    set serial [expr {[llength $bargs] % 2 == 0 && [dict exists $bargs -words] && [dict get $bargs -words] ne ""}]
    set id [expr {$serial ? "view_agreement_serial" : "view_agreement"}]
    set how [expr {$serial ? "the words through the serial load" : "every code on B0..B3"}]
    set out [list "agreement: worst R12 mismatch per corner (Verilog-A against transistors, $how, [join $temps /] C)"]
    foreach c $corners {
        set w ""; set at ""
        foreach r $meas {
            lassign $r rid v view cc tt
            if {$rid eq $id && $cc eq $c && $tt in $temps && ($w eq "" || abs($v) > abs($w))} { set w $v; set at "$tt C" }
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

# Before a sweep's points start: the Verilog-A models compiled once for all of them (the core's and
# the bias's, shared through dineg::va::osdi, keyed by their sources' content), and for a sweep
# through the serial load the register built once.
proc dineg::bench::agree_prepare {args} {
    dineg::va::osdi [dineg::path cells negres_core negres_core.va] negres_core_va
    dineg::va::osdi [dineg::path cells dineg_top dineg_bias.va] dineg_bias_va
    reg_prepare [agree_defaults] $args 1
}
