# Serial-load bench (the flow's load step): the top cell with the tuning register in front of its
# B0..B3 (tcl/reg.tcl, cells/tune_reg), each serial word shifted in and loaded, then R12 read at
# the origin once the cell has settled (benches/load.spice). Beside it the I-V bench's own deck
# (benches/iv.spice, the code on the pins from ideal sources) at the same point and codes:
#   tclsh tcl/flow.tcl load -corner tt -temp 27 [-words {0001 1000 1111}] [-rtl mutant.v]
# Checks, in this order:
#   - the co-simulation itself (tcl/reg.tcl): the library built and loaded, the d_cosim ports in
#     Verilator's order, the outputs not stuck over the loads;
#   - readback: after each load B0..B3 present the word's code;
#   - settled: R12 from the first and the second half of each hold agree within
#     load_limits(settle) %;
#   - R12 through the register against R12 with the code on the pins within load_limits(pins) %,
#     at each port and differentially (the issue's 1 %).
# Code 0 has no R12: the cell is off, and its residual conductance settles far slower than the
# hold (20 % apart between the halves at tt 27 C); a word of code 0 is printed and not held.
# Records (runs/meas/load-<view>-<corner>-<temp>.tsv): r12_serial_c<code> (ohm, differential),
# load_vs_pins (%, the worst signed difference of R12 through the register against the pins, ports
# and differential, every word), load_readback_errors (words that read back another code),
# load_settle (%, the worst early/late difference).

namespace eval dineg::bench {
    # after each rising LOAD: settle, then vd held at -2 mV and at +2 mV for hold each; gap before
    # the next word's shift (s)
    variable load_timing {settle 2e-6 hold 1e-6 gap 0.1e-6 tstep 20e-9 vd 0.002}
    # gates (%): R12 through the register against the pins; early against late half of a hold
    variable load_limits {pins 1.0 settle 0.1}
}

proc dineg::bench::load_defaults {} { return {words {0001 1000 1111} rtl "" cosim ""} }

# The options every bench through the register takes, checked before anything is written: the
# words, and a register that is the transistor top's (a mutant RTL with -rtl, a co-simulation view
# with -cosim). Returns the codes.
proc dineg::bench::load_check {b o} {
    if {[dutof $o] ne "top"} { error "$b: the register drives the top cell's B0..B3 (-dut top), not the core alone" }
    if {[dict get $o view] eq "va"} { error "$b: the register drives the transistor top (view sch or pex); the Verilog-A view takes a word's code in agree -words" }
    foreach k {rtl cosim} {
        set f [dict get $o $k]
        if {$f ne "" && ![file readable $f]} { error "$b: -$k '$f' is not readable" }
    }
    return [dineg::reg::codes [dict get $o words]]
}

# The register's include lines for a deck: built from -rtl (default the cell's RTL), checked
# against -cosim (default the cell's co-simulation view). Returns {lines build}.
proc dineg::bench::load_reg {o} {
    set b [dineg::reg::build [dict get $o rtl]]
    return [list [dineg::reg::include $b [dict get $o cosim]] $b]
}

# The schedule of a run of words: one dict per word (word code tl: the rising LOAD; m0 m1 m2: the
# -2 mV hold's start, middle and end; p0 p1 p2 the +2 mV hold's; tread: where B0..B3 are read),
# and the end of the run. Returns {windows tstop}.
proc dineg::bench::load_schedule {words} {
    variable load_timing
    dict with load_timing {}
    set t [expr {[dineg::reg::reset_end] + $gap}]
    set out {}
    foreach w $words {
        set tl [expr {$t + [dineg::reg::lead_time]}]
        set m0 [expr {$tl + $settle}]
        set p0 [expr {$m0 + $hold}]
        set p2 [expr {$p0 + $hold}]
        lappend out [dict create word $w code [dineg::reg::word_code $w] tl $tl \
            m0 $m0 m1 [expr {$m0 + $hold / 2}] m2 $p0 p0 $p0 p1 [expr {$p0 + $hold / 2}] p2 $p2 \
            tread [expr {$p2 - 2 * [dineg::reg::t tedge]}]]
        set t [expr {$p2 + $gap}]
    }
    return [list $out $t]
}

# vd against time for a schedule: -vd, stepping to +vd for each word's second hold.
proc dineg::bench::load_vd {windows} {
    variable load_timing
    set v [dict get $load_timing vd]
    set te [dineg::reg::t tedge]
    set o [list 0 -$v]
    foreach w $windows {
        lappend o [dict get $w p0] -$v [expr {[dict get $w p0] + $te}] $v [dict get $w p2] $v [expr {[dict get $w p2] + $te}] -$v
    }
    return [join [lmap {a b} $o {format "%.9e %g" $a $b}] " "]
}

