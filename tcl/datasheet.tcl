# datasheet.tcl: datasheet/negres_core.md from the measurement records and sign-off summaries
# under runs/, and its plots (tcl/plot.tcl). One table per spec row over corner x temperature
# with the worst case in bold; the schematic and the extracted layout side by side at every point
# the extracted view was measured. Every constant it prints (supply, I_LSB, the I0 law) comes from
# tcl/kit.tcl and tcl/law.tcl, never from this file. Only points that have records appear in the
# side-by-side tables; a missing figure prints "—". Run times are left out so the file changes only
# when a figure does.

namespace eval dineg::datasheet {}

proc dineg::datasheet::summary {step} {
    set f [dineg::runs $step summary.txt]
    if {![file readable $f]} { return {} }
    set fh [open $f]; set d {}
    foreach l [split [read $fh] \n] { if {[llength $l] == 2} { dict set d {*}$l } }
    close $fh
    return $d
}

# measurement lookup: id view corner temp -> value or ""
proc dineg::datasheet::m {meas id view corner {temp 27}} {
    foreach r $meas {
        lassign $r i v vw c t
        if {$i eq $id && $vw eq $view && $c eq $corner && $t eq $temp} { return $v }
    }
    return ""
}

proc dineg::datasheet::kohm {v} {
    if {$v eq ""} { return "—" }
    return [format %.3f [expr {$v / 1e3}]]
}

# A value through a format, or "—" when it is missing. format, not expr: a record such as "+29.5"
# read back through expr would lose its sign, %+ keeps it.
proc dineg::datasheet::f {fmt v} {
    if {$v eq ""} { return "—" }
    return [format $fmt $v]
}

# The points {corner temp} at which any of ids has a record in view: corners in the kit's order,
# temperatures rising. Spans (-40..125) are not points.
proc dineg::datasheet::points {meas ids views} {
    set seen {}
    foreach r $meas {
        lassign $r i v vw c t
        if {$i in $ids && $vw in $views && [string is double -strict $t]} { dict set seen $c $t 1 }
    }
    set out {}
    foreach c [dineg::kit::corner_names] {
        if {![dict exists $seen $c]} continue
        foreach t [lsort -real [dict keys [dict get $seen $c]]] { lappend out [list $c $t] }
    }
    return $out
}

# Extracted against schematic in %: pex / sch - 1 (R12 and the bandwidth keep their sign in the
# ratio), or "" when either is missing.
proc dineg::datasheet::reldiff {s p} {
    if {$s eq "" || $p eq "" || $s == 0} { return "" }
    return [expr {($p / double($s) - 1.0) * 100.0}]
}

# Mark the worst of a column in a list of table rows (lists of cells): the cell at col whose
# number (key list, "" for none) is worst under sense is put in bold, once.
proc dineg::datasheet::boldworst {rows col keys sense} {
    set vals [lmap k $keys { expr {$k eq "" ? [continue] : $k} }]
    if {[llength $vals] < 2 || [llength [lsort -unique -real $vals]] == 1} { return $rows }
    set w [dineg::spec::worst $sense $vals]
    set i 0
    foreach k $keys {
        if {$k ne "" && $k == $w} { lset rows $i $col "**[lindex $rows $i $col]**"; break }
        incr i
    }
    return $rows
}

proc dineg::datasheet::table {head rows} {
    set o "| [join $head { | }] |\n|[string repeat ---| [llength $head]]\n"
    foreach r $rows { append o "| [join $r { | }] |\n" }
    return $o
}

# A value against a spec row: " ✗" when it misses, "" when it holds or is missing.
proc dineg::datasheet::missmark {specid v} {
    if {$specid eq "" || $v eq ""} { return "" }
    return [expr {[dineg::spec::hold $specid $v] ? "" : " ✗"}]
}

# LEF SIZE line -> {w h}
proc dineg::datasheet::size {} {
    set f [dineg::path cells negres_core negres_core.lef]
    if {![file readable $f]} { return "" }
    set fh [open $f]; set x [read $fh]; close $fh
    if {[regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $x -> w h]} { return [list $w $h] }
    return ""
}

