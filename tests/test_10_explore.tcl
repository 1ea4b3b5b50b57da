# The design study (make explore): its table builder against known records, the committed
# explore.md against the candidates the tree holds, and bad input.

# A synthetic record set: one candidate, three corners, figures with known worst cases.
proc t10_meas {} {
    set m {}
    foreach {c t thd ratio bw isup} {
        tt -40 0.90 5.3 210 50   tt 27 0.30 5.0 220 70   tt 125 0.20 4.4 200 100
        ss -40 0.95 5.4 208 48   ss 27 0.31 4.9 218 68   ss 125 1.70 2.1 190 90
        ff -40 0.92 5.3 222 52   ff 27 0.28 5.5 224 72   ff 125 0.08 5.2 201 111
    } {
        lappend m [list thd $thd sch $c $t] [list tuning_ratio $ratio sch $c $t] \
            [list bw_z12 $bw sch $c $t] [list isupply_c15 $isup sch $c $t]
        # a figure of another view must never enter the schematic table
        lappend m [list bw_z12 1 pex $c $t]
    }
    foreach {c d} {tt +7.2 ss -7.7 ff +7.6} {
        lappend m [list r12_drift $d sch $c -40..125] [list r12_drift_best [expr {$d / 2.0}] sch $c -40..125]
    }
    lappend m [list zc_offset 6.57 sch tt 27]
    return $m
}