# The measurements of a schedule: per word k, the averages of i1, mi2 and idf over each half of
# each hold (w<k>_<i>_<m|p><e|l>), I0 over the late +vd half (w<k>_i0) and B0..B3 at tread
# (pins_meas w<k>). Returns {lines keys}.
proc dineg::bench::load_meas {windows} {
    set o {}; set keys {}
    set k 0
    foreach w $windows {
        incr k
        set ms {}
        foreach s {m p} {
            # early: the hold's second quarter; late: its second half
            set t0 [dict get $w ${s}0]; set t1 [dict get $w ${s}1]; set t2 [dict get $w ${s}2]
            set ta [expr {($t0 + $t1) / 2}]
            foreach i {i1 mi2 idf} {
                lappend ms [list w${k}_${i}_${s}e $i $ta $t1] [list w${k}_${i}_${s}l $i $t1 $t2]
            }
        }
        lappend ms [list w${k}_i0 i0t [dict get $w p1] [dict get $w p2]]
        foreach {n v a b} [concat {*}$ms] {
            lappend o [format "meas tran %s avg %s from=%.9e to=%.9e" $n $v $a $b] "echo \"@@RES $n \$&$n\""
            lappend keys $n
        }
        lassign [pins_meas w$k [dict get $w tread]] l ks
        lappend o {*}$l; lappend keys {*}$ks
    }
    return [list [join $o \n] $keys]
}

# B0..B3 read at time t (s) by measurements named <tag>_b0..3: {lines keys}.
proc dineg::bench::pins_meas {tag t} {
    set o {}; set keys {}
    for {set i 0} {$i < 4} {incr i} {
        lappend o [format "meas tran %s_b%d find v(B%d) at=%.9e" $tag $i $i $t] "echo \"@@RES ${tag}_b$i \$&${tag}_b$i\""
        lappend keys ${tag}_b$i
    }
    return [list $o $keys]
}

# The code those measurements read back (dineg::reg::readback).
proc dineg::bench::pins_read {res tag} {
    return [dineg::reg::readback [lmap i {0 1 2 3} {dict get $res ${tag}_b$i}]]
}

# The deck of a run of words on the transistor top through the register, in the folder of
# <bench>-<view>-<corner>-<temp>[-variant]. Returns {deck windows build}.
proc dineg::bench::load_deck {bench o words {template load}} {
    variable load_timing
    lassign [load_reg $o] reginc b
    lassign [load_schedule $words] windows tstop
    lassign [load_meas $windows] meas keys
    set loads [lmap w $windows {list [dict get $w word] [dict get $w tl]}]
    set d [deck $bench $o [dict create REGINC $reginc STIM [dineg::reg::stimulus $loads] VDPWL [load_vd $windows] \
        MEAS $meas TSTEP [dict get $load_timing tstep] TSTOP [format %.9e $tstop] WAVE wave.dat] 0 $template]
    return [list $d $windows $b $keys]
}

# The results of a run of words: one dict per word (word code read i0, and for each of g12p1 g12p2
# g12 the conductance from the late halves; settle, the worst early/late difference of the three,
# %). Conductances in S, positive for a positive resistance, as the I-V deck's deriv.
proc dineg::bench::load_results {res windows} {
    variable load_timing
    set dv [expr {2 * [dict get $load_timing vd]}]
    set out {}; set k 0
    foreach w $windows {
        incr k
        set r [dict create word [dict get $w word] code [dict get $w code] i0 [dict get $res w${k}_i0]]
        dict set r read [pins_read $res w$k]
        foreach {g i} {g12p1 i1 g12p2 mi2 g12 idf} {
            dict set r $g [expr {([dict get $res w${k}_${i}_pl] - [dict get $res w${k}_${i}_ml]) / $dv}]
            dict set r ${g}_early [expr {([dict get $res w${k}_${i}_pe] - [dict get $res w${k}_${i}_me]) / $dv}]
        }
        lappend out $r
    }
    # settled: early against late, relative to the word's own conductance, with a floor of 1 % of
    # the largest in the run (code 0's conductance is next to nothing)
    set gmax 0.0
    foreach r $out { set gmax [expr {max($gmax, abs([dict get $r g12]))}] }
    set out [lmap r $out {
        set s 0.0
        foreach g {g12p1 g12p2 g12} {
            set den [expr {max(abs([dict get $r $g]), 0.01 * $gmax)}]
            set s [expr {max($s, abs([dict get $r ${g}_early] - [dict get $r $g]) / $den * 100)}]
        }
        dict set r settle $s
    }]
    return $out
}

# Run a load deck: the co-simulation's own checks (loaded, not stuck) and the parse. Returns
# {results seconds}.
proc dineg::bench::load_run {deck windows keys} {
    set t0 [clock milliseconds]
    set text [lindex [dineg::hand::run_decks [list $deck] 1] 0]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    dineg::reg::check_log $text $deck
    set rs [load_results [dineg::sim::parse $text $keys $deck] $windows]
    dineg::reg::check_stuck [lmap r $rs {dict get $r read}] [lmap r $rs {dict get $r code}] [lmap r $rs {dict get $r word}]
    return [list $rs $secs]
}

# The gate of R12 through the register against the pins: 1 when |e| (%) is within the limit.
proc dineg::bench::load_gate {e} {
    variable load_limits
    return [expr {abs($e) <= [dict get $load_limits pins]}]
}
proc dineg::bench::load_settled {s} {
    variable load_limits
    return [expr {$s <= [dict get $load_limits settle]}]
}