# One figure over corner (rows) x temperature (columns); the worst under sense in bold,
# values outside the limit (when a spec row id is given) marked with a trailing "✗".
proc dineg::datasheet::grid {meas id view fmt sense {specid ""} {temps ""}} {
    if {$temps eq ""} { set temps [dineg::kit::design temps] }
    set corners [dineg::kit::corner_names]
    set vals {}
    foreach c $corners { foreach t $temps {
        set v [m $meas $id $view $c $t]
        if {$v ne ""} { lappend vals $v }
    } }
    if {![llength $vals]} { return "not measured\n" }
    set w [dineg::spec::worst $sense $vals]
    # the worst is marked once (its first place), and not at all when every value is the same
    set marked [expr {[llength [lsort -unique -real $vals]] == 1}]
    set o "| corner |"
    foreach t $temps { append o " $t °C |" }
    append o "\n|---|[string repeat ---| [llength $temps]]\n"
    foreach c $corners {
        append o "| $c |"
        foreach t $temps {
            set v [m $meas $id $view $c $t]
            if {$v eq ""} { append o " — |"; continue }
            set s [format $fmt $v][missmark $specid $v]
            if {!$marked && $v == $w} { set s "**$s**"; set marked 1 }
            append o " $s |"
        }
        append o "\n"
    }
    return $o
}

# R12 against the code at one temperature, one column per corner; a row only where a record exists.
proc dineg::datasheet::tuning_table {meas t} {
    set o "At $t °C:\n\n| code | I0 (µA) |"
    foreach c [dineg::kit::corner_names] { append o " $c |" }
    append o "\n|---|---|[string repeat ---| [llength [dineg::kit::corner_names]]]\n"
    set nrow 0
    for {set code 1} {$code <= [lindex [dineg::kit::design codes] 1]} {incr code} {
        set row "| $code | [format %.2f [expr {$code * [dineg::bench::ilsb $t] * 1e6}]] |"
        set any 0
        foreach c [dineg::kit::corner_names] {
            set v [m $meas r12_c$code sch $c $t]
            if {$v ne ""} { set any 1 }
            append row " [kohm $v] |"
        }
        if {$any} { append o "$row\n"; incr nrow }
    }
    if {!$nrow} { append o "| — | — |[string repeat " — |" [llength [dineg::kit::corner_names]]]\n"; return $o }
    # |R12| must fall with every code step; the first step where it rises is named
    set row "| monotonic | |"
    foreach c [dineg::kit::corner_names] {
        set prev ""; set bad ""
        for {set code 1} {$code <= [lindex [dineg::kit::design codes] 1]} {incr code} {
            set v [m $meas r12_c$code sch $c $t]
            if {$v eq ""} continue
            if {$prev ne "" && abs($v) >= abs($prev) && $bad eq ""} { set bad $code }
            set prev $v
        }
        append row [expr {$bad eq "" ? " yes |" : " no: rises at code $bad ✗ |"}]
    }
    append o "$row\n"
    return $o
}

proc dineg::datasheet::rowline {r} {
    set u [dineg::spec::unitsfx $r]
    return "Brief: [dict get $r sense] [dict get $r brief]$u; limit in force: [dict get $r limit]$u ([dict get $r class]); [dict get $r conditions]; bench `[dict get $r bench]`, view [dict get $r view]."
}

# ---- header: the bias and its temperature law ----

# Which way I0 flows at IBIAS, from the schematic the benches simulate (tcl/bench.tcl): out or in.
proc dineg::datasheet::num {v} {
    # a minus sign, not a hyphen, in prose
    return [string map {- −} [format %.6g $v]]
}