test explore_table_worst_cases {
    lassign [dineg::explore::table demo [t10_meas]] tab sum
    # per corner: THD is a max row, the ratio and bandwidth min rows, the drift absmax with its sign
    check {[regexp {\| ss \| 1\.700 \(125\) \| 2\.10 \(125\) \| -7\.7 \(-40\.\.125\) \| -3\.9 \(-40\.\.125\) \| 190 \(125\) \| 90\.0 \(125\) \| — \|} $tab]} \
        "ss row wrong (max THD, min ratio, signed drift, min BW, max supply):\n$tab"
    check {[regexp {\| tt \| 0\.900 \(-40\) \| 4\.40 \(125\) \| \+7\.2 } $tab]} "tt row wrong:\n$tab"
    check {[regexp {\| tt \|[^\n]*\| 6\.57 \(27\) \|} $tab]} "tt offset missing:\n$tab"
    # the summary: worst over every corner, with the place; -7.7 outweighs +7.6
    check {[regexp {\| demo \| 1\.700 \(ss/125\) \| 2\.10 \(ss/125\) \| -7\.7 \(ss/-40\.\.125\) \| -3\.9 \(ss/-40\.\.125\) \| 190 \(ss/125\) \| 111\.0 \(ff/125\) \| 6\.57 \(tt/27\) \|} $sum]} \
        "summary wrong:\n$sum"
    # the pex rows (bandwidth 1 MHz) were left out
    check {![regexp {\| 1 \(} $tab$sum]} "a pex figure entered the schematic table:\n$tab"
    return "worst THD 1.700 at ss/125, ratio 2.10, drift -7.7 (sign kept), pex rows ignored"
}

test explore_md_holds_every_candidate {
    set f [dineg::path cells negres_core explore.md]
    check {[file readable $f]} "no $f"
    set fh [open $f]; set x [read $fh]; close $fh
    check {[string first $dineg::explore::marker $x] > 0} "explore.md has no generated part"
    set cands [lmap p [lsort [glob -directory [dineg::path cells negres_core explore] *.spice]] { file rootname [file tail $p] }]
    lappend cands negres_core
    foreach c $cands {
        check {[regexp "\n### $c\n" $x]} "explore.md has no table for candidate $c"
        check {[regexp "\n\\| $c \\| \[0-9.\]+( \[✗†\])? \\(" $x]} "explore.md's summary has no row for $c"
        if {$c ne "negres_core"} {
            # each candidate is a drop-in: same subckt name and pins as the core
            check {[lsort [dineg::subckt_pins [dineg::explore::cellfile $c] negres_core]] eq [lsort {V1 V2 IBIAS VDD VSS}]} \
                "candidate $c: pins are not V1 V2 IBIAS VDD VSS"
        }
    }
    # the study names the law it ran and the alpha the design takes
    check {[regexp {α = 1\.2, β = −0\.2} $x] && [dineg::kit::design alpha] == 1.2} "explore.md and tcl/kit.tcl disagree on the design alpha"
    return "[llength $cands] candidates: [join $cands {, }]"
}

test explore_bad_input {
    fails {explore: unknown candidate 'nosuch'} explore -candidates nosuch
    fails {explore: -n '1' is not a seed count} explore -candidates release1 -n 1
    fails {unknown option '-corner'} explore -corner tt
}

# Attempt 3 (issue 13): the table builder on synthetic records with known answers: the first code
# where |R12| stops falling, code 0 against code 1, the worst ratio with its triple, and the marks
# against the specification's limit (✗) and the issue's target (†).
test explore3_table_worst_cases {
    set m {}
    # ss_bcs_bcs 125 C: |R12| falls to code 11, rises at 12; code 0 conducts 2 % of code 1
    set r {-2e6 -40000 -26000 -20000 -17000 -15000 -13500 -12500 -12000 -11600 -11300 -11100 -11400 -12000 -13000 -14000}
    for {set c 0} {$c <= 15} {incr c} { lappend m [list r12_c$c [lindex $r $c] sch ss_bcs_bcs 125] }
    lappend m [list tuning_ratio [expr {40000.0 / 14000}] sch ss_bcs_bcs 125] [list thd 1.2 sch ss_bcs_bcs 125] \
        [list isupply_c15 145 sch ss_bcs_bcs 125] [list r12_drift -8.5 sch ss_bcs_bcs -40..125]
    # tt 27 C: falling everywhere, code 0 off (0.1 %)
    set r {-4e7 -40000 -26000 -20000 -17000 -15000 -13500 -12500 -11000 -10400 -9800 -9300 -8900 -8500 -8200 -7900}
    for {set c 0} {$c <= 15} {incr c} { lappend m [list r12_c$c [lindex $r $c] sch tt 27] }
    lappend m [list tuning_ratio [expr {40000.0 / 7900}] sch tt 27] [list thd 0.3 sch tt 27] \
        [list isupply_c15 100 sch tt 27] [list bw_z12 210e0 sch tt 27] [list z12_peak_db 0.5 sch tt 27]
    lassign [dineg::explore::table3 demo $m] tab sum
    check {[regexp {\| demo \| 2\.86 ✗ \(ss_bcs_bcs/125\) \| 12 † \(ss_bcs_bcs/125\) \| 2\.0 † \(ss_bcs_bcs/125\) \| 1\.200 ✗ \(ss_bcs_bcs/125\) \| -8\.5 † \(ss_bcs_bcs/-40\.\.125\) \| 145\.0 † \(ss_bcs_bcs/125\) \| 210 \(tt/27\) \| 0\.50 \(tt/27\) \| 1 of 2 \|} $sum]} \
        "attempt-3 summary wrong:\n$sum"
    check {[regexp {\| tt_typ \| 5\.06 \(tt/27\) \| none \| 0\.1 \(tt/27\) \|} $tab]} "tt_typ row wrong:\n$tab"
    check {[regexp {\| ss_bcs \| 2\.86 ✗ \(ss_bcs_bcs/125\) \| 12 †} $tab]} "ss_bcs row wrong:\n$tab"
    return "ratio 2.86 ✗ at ss_bcs_bcs/125, R12 stops falling at code 12, code 0 at 2 %, 1 of 2 points missing"
}

# The committed study of attempt 3 holds today's core and at least three new candidates, each at
# every one of the 45 triples x 3 temperatures.
test explore3_md_holds_the_study {
    set fh [open [dineg::path cells negres_core explore.md]]; set x [read $fh]; close $fh
    set i [string first $dineg::explore::marker3 $x]
    check {$i > 0} "explore.md has no attempt-3 part"
    set part [string range $x $i end]
    set rows [regexp -all -inline -line {^\| (\S+) \|.* (\d+) of (\d+) \|$} $part]
    set n 0
    foreach {- c miss tot} $rows {
        check {$tot == 135} "attempt 3: candidate $c was measured at $tot points, not 45 triples x 3 temperatures"
        check {[regexp "\n### $c\n" $part]} "attempt 3: no table for $c"
        incr n
    }
    check {$n >= 4 && [regexp {\n\| negres_core \|} $part]} "attempt 3 holds $n candidates (today's core and at least three new ones wanted)"
    return "$n candidates at 135 points each"
}