# The worst early/late difference of a run's results over the codes that have an R12 (code 0,
# off, is not held): {value (%) "word <w>"}.
proc dineg::bench::load_worst_settle {rs} {
    set w 0.0; set at ""
    foreach r $rs {
        if {[dict get $r code] && [dict get $r settle] > $w} { set w [dict get $r settle]; set at "word [dict get $r word]" }
    }
    return [list $w $at]
}

# Readback failures of a run's results: a list of "word w read back as <word>" texts.
proc dineg::bench::load_readback {rs} {
    set bad {}
    foreach r $rs {
        if {[dict get $r read] != [dict get $r code]} {
            lappend bad "word [dict get $r word] read back as [dineg::reg::code_word [dict get $r read]]"
        }
    }
    return $bad
}

proc dineg::bench::load {argv} {
    variable load_limits
    set o [options [load_defaults] $argv]
    set codes [load_check load $o]
    set words [dict get $o words]
    lassign [load_deck load $o $words] deck windows b keys
    # the same point's I-V deck, the code on the pins (the I-V bench's deck and step), filed apart
    set cs [lsort -integer -unique $codes]
    set ref [deck iv [dict replace $o variant pins norecord 1] [dict create CODES $cs VDSTEP 0.002]]
    lassign [load_run $deck $windows $keys] rs secs
    set pins [run $ref [concat [lmap c $cs {string cat g12_c $c}] [lmap c $cs {string cat i0_c $c}]]]

    set bad [load_readback $rs]
    set fails $bad
    # code 0 has no R12 (the cell is off, and settles far slower than the hold): printed, not held
    set worst 0.0; set wat ""; set lines {}
    lassign [load_worst_settle $rs] sworst sat
    foreach r $rs {
        set c [dict get $r code]
        set gp [dict get $pins g12_c$c]
        set es {}
        foreach g {g12p1 g12p2 g12} {
            # R12 through the register / R12 on the pins - 1 = gp / g - 1
            set e [expr {($gp / [dict get $r $g] - 1) * 100}]
            lappend es $e
            if {$c && abs($e) > abs($worst)} { set worst $e; set wat "word [dict get $r word] ([string map {g12p port g12 diff} $g])" }
        }
        lappend lines [format "  word %s  code %2d  read %s  R12 %10sohm (pins %10sohm)  port1 %+6.3f %%  port2 %+6.3f %%  diff %+6.3f %%  I0 %.3f uA (pins %.3f)  settled to %.4f %%%s" \
            [dict get $r word] $c [dineg::reg::code_word [dict get $r read]] [dineg::fmt_ohm [expr {1.0 / [dict get $r g12]}]] \
            [dineg::fmt_ohm [expr {1.0 / $gp}]] {*}$es [expr {[dict get $r i0] * 1e6}] [expr {[dict get $pins i0_c$c] * 1e6}] \
            [dict get $r settle] [expr {$c ? "" : " (code 0: off, not held)"}]]
    }
    if {![load_gate $worst]} { lappend fails [format "R12 through the register differs from the pins' by %+.3f %% at %s (limit %s %%)" $worst $wat [dict get $load_limits pins]] }
    if {![load_settled $sworst]} { lappend fails [format "R12 not settled: the halves of a hold differ by %.4f %% at %s (limit %s %%)" $sworst $sat [dict get $load_limits settle]] }
    # R12 per code: the first word of that code
    set recs {}
    foreach c $cs {
        set r [lindex $rs [lsearch -exact [lmap r $rs {dict get $r code}] $c]]
        lappend recs [list r12_serial_c$c [expr {1.0 / [dict get $r g12]}]]
    }
    lappend recs [list load_vs_pins $worst] [list load_readback_errors [llength $bad]] [list load_settle $sworst]
    record load $o $recs
    puts "Serial load [dict get $o view] [dict get $o corner] [dict get $o temp] C through tune_reg (d_cosim, [file tail [dict get $b dir]]), against the code on the pins:"
    puts [join $lines \n]
    puts [format "  worst %+.3f %% at %s; co-simulation %.2f s for %d loads (%.2f s a load)%s" $worst $wat $secs [llength $rs] \
        [expr {$secs / [llength $rs]}] [expr {[dict get $b seconds] > 0.5 ? [format ", Verilator build %.1f s" [dict get $b seconds]] : ""}]]
    if {[llength $fails]} { error "serial load ([dict get $o corner] [dict get $o temp] C): [join $fails {; }]" }
    return [dict create results $rs worst $worst seconds $secs]
}

# A sweep through the register builds it once, before its points start (each point would
# otherwise build it): the benches' <bench>_prepare hooks. bargs: the sweep's bench arguments,
# defaults the bench's; with words 1 only when -words is given (agree).
proc dineg::bench::reg_prepare {defaults bargs {words 0}} {
    set o [dineg::flow::opts $bargs [dict merge $dineg::bench::common $defaults]]
    if {!$words || [dict get $o words] ne ""} { dineg::reg::build [dict get $o rtl] }
}
proc dineg::bench::load_prepare {args} { reg_prepare [load_defaults] $args }