proc dineg::datasheet::header {} {
    set ilsb [dineg::kit::design ilsb]
    set tnom [dineg::kit::design tnom]
    set a [dineg::law::design_alpha]
    set b [expr {1.0 - $a}]
    set o "Kit ihp-sg13g2 (cornerMOSlv: [join [dineg::kit::corner_names] { }]), ngspice 45, OpenVAF, Magic 8.3, KLayout 0.30. "
    append o "Supply [dineg::kit::design vdd] V, common mode [dineg::kit::design vcm] V, at [join [dineg::kit::design temps] {, }] °C. "
    append o "In the tables the worst case of each figure is **bold** and a value outside the limit in force is marked ✗; "
    append o "a figure without a record prints —. Hand analysis from the operating points, and the reading of these "
    append o "tables against the specification: cells/negres_core/hand.md.\n\n"
    append o "## Bias and its temperature law\n\n"
    set dir [dineg::bench::ibias_dir [dineg::bench::cellfile sch]]
    append o "I0 = code × I_LSB × L(T), I_LSB = [num [expr {$ilsb * 1e6}]] µA at $tnom °C, code 0..15, "
    if {$dir eq "out"} {
        append o "drawn **out of** IBIAS: the DAC sinks I0, and a PMOS diode inside the cell (to VDD) takes it and copies it into the followers. "
    } else {
        append o "pushed **into** IBIAS, onto an NMOS bias diode inside the cell. "
    }
    append o "Until the DAC and reference of Release 2, the benches draw I0 with an ideal current source that follows the same law.\n\n"
    append o "L(T) = α·PTAT(T) + β·CTAT(T), α + β = 1: the mix the npn13G2 ΔVbe reference makes, with both currents "
    append o "normalised to 1 at $tnom °C (PTAT = ΔVbe/R1, CTAT = Vbe/R2, rppd resistors). "
    append o "**Design α = [num $a], β = [num $b]** (tcl/kit.tcl)"
    if {$b < 0} {
        append o ": β < 0, so the reference delivers its PTAT current less a CTAT current. "
    } else {
        append o ". "
    }
    append o "The PTAT and CTAT shapes are closed forms that tcl/law.tcl fits to the kit's devices (refshape bench, hbt_typ, res_typ). "
    append o "cells/negres_core/ilaw.md derives α from K(T) of the core.\n\n"
    set codes [list 1 [expr {([lindex [dineg::kit::design codes] 1] + 1) / 2}] [lindex [dineg::kit::design codes] 1]]
    set head {"T (°C)" PTAT CTAT L(T)}
    foreach c $codes { lappend head "I0 at code $c (µA)" }
    set rows {}
    foreach t [lsort -real -unique [concat [dineg::kit::design temps] $tnom]] {
        set l [dineg::law::factor ref $t]
        set r [list $t [format %.4f [dineg::law::ptat $t]] [format %.4f [dineg::law::ctat $t]] [format %.4f $l]]
        foreach c $codes { lappend r [format %.2f [expr {$c * $ilsb * $l * 1e6}]] }
        lappend rows $r
    }
    append o [table $head $rows]
    append o "\n## Pins\n\n"
    set rows {}
    foreach p [dineg::subckt_pins [dineg::bench::cellfile sch] negres_core] {
        switch -- [string toupper $p] {
            V1 - V2 { set fn "terminal of the floating negative resistor; the common mode ([dineg::kit::design vcm] V) is held by the circuit around it" }
            IBIAS {
                if {$dir eq "out"} {
                    set fn "bias: I0 flows **out of** the pin into the DAC, which sinks it; inside, a PMOS diode to VDD"
                } else {
                    set fn "bias: I0 flows into the pin; inside, an NMOS diode to VSS"
                }
            }
            VDD { set fn "[dineg::kit::design vdd] V supply" }
            VSS { set fn "ground, substrate" }
            default { set fn "—" }
        }
        lappend rows [list $p $fn]
    }
    append o [table {pin function} $rows]
    return $o
}

# ---- schematic against extracted layout ----

# R12 at the codes (iv bench), one row per point and code where the extracted view has a record.
proc dineg::datasheet::r12_views {meas codes} {
    set ids [lmap c $codes { string cat r12_c $c }]
    set pts [points $meas $ids pex]
    if {![llength $pts]} { return "Extracted view not measured (`make iv-pex`).\n" }
    set rows {}; set keys {}
    foreach p $pts {
        lassign $p c t
        foreach code $codes {
            set s [m $meas r12_c$code sch $c $t]; set x [m $meas r12_c$code pex $c $t]
            set d [reldiff $s $x]
            lappend rows [list $c $t $code [kohm $s] [kohm $x] [f "%+.2f %%" $d]]
            lappend keys $d
        }
    }
    set rows [boldworst $rows 5 $keys absmax]
    return [table {corner "T (°C)" code "schematic (kΩ)" "extracted (kΩ)" "difference"} $rows]
}

