# The datasheet: from a synthetic measurement set whose every figure is known (the side-by-side
# tables of schematic and extracted layout, the drift per I0 law with its sign, missing records
# printed as "—", the plots and their links), and from everything the suite measured (every
# section there, one worst case per table, misses marked, plots linked only when made).

namespace eval dstest {}

# A table row of the markdown as a list of trimmed cells, for the rows whose first cells are
# $lead (a list); "" when there is none.
proc dstest::row {x lead} {
    foreach l [split $x \n] {
        if {![string match "|*|" $l]} continue
        set cells [lmap c [split [string range $l 1 end-1] |] { string trim $c }]
        if {[lrange $cells 0 [llength $lead]-1] eq $lead} { return $cells }
    }
    return ""
}

# The markdown from the heading $h to the next heading of any level.
proc dstest::section {x h} {
    set i [string first $h $x]
    if {$i < 0} { return "" }
    set rest [string range $x [expr {$i + [string length $h]}] end]
    set j [regexp -indices -inline {\n#} $rest]
    return [expr {[llength $j] ? [string range $rest 0 [lindex $j 0 0]] : $rest}]
}

# The synthetic run root: records and the temperature bench's data files, written as the benches
# write them. Returns the design alpha's column name and the best alpha used.
proc dstest::synth {root} {
    file delete -force $root
    set span [dict get [dineg::spec::row r12_drift] temps]
    set recs {}
    # R12 at codes 1, 8, 15: schematic at tt/ss/ff 27, tt -40 (code 15 missing), ss 125; extracted
    # at tt 27 (+1 % at code 8), tt -40 (code 8 only), ff 27 (code 15 the worst, +5.26 %)
    foreach {id v vw c t} {
        r12_c1 -39000 sch tt 27   r12_c8 -11000 sch tt 27   r12_c15 -7900 sch tt 27
        r12_c1 -39390 pex tt 27   r12_c8 -11110 pex tt 27   r12_c15 -7979 pex tt 27
        r12_c1 -42000 sch tt -40  r12_c8 -11200 sch tt -40
        r12_c8 -11312 pex tt -40
        r12_c1 -42000 sch ff 27   r12_c8 -10700 sch ff 27   r12_c15 -7600 sch ff 27
        r12_c1 -42042 pex ff 27   r12_c8 -10721.4 pex ff 27 r12_c15 -8000 pex ff 27
        r12_c1 -50000 sch ss 125  r12_c8 -12000 sch ss 125  r12_c15 -23600 sch ss 125
        tuning_ratio 4.937 sch tt 27   tuning_ratio 2.119 sch ss 125
        isupply_c15 75.9 sch tt 27
        thd 0.284 sch tt 27  thd 0.300 pex tt 27  thd 0.957 sch tt -40  thd 1.204 pex tt -40
        thd 0.31 sch ss 27   hd3 0.28 sch tt 27
        bw_z12 220.0 sch tt 27  bw_z12 170.0 pex tt 27  z12_peak_db 0.24 sch tt 27  z12_peak_db 0 pex tt 27
        bw_z12 95.5 pex ss 125  z12_peak_db 1.65 pex ss 125
    } { lappend recs [list $id $v $vw $c $t] }
    # drift: tt positive and inside, ss negative and outside the limit, ff inside, sf only the
    # design law, fs nothing
    foreach {c d n0 a1 ab db} {tt 7.2 29.66 11.6 1.3 5.21  ss -12.3 29.35 11.73 1.4 -6.0  ff 7.62 31.11 12.11 1.3 5.58} {
        foreach id {r12_drift r12_drift_n0 r12_drift_a1 abest r12_drift_best} v [list $d $n0 $a1 $ab $db] {
            lappend recs [list $id $v sch $c $span]
        }
    }
    lappend recs [list r12_drift 7.38 sch sf $span]
    set byfile {}
    foreach r $recs { dict lappend byfile [lindex $r 2]-[lindex $r 3]-[lindex $r 4] $r }
    dict for {k rs} $byfile { dineg::spec::record [file join $root meas synth-$k.tsv] $rs }
    # drift.dat (T, R12 per law n=0 a=1 a=<design> a=<best>) at tt, ss, ff, sf; drift_grid.dat at tt, ss
    set ad [format %.6g [dineg::kit::design alpha]]
    set ab [expr {$ad eq "1.3" ? "1.4" : "1.3"}]
    set ts {-40 -20 0 27 50 75 100 125}
    foreach c {tt ss ff sf} k {1.0 1.04 0.97 1.01} {
        file mkdir [file join $root temp-sch-$c-27]
        set fh [open [file join $root temp-sch-$c-27 drift.dat] w]
        puts $fh "# R12 (ohm) at code 8, sch $c; synthetic; design alpha $ad, best alpha $ab"
        puts $fh "# T_C n=0 a=1 a=$ad a=$ab"
        foreach t $ts {
            set x [expr {($t - 27) / 100.0}]
            puts $fh [format "%s %.2f %.2f %.2f %.2f" $t [expr {-11000 * $k * (1 + 0.29 * $x)}] [expr {-11000 * $k * (1 + 0.1 * $x)}] \
                [expr {-11000 * $k * (1 + 0.04 * $x * $x)}] [expr {-11000 * $k * (1 + 0.03 * $x * $x)}]]
        }
        close $fh
    }
    foreach c {tt ss} grid {{1 11.6 1.2 7.2 1.3 5.2 1.4 -6.0} {1 12.0 1.2 -12.3 1.3 9.0 1.4 -4.0}} {
        set fh [open [file join $root temp-sch-$c-27 drift_grid.dat] w]
        puts $fh "# alpha worst_drift_% (synthetic)"
        foreach {a d} $grid { puts $fh "$a $d" }
        close $fh
    }
    file mkdir [file join $root drc]
    set fh [open [file join $root drc summary.txt] w]; puts $fh "violations 0"; close $fh
    return [list $ad $ab]
}

test datasheet_synthetic {
    dineg::spec::load [dineg::path spec spec.tsv]
    set root [R ds-synth]
    lassign [dstest::synth $root] ad ab
    ok -env [list DINEG_RUNS $root] datasheet -out $root/ds/negres_core.md
    set fh [open $root/ds/negres_core.md]; set x [read $fh]; close $fh
    # the bias and its law, from kit.tcl and law.tcl
    set a [dineg::law::design_alpha]
    set b [string map {- −} [format %.6g [expr {1.0 - $a}]]]
    check {[string first "**Design α = [format %.6g $a], β = $b**" $x] >= 0} "the design law (α [format %.6g $a], β $b) is not named"
    check {[string first "I_LSB = [format %.6g [expr {[dineg::kit::design ilsb] * 1e6}]] µA" $x] >= 0} "I_LSB is not the kit's"
    set r [dstest::row $x {-40}]
    check {[lindex $r 3] eq [format %.4f [dineg::law::factor ref -40]]} "L(-40 C) in the law table is '[lindex $r 3]', law.tcl gives [format %.4f [dineg::law::factor ref -40]]"
    set r [dstest::row $x IBIAS]
    check {[string match "*out of*" [lindex $r 1]] && [string match "*PMOS diode*" [lindex $r 1]]} "IBIAS pin: '[lindex $r 1]'"
    check {[string first "**out of** IBIAS" $x] >= 0} "the header does not say I0 is drawn out of IBIAS"
    # R12 side by side: the difference, a missing schematic figure, points without an extracted record left out
    set s [dstest::section $x "### Schematic against extracted layout"]
    check {[dstest::row $s {tt 27 8}] eq {tt 27 8 -11.000 -11.110 {+1.00 %}}} "R12 tt 27 code 8: [dstest::row $s {tt 27 8}]"
    check {[dstest::row $s {tt -40 8}] eq {tt -40 8 -11.200 -11.312 {+1.00 %}}} "R12 tt -40 code 8: [dstest::row $s {tt -40 8}]"
    check {[dstest::row $s {tt -40 15}] eq {tt -40 15 — — —}} "R12 tt -40 code 15 (no record): [dstest::row $s {tt -40 15}]"
    check {[dstest::row $s {ff 27 15}] eq {ff 27 15 -7.600 -8.000 {**+5.26 %**}}} "R12 ff 27 code 15 (the worst difference): [dstest::row $s {ff 27 15}]"
    check {[dstest::row $s {ss 125 8}] eq ""} "a point without an extracted record appears in the side-by-side table"
    check {[regexp -all -line {^\| (tt|ss|ff|sf|fs) \|} $s] == 9} "the R12 side-by-side table has not 3 points x 3 codes"
    # THD side by side
    set s [dstest::section $x "## Linearity"]
    check {[dstest::row $s {tt 27 0.284}] eq {tt 27 0.284 0.300 +0.016}} "THD tt 27: [dstest::row $s {tt 27 0.284}]"
    check {[dstest::row $s {tt -40 0.957}] eq {tt -40 0.957 {**1.204 ✗**} +0.247}} "THD tt -40: [dstest::row $s {tt -40 0.957}]"
    check {[dstest::row $s {ss 27 0.310}] eq ""} "a THD point without an extracted record appears side by side"
    # bandwidth side by side, with the peaking, at every point either view has
    set s [dstest::section $x "## Impedance"]
    check {[dstest::row $s {tt 27 220.0}] eq {tt 27 220.0 170.0 {-22.7 %} 0.24 0.00}} "bandwidth tt 27: [dstest::row $s {tt 27 220.0}]"
    check {[dstest::row $s {ss 125 —}] eq {ss 125 — {**95.5 ✗**} — — 1.65}} "bandwidth ss 125: [dstest::row $s {ss 125 —}]"
    # drift: signs kept, the miss marked, a corner without records all "—"
    set s [dstest::section $x "## Temperature"]
    check {[string first "α = [format %.6g $a] (the spec row)" $s] >= 0} "the drift table does not name the design α"
    check {[dstest::row $s tt] eq {tt +7.20 +29.66 +11.60 1.30 +5.21}} "drift tt: [dstest::row $s tt]"
    check {[dstest::row $s ss] eq {ss {**-12.30 ✗**} +29.35 +11.73 1.40 -6.00}} "drift ss (negative, a miss, the worst): [dstest::row $s ss]"
    check {[dstest::row $s sf] eq {sf +7.38 — — — —}} "drift sf (design law only): [dstest::row $s sf]"
    check {[dstest::row $s fs] eq {fs — — — — —}} "drift fs (no record): [dstest::row $s fs]"
    check {[string first "Over corners tt, ss the worst drift is smallest at α = 1.4 (-6.00 %)" $s] >= 0} "the corner minimax α over the grids is wrong"
    # drift per temperature under the design law, from drift.dat: +0.04 % x (dT/100 K)^2
    set r [dstest::row $s {tt +1.80}]
    check {[llength $r] == 9 && [lindex $r 4] eq "+0.00" && [lindex $r end] eq "+3.84"} "drift by temperature, tt: '$r'"
    check {[regexp -all -line {^\| (tt|ss|ff|sf) \| \+1\.80 \|} $s] == 4 && ![regexp -line {^\| fs \| [-+]} $s]} \
        "drift by temperature: not one row per corner with drift.dat"
    # the spec table holds the drift row as a miss at ss
    regexp -line {^.*drift from -40 to 125 C at mid code.*$} $x r
    check {[string match "*| miss | -12.3 % | ss/-40..125 |" $r]} "spec table drift row: $r"
    # missing sections print "not measured" / "—"
    check {[string first "## Noise" $x] >= 0 && [string first "not measured" [dstest::section $x "## Noise"]] >= 0} "noise without records is not 'not measured'"
    check {[lindex [dstest::row $x [list "LVS, kit KLayout deck against the CDL of negres_core.spice"]] 1] eq "not run"} "LVS without a summary is not 'not run'"
    check {[lindex [dstest::row $x [list "DRC, kit KLayout deck, main + extra rules, no density"]] 1] eq "0 violations"} "DRC summary not read"
    # plots: the two temperature plots made from the drift.dat files, named for the alpha law
    foreach p {drift r12_temp} {
        check {[file size $root/ds/$p.png] > 5000} "$p.png is too small to be a plot"
        check {[string first "($p.png)" $x] >= 0} "$p.png is not linked"
    }
    foreach p {z12 iv_views} { check {![file exists $root/ds/$p.png] && [string first "($p.png)" $x] < 0} "$p.png made without its data" }
    set fh [open $root/plots/drift.gp]; set gp [read $fh]; close $fh
    foreach t [list "α PTAT + (1 - α) CTAT" "n=0 (constant I0)" "α = 1 (pure PTAT)" "α = $ad (design)" "α = $ab (best)"] {
        check {[string first $t $gp] >= 0} "drift plot lacks '$t'"
    }
    set fh [open $root/plots/r12_temp.gp]; set gp [read $fh]; close $fh
    check {[regexp -all {title '(tt|ss|ff|sf|fs)'} $gp] == 4 && [string first "α = $ad" $gp] >= 0} "R12(T) plot: not the 4 corners with drift.dat under α $ad"
    return "side by side, drift signs, missing records and the two temperature plots as built"
}

test datasheet_full {
    set d [R datasheet-full]
    file delete -force $d
    # R12 against every code at 27 C for the tuning plot (a superset of the codes 1, 8, 15 records)
    ok sweep -bench iv -views sch -temps 27 -args "-codes {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}"
    ok datasheet -out $d/negres_core.md
    set fh [open $d/negres_core.md]; set x [read $fh]; close $fh
    foreach s {"## Bias and its temperature law" "## Pins" "## Specification" "### Schematic against extracted layout"
               "### Tuning ratio" "## View agreement" "## Impedance" "## Linearity" "## Temperature"
               "## Supply current" "## Noise" "## Zero-crossing offset" "## Sign-off"} {
        check {[string first $s $x] >= 0} "datasheet lacks '$s'"
    }
    # one worst case at most per table
    set nbold 0
    foreach t [regexp -all -inline {(?:\n\|[^\n]*)+} $x] {
        set n [regexp -all {\*\*[-+0-9.]+( %)?( ✗)?\*\*} $t]
        check {$n <= 1} "a table marks $n worst cases:$t"
        incr nbold $n
    }
    check {$nbold >= 2} "only $nbold worst cases marked (tuning ratio and supply at least)"
    # every tuning ratio that misses its limit is marked, and none that holds
    set lim [dict get [dineg::spec::row tuning_ratio] limit]
    foreach l [split [dstest::section $x "### Tuning ratio"] \n] {
        if {![regexp {^\| (tt|ss|ff|sf|fs) \|} $l]} continue
        foreach c [lrange [split $l |] 2 end-1] {
            set c [string trim [string map {** ""} $c]]
            if {$c eq "—"} continue
            set v [lindex $c 0]
            check {($v < $lim) == [string match "*✗" $c]} "tuning ratio '$c' against the limit $lim"
        }
    }
    set made {}
    foreach p {r12_code r12_temp z12 iv_views drift} {
        if {[file exists $d/$p.png]} { lappend made $p; check {[file size $d/$p.png] > 5000} "$p.png is too small to be a plot" }
        check {([string first "($p.png)" $x] >= 0) == [file exists $d/$p.png]} "$p.png and the datasheet's link to it disagree"
    }
    check {"r12_code" in $made} "no R12 against code plot after the iv sweep"
    return "plots: $made; $nbold worst cases marked"
}

test plot_bad_data {
    set f [R bad.dat]
    set fh [open $f w]; puts $fh "# f z\n1e5 abc"; close $fh
    check {[catch {dineg::plot::table $f} msg] && [string match "*bad.dat*not a number*" $msg]} "bad plot data not refused: $msg"
    set fh [open $f w]; puts $fh "# f z"; close $fh
    check {[catch {dineg::plot::table $f} msg] && [string match "*bad.dat*empty*" $msg]} "empty plot data not refused: $msg"
    # a drift.dat without the 27 C reference row is named, not plotted against another row
    set fh [open $f w]; puts $fh "# T_C n=0 a=1\n-40 -9000 -10000\n125 -14000 -12000"; close $fh
    lassign [dineg::plot::table $f] - rows
    check {[catch {dineg::plot::ref_row $f $rows} msg] && [string match "*bad.dat*no row at 27*" $msg]} "drift data without 27 C not refused: $msg"
    fails {tool .gnuplot. is missing} -env {PATH /nonexistent} datasheet -out [R ds-nognuplot/x.md]
    check {![file exists [R ds-nognuplot/x.md]]} "a datasheet was written without its plots"
}

# The tuning table's monotonic row: |R12| must fall at every code step; a rise is named by its code.
test datasheet_tuning_monotonic {
    dineg::kit::require
    set meas {}
    foreach c [dineg::kit::corner_names] {
        for {set code 1} {$code <= 15} {incr code} {
            set r [expr {-40000.0 / sqrt($code)}]
            # ss folds back from code 12 on, ff has an equal step at code 9 (a flat step is no fall)
            if {$c eq "ss" && $code >= 12} { set r [expr {-40000.0 / sqrt(11) - 500 * ($code - 11)}] }
            if {$c eq "ff" && $code == 9} { set r [expr {-40000.0 / sqrt(8)}] }
            lappend meas [list r12_c$code $r sch $c 125]
        }
    }
    set t [dineg::datasheet::tuning_table $meas 125]
    check {[regexp {\| monotonic \| \| yes \| no: rises at code 12 ✗ \| no: rises at code 9 ✗ \| yes \| yes \|} $t]} "monotonic row wrong:\n$t"
    check {[regexp {\| 1 \| 0\.86 \|} $t]} "I0 at code 1, 125 C is not I_LSB x L(125 C):\n$t"
    set tnone [dineg::datasheet::tuning_table {} 125]
    check {![regexp {monotonic} $tnone] && [regexp {\| — \| — \|} $tnone]} "an empty table claims monotonic:\n$tnone"
    return "fold-back at code 12 and a flat step at code 9 flagged; no records, no claim"
}