# THD (thd bench) schematic | extracted at every point the extracted view has a record.
proc dineg::datasheet::thd_views {meas} {
    set pts [points $meas thd pex]
    if {![llength $pts]} { return "Extracted view not measured (`tclsh tcl/flow.tcl sweep -bench thd -views pex`).\n" }
    set rows {}; set keys {}
    foreach p $pts {
        lassign $p c t
        set s [m $meas thd sch $c $t]; set x [m $meas thd pex $c $t]
        set d [expr {$s ne "" && $x ne "" ? $x - $s : ""}]
        lappend rows [list $c $t "[f %.3f $s][missmark thd $s]" "[f %.3f $x][missmark thd $x]" [f %+.3f $d]]
        lappend keys $x
    }
    set rows [boldworst $rows 3 $keys max]
    return [table {corner "T (°C)" "schematic THD (%)" "extracted THD (%)" "extracted − schematic (% points)"} $rows]
}

# |Z12| bandwidth and peaking (ac bench) schematic | extracted at every point either view has.
proc dineg::datasheet::bw_views {meas} {
    set pts [points $meas {bw_z12 z12_peak_db} {sch pex}]
    if {![llength $pts]} { return "not measured\n" }
    set rows {}; set keys {}
    foreach p $pts {
        lassign $p c t
        set s [m $meas bw_z12 sch $c $t]; set x [m $meas bw_z12 pex $c $t]
        lappend rows [list $c $t [f %.1f $s] "[f %.1f $x][missmark bw_z12 $x]" [f "%+.1f %%" [reldiff $s $x]] \
            [f %.2f [m $meas z12_peak_db sch $c $t]] [f %.2f [m $meas z12_peak_db pex $c $t]]]
        lappend keys $x
    }
    set rows [boldworst $rows 3 $keys min]
    return [table {corner "T (°C)" "schematic (MHz)" "extracted (MHz)" "extracted vs schematic" \
        "peaking, schematic (dB)" "peaking, extracted (dB)"} $rows]
}

# ---- temperature ----

# The worst drift per corner under the design law (the spec row), a constant I0, pure PTAT, and
# the best alpha of the bench's grid with its drift.
proc dineg::datasheet::drift_table {meas} {
    set r [dineg::spec::row r12_drift]
    set span [dict get $r temps]
    set view [dict get $r view]
    set a [num [dineg::law::design_alpha]]
    set rows {}; set keys {}; set any 0
    foreach c [dineg::kit::corner_names] {
        set v {}
        foreach id {r12_drift r12_drift_n0 r12_drift_a1 abest r12_drift_best} { lappend v [m $meas $id $view $c $span] }
        lassign $v d n0 a1 ab db
        if {[join $v ""] ne ""} { set any 1 }
        lappend rows [list $c "[f %+.2f $d][missmark r12_drift $d]" [f %+.2f $n0] [f %+.2f $a1] [f %.2f $ab] [f %+.2f $db]]
        lappend keys $d
    }
    if {!$any} { return "not measured\n" }
    set rows [boldworst $rows 1 $keys absmax]
    return [table [list corner "design law, α = $a (the spec row)" "constant I0 (uncompensated)" \
        "pure PTAT (α = 1)" "best α of the grid" "drift at best α"] $rows]
}

# The alpha that minimises the worst drift over the corners whose grid files exist
# (runs/temp-<view>-<corner>-<tnom>/drift_grid.dat): {alpha drift corners} or "".
proc dineg::datasheet::corner_minimax {} {
    set view [dict get [dineg::spec::row r12_drift] view]
    set worst {}; set cs {}
    foreach c [dineg::kit::corner_names] {
        set f [dineg::runs temp-$view-$c-[dineg::kit::design tnom] drift_grid.dat]
        if {![file readable $f]} continue
        lappend cs $c
        lassign [dineg::plot::table $f] - rows
        foreach row $rows {
            lassign $row al d
            set k [format %.6g $al]
            if {![dict exists $worst $k] || abs($d) > abs([dict get $worst $k])} { dict set worst $k $d }
        }
    }
    if {![llength $cs]} { return "" }
    set best ""
    dict for {k d} $worst { if {$best eq "" || abs($d) < abs([dict get $worst $best])} { set best $k } }
    return [list $best [dict get $worst $best] $cs]
}

# Drift (%) against tnom per temperature under the design law, per corner (the temp bench's
# drift.dat): one row per corner that has the file; "" when none has.
proc dineg::datasheet::drift_by_temp {} {
    set temps {}; set byc {}
    foreach c [dineg::kit::corner_names] {
        set d [dineg::plot::drift_curve $c [dineg::law::design_alpha]]
        if {$d eq ""} continue
        dict set byc $c $d
        foreach {t -} $d { if {$t ni $temps} { lappend temps $t } }
    }
    if {![dict size $byc]} { return "" }
    set temps [lsort -real $temps]
    set rows {}
    dict for {c d} $byc {
        set r [list $c]
        foreach t $temps {
            set v ""
            foreach {tt x} $d { if {$tt == $t} { set v $x } }
            lappend r [f %+.2f $v]
        }
        lappend rows $r
    }
    return [table [concat corner [lmap t $temps { string cat "$t °C" }]] $rows]
}

proc dineg::datasheet::write {file {plotdir ""}} {
    set meas [dineg::spec::measurements [dineg::runs meas]]
    if {$plotdir eq ""} { set plotdir [file dirname $file] }
    set plots [dineg::plot::all $meas $plotdir]
    set ilsb [dineg::kit::design ilsb]
    set tnom [dineg::kit::design tnom]
    set o "# negres_core — tunable floating negative resistor, IHP SG13G2\n\n"
    append o "Generated by `make` (tcl/datasheet.tcl) from the runs under runs/; do not edit by hand.\n\n"
    append o [header]

    append o "\n## Specification\n\n| figure | class | brief | limit | status | worst | where |\n|---|---|---|---|---|---|---|\n"
    foreach s [dineg::spec::status [dineg::runs meas]] {
        lassign $s r state text w place
        set u [dineg::spec::unitsfx $r]
        append o "| [string map {| \\|} [dict get $r figure]] | [dict get $r class] | [dict get $r sense] [dict get $r brief]$u | [dict get $r limit]$u | $state | [expr {$w eq "" ? "—" : "[format %.4g $w]$u"}] | [expr {$place eq "" ? "—" : $place}] |\n"
    }

    append o "\n## Tuning: R12 at the origin against the code\n\n"
    append o "R12 (kΩ, negative), schematic, per temperature with I0 at that temperature (code × I_LSB × L(T)). "
    append o "At 125 °C the slow-NMOS corners run out of headroom at the top codes and |R12| rises again (hand.md).\n"
    foreach t [dineg::kit::design temps] { append o "\n[tuning_table $meas $t]" }
    if {[dict exists $plots r12_code]} { append o "\n!\[R12 against code\](r12_code.png)\n" }
    if {[dict exists $plots r12_temp]} { append o "\n!\[R12 against temperature at code 8\](r12_temp.png)\n" }
    append o "\n### Schematic against extracted layout\n\n"
    append o "R12 (kΩ) at codes 1, 8 and 15 at every point where the extracted view (RC extraction of the layout, bench `iv`, view pex) was measured; "
    append o "difference = R12(extracted) / R12(schematic) − 1.\n\n"
    append o [r12_views $meas {1 8 15}]
    append o "\n### Tuning ratio \\|R12(1)/R12(15)\\|\n\n[rowline [dineg::spec::row tuning_ratio]]\n\n"
    append o [grid $meas tuning_ratio sch %.3f min tuning_ratio]

    append o "\n## View agreement: Verilog-A against transistors\n\n[rowline [dineg::spec::row view_agreement]]\n\n"
    append o "Worst R12 mismatch (%, either port, codes 1..15):\n\n"
    append o [grid $meas view_agreement va %+.2f absmax view_agreement]
    append o "\nWorst I–V mismatch over the ±250 mV sweep (% of full scale):\n\n"
    append o [grid $meas iv_mismatch_fs va %.2f max]
    if {[dict exists $plots iv_views]} { append o "\n!\[I-V of both views\](iv_views.png)\n" }

    append o "\n## Impedance: \\|Z12\\| bandwidth at code 8\n\n[rowline [dineg::spec::row bw_z12]]\n\n"
    append o "Extracted layout (MHz), the spec row:\n\n[grid $meas bw_z12 pex %.1f min bw_z12]"
    append o "\nSchematic against extracted layout: the −3 dB edge and the peaking of \\|Z12\\| over its 100 kHz value "
    append o "(0 dB: no peaking), at every point either view was measured:\n\n[bw_views $meas]"
    if {[dict exists $plots z12]} { append o "\n!\[|Z12| against frequency\](z12.png)\n" }

    append o "\n## Linearity: THD at 250 mVpp, 1 MHz, code 8\n\n[rowline [dineg::spec::row thd]]\n\n"
    append o "THD (%), harmonics 2..9, coherent FFT in Tcl, schematic:\n\n[grid $meas thd sch %.3f max thd]"
    append o "\nHD3 (% of the fundamental), schematic:\n\n[grid $meas hd3 sch %.3f max]"
    append o "\nSchematic against extracted layout, at every point the extracted view was measured:\n\n[thd_views $meas]"

    set a [num [dineg::law::design_alpha]]
    append o "\n## Temperature: R12 drift at code 8, [dict get [dineg::spec::row r12_drift] temps] °C\n\n[rowline [dineg::spec::row r12_drift]]\n\n"
    append o "Worst drift of R12 against $tnom °C (%, signed: the end of largest magnitude) per I0 law: the design law "
    append o "L(T) = α·PTAT + (1 − α)·CTAT with α = $a (the spec row), a constant I0 (the cell without compensation), "
    append o "pure PTAT (α = 1), and the α of the temperature bench's grid that minimises the worst drift at that corner:\n\n"
    append o [drift_table $meas]
    set mm [corner_minimax]
    if {$mm ne ""} {
        lassign $mm ab db cs
        append o [format "\nOver %s the worst drift is smallest at α = %s (%+.2f %%), from the bench's α grids (drift_grid.dat).\n" \
            [expr {[llength $cs] == [llength [dineg::kit::corner_names]] ? "the [llength $cs] corners" : "corners [join $cs {, }]"}] $ab $db]
    }
    set bt [drift_by_temp]
    if {$bt ne ""} { append o "\nDrift (%) against $tnom °C per temperature under the design law (α = $a):\n\n$bt" }
    if {[dict exists $plots drift]} { append o "\n!\[R12 drift against temperature\](drift.png)\n" }

    append o "\n## Supply current at code 15\n\n[rowline [dineg::spec::row isupply_c15]]\n\n"
    append o "Supply (µA), I0 included:\n\n[grid $meas isupply_c15 sch %.1f max isupply_c15]"

    append o "\n## Noise at V1–V2, 1 MHz, code 8\n\n[rowline [dineg::spec::row noise]]\n\n"
    append o "Differential noise voltage (nV/√Hz): the short-circuit noise current referred through \\|Z12\\| (method in benches/noise.spice):\n\n"
    append o [grid $meas noise sch %.1f max noise]

    append o "\n## Zero-crossing offset, code 8, mismatch Monte Carlo\n\n[rowline [dineg::spec::row zc_offset]]\n\n"
    set n [m $meas zc_n sch tt]
    if {$n eq ""} {
        append o "not measured\n"
    } else {
        append o "| runs | mean (mV) | sigma (mV) | \\|mean\\| + 3 sigma (mV) |\n|---|---|---|---|\n"
        append o [format "| %d | %+.3f | %.3f | %.3f%s |\n" [expr {int($n)}] [m $meas zc_mean sch tt] [m $meas zc_sigma sch tt] \
            [m $meas zc_offset sch tt] [missmark zc_offset [m $meas zc_offset sch tt]]]
    }

    append o "\n## Sign-off\n\n"
    set drc [summary drc]; set lvs [summary lvs]; set cc [summary centroid]; set sz [size]
    append o "| check | result |\n|---|---|\n"
    append o "| DRC, kit KLayout deck, main + extra rules, no density | [expr {[dict exists $drc violations] ? "[dict get $drc violations] violations" : "not run"}] |\n"
    append o "| LVS, kit KLayout deck against the CDL of negres_core.spice | [expr {[dict exists $lvs match] ? ([dict get $lvs match] ? "match" : "MISMATCH") : "not run"}] |\n"
    if {[dict exists $cc groups]} {
        set r [expr {[dict get $cc failed] ? "[dict get $cc failed] of [dict get $cc groups] groups fail" : "[dict get $cc groups] groups pass"}]
        if {[dict exists $cc worst_offset_pitch]} { append r ", worst centroid offset [dict get $cc worst_offset_pitch] finger pitch" }
        append o "| common centroid of the matched groups, dummies at the row ends (signoff/centroid.tcl) | $r |\n"
    }
    if {$sz ne ""} {
        lassign $sz w h
        append o [format "| cell size (LEF) | %s µm × %s µm = %.1f µm² |\n" $w $h [expr {$w * $h}]]
    } else {
        append o "| cell size (LEF) | — |\n"
    }
    file mkdir [file dirname $file]
    set fh [open $file w]; puts -nonewline $fh $o; close $fh
}
