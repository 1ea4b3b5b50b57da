# The flow from netlist to extracted simulation; every sign-off step is a gate.

test iv_schematic_corners {
    # every MOS corner x -40/27/125 C: R12 negative at codes 1, 8, 15, ratio and supply recorded
    set out [ok sweep -bench iv -views sch]
    set rep {}
    foreach c [dineg::kit::corner_names] {
        foreach t [dineg::kit::design temps] {
            set f [R meas iv-sch-$c-$t.tsv]
            check {[file exists $f]} "no I-V record at $c $t C"
            set fh [open $f]; set x [read $fh]; close $fh
            foreach code {1 8 15} {
                check {[regexp -line "^r12_c$code\t(-\\S+)\t" $x]} "$c $t C: no negative R12 at code $code:\n$x"
            }
            regexp -line {^tuning_ratio\t(\S+)} $x -> r
            lappend rep [format "%s/%s %.2f" $c $t $r]
        }
    }
    regexp {sweep iv: [^\n]*} $out line
    return "$line; ratio [join $rep {, }]"
}

test iv_bench_refuses_bad_points {
    fails {unknown bench 'ivv'} sweep -bench ivv
    fails {unknown view 'post'} sweep -bench iv -views post
    fails {temperature 'hot'} sweep -bench iv -temps hot
    fails {exponent 'x'} iv -nexp x
}

test layout_generated {
    ok cdl
    ok layout
    check {[file size [R layout negres_core.gds]] > 0} "no GDS"
    # every device of the CDL is drawn (by name in the generator's log), and the cell's extent
    set fh [open [R layout magic.log]]; set log [read $fh]; close $fh
    set fh [open [R cdl negres_core.cdl]]; set cdl [read $fh]; close $fh
    foreach {- d} [regexp -all -inline -line {^(M\d+) } $cdl] {
        check {[regexp -line "^nr: row .*\\m$d\\M" $log]} "device $d of the CDL has no place in any row of the layout"
    }
    check {[regexp {nr: BBOX [^\n]*= ([0-9.]+ x [0-9.]+ um = [0-9.]+ um\^2)} $log -> bbox]} "no BBOX line in the layout log"
    return $bbox
}

test drc_clean {
    # the kit's full deck: main, extra (maximal) and antenna rules, each deck's run held to its
    # section of the result (signoff/drc.tcl; the limits and faults: tests/test_18_drc.tcl)
    set out [ok drc]
    check {[regexp -line {^DRC: 0 violations in .*; decks main \(\d+ rules\), antenna \(\d+ rules\), sg13g2_maximal \(\d+ rules\);.*$} $out line]} \
        "DRC did not report 0 violations on all three decks:\n$out"
    return $line
}

test lvs_match {
    set out [ok lvs]
    check {[string match "*netlists match*" $out]} "LVS did not report a match:\n$out"
    regexp {LVS: [^\n]*} $out line
    return $line
}

test centroid_common {
    # every matched group: member centroids within one finger pitch, dummies at both row ends
    set out [ok centroid]
    set rep {}
    foreach g {C1/C4 C2/C3 CF1/CF2 M9/M10 M11/M12 bias} {
        check {[regexp -line "^$g\\s.*offset (\\S+ um = \\S+ pitch).*PASS\$" $out -> off]} "group $g not reported as PASS:\n$out"
        lappend rep "$g $off"
    }
    return [join $rep "; "]
}

test pex_extracted {
    set out [ok pex]
    set rep [regexp -all -inline -line {^PEX: .*$} $out]
    # the netlist the benches call: the cell's five pins, and devices calling the kit models
    set f [R pex negres_core.pex.spice]
    check {[lsort [string toupper [dineg::subckt_pins $f negres_core]]] eq [lsort {V1 V2 IBIAS VDD VSS}]} "PEX pins wrong"
    set fh [open $f]; set x [read $fh]; close $fh
    check {[regexp -all -line {^X\S* .* sg13_lv_nmos } $x] > 0 && [regexp -all -line {^X\S* .* sg13_lv_pmos } $x] > 0} \
        "PEX netlist calls no kit MOS subcircuits"
    # every capacitance Magic extracted is in the view: per net and the couplings (the step's own
    # check, held here again from its table), every warning explained, the view stamped
    check {[regexp {every net's capacitance within (\S+) %} $out -> w] && $w <= 5.0} "no per-net capacitance line, or a net off by more than 5 %:\n$out"
    check {[regexp {coupling total (\S+) fF \((\S+) % against the .ext\)} $out -> cf cd] && abs($cd) <= 10.0 && $cf > 0} "no coupling total within 10 %:\n$out"
    check {[regexp {(\d+) extraction warning\(s\), each a device missing a terminal: (\d+) dummies and (\d+) MOS capacitors} $out -> nw nd nc] && $nw == $nd + $nc} "warnings not all explained:\n$out"
    set fh [open [R pex caps.tsv]]; set tab [read $fh]; close $fh
    set n 0
    foreach l [split [string trim $tab] \n] {
        if {[string index $l 0] eq "#"} continue
        lassign [split $l \t] net ref got dev
        check {[string is double -strict $ref] && [string is double -strict $got] && abs($got / $ref - 1) <= ($net eq "coupling-total" ? 0.10 : 0.05)} "caps.tsv: $l"
        incr n
    }
    check {$n >= 20} "caps.tsv holds $n lines; the core has 23 nets with capacitance and the coupling total"
    check {[file exists [R pex negres_core.pex.stamp]]} "the extracted view is not stamped with its layout"
    # Magic's own RC netlist (extresist) is what the check exists for: it fails, on the couplings
    set out2 [fails {pexcheck: \d+ failure} pexcheck -view [R pex negres_core.rc.spice]]
    check {[regexp {coupling total (\S+) fF against (\S+) fF in the .ext \((\S+) %\)} $out2 -> a b d] && $d < -50} "Magic's RC netlist should lose most couplings:\n$out2"
    lappend rep "Magic's extresist netlist fails the check: coupling total $a fF against $b fF ($d %)"
    return [join $rep \n]
}

# The capacitance check on a synthetic cell (tests/cases/pex: a C extraction and its .ext) and views
# written here from it: nets A (16 fF: 10 to VSS, couplings 5 to B and 1 to G), B (25 fF), G (5 fF),
# P (2 fF), VSS (36 fF), W (a resistor body, capacitors only: left out); couplings 6 fF in all.
# pct_a: A's capacitance to VSS moved by that percent of A's total; pct_b likewise for B; pct_c: every
# coupling scaled by that percent.
proc pexcase {file {pct_a 0} {pct_b 0} {pct_c 0}} {
    set ca [expr {10.0 + 16.0 * $pct_a / 100}]
    set cb [expr {20.0 + 25.0 * $pct_b / 100}]
    set k [expr {1 + $pct_c / 100.0}]
    set fh [open $file w]
    puts $fh "* synthetic extracted view (tests/test_2_flow.tcl pexcase $pct_a $pct_b $pct_c)"
    puts $fh ".subckt cell P G VSS"
    puts $fh "X0 A.t0 G B.t0 VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u"
    puts $fh "X1 P G A.t1 VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u"
    puts $fh "R0 A.t0 A.n0 1.5\nR1 A.n0 A.t1 1.5\nR2 B.t0 B.n0 2"
    puts $fh [format "C0 A.n0 VSS %.6gf\nC1 A.t1 VSS %.6gf\nC2 B.n0 VSS %.6gf" [expr {0.6 * $ca}] [expr {0.4 * $ca}] $cb]
    puts $fh [format "C3 A.n0 B.n0 %.6gf\nC4 A.t1 B.t0 %.6gf\nC5 A.t1 G %.6gf" [expr {2.5 * $k}] [expr {2.5 * $k}] [expr {1.0 * $k}]]
    puts $fh "C6 G VSS 4f\nC7 P VSS 2f\n.ends"
    close $fh
    return $file
}
proc pexcheck_case {name args} {
    set f [pexcase [R pex-cases $name.spice] {*}$args]
    return [dineg::extract::check_caps $f [dineg::path tests cases pex cell.cc.spice] [dineg::path tests cases pex cell_ext.txt]]
}

test pex_caps_check_limits {
    file mkdir [R pex-cases]
    set rep {}
    # the exact view passes, W left out as a resistor body
    set r [pexcheck_case exact]
    check {![llength [dict get $r bad]] && [dict get $r skip] eq "W"} "the exact view: [dict get $r bad], left out '[dict get $r skip]'"
    check {abs([lindex [dict get $r coupling] 0] - 6e-15) < 1e-20 && abs([lindex [dict get $r coupling] 1] - 6e-15) < 1e-20} "coupling totals [dict get $r coupling], 6 fF both"
    # one net just inside / just past 5 % either way: that net alone fails, the others pass
    foreach {case a b ok} {a_in_hi 4.9 0 1 a_in_lo -4.9 0 1 a_out_hi 5.1 0 0 a_out_lo -5.1 0 0 b_out_hi 0 5.1 0 b_out_lo 0 -5.1 0} {
        set r [pexcheck_case $case $a $b]
        set bad [dict get $r bad]
        if {$ok} {
            check {![llength $bad]} "$case: should pass: $bad"
        } else {
            set net [expr {$a != 0 ? "A" : "B"}]
            check {[llength $bad] == 1 && [string match "net $net *" [lindex $bad 0]]} "$case: should fail on net $net alone: $bad"
        }
        lappend rep "$case [expr {$ok ? "passes" : "fails ([lindex $bad 0])"}]"
    }
    # the coupling total just inside / past 10 % either way: the coupling alone fails
    foreach {case c ok} {c_in_hi 9.9 1 c_in_lo -9.9 1 c_out_hi 10.1 0 c_out_lo -10.1 0} {
        set bad [dict get [pexcheck_case $case 0 0 $c] bad]
        if {$ok} { check {![llength $bad]} "$case: should pass: $bad" } else {
            check {[llength $bad] == 1 && [string match "coupling total *" [lindex $bad 0]]} "$case: should fail on the coupling total alone: $bad"
        }
        lappend rep "$case [expr {$ok ? "passes" : "fails"}]"
    }
    # the worst net is the largest deviation either way, whichever net carries it
    set w1 [dict get [pexcheck_case w1 -4.0 4.5] worst]
    set w2 [dict get [pexcheck_case w2 4.5 -4.0] worst]
    check {[lindex $w1 0] eq "B" && abs([lindex $w1 1] - 4.5) < 0.01} "worst of A -4.0 % and B +4.5 % should be B +4.5 %: $w1"
    check {[lindex $w2 0] eq "A" && abs([lindex $w2 1] - 4.5) < 0.01} "worst of A +4.5 % and B -4.0 % should be A +4.5 %: $w2"
    # a garbled view and a missing reference are refused, never passed
    set f [R pex-cases garbled.spice]
    set fh [open $f w]; puts $fh ".subckt cell P G VSS\nC0 A VSS\n.ends"; close $fh
    refuses {dineg::extract::check_caps $f [dineg::path tests cases pex cell.cc.spice] [dineg::path tests cases pex cell_ext.txt]} "*unparsed capacitor line*" "a garbled view"
    refuses {dineg::extract::check_caps [pexcase [R pex-cases x.spice]] [R pex-cases none.cc.spice] [dineg::path tests cases pex cell_ext.txt]} "*not found*" "a missing C extraction"
    set fh [open [R pex-cases bad.ext] w]; puts $fh "node \"A\" 0 x"; close $fh
    refuses {dineg::extract::check_caps [pexcase [R pex-cases x.spice]] [dineg::path tests cases pex cell.cc.spice] [R pex-cases bad.ext]} "*unparsed line*" "a garbled .ext"
    lappend rep "worst of unequal nets in both orders; garbled view, missing C extraction and garbled .ext refused"
    return [join $rep "; "]
}

test pex_warnings_explained {
    # each Magic warning must be a device missing a terminal that the netlist shows (a dummy, or a MOS
    # capacitor the schematic has); anything else fails the extraction
    set d [R pex-cases]; file mkdir $d
    set sd {{sg13_lv_nmos 3u 2.5u} 1}
    set fh [open $d/warn.spice w]
    puts $fh ".subckt cell A VSS"
    puts $fh "X0 VSS VSS VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0 ps=0 w=1u l=1u"
    puts $fh "X1 A.t0 G A.t1 VSS sg13_lv_nmos ad=1.02p pd=6.68u as=0 ps=0 w=3u l=2.5u"
    puts $fh "X2 A G B VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u"
    puts $fh ".ends"
    close $fh
    set nl [dineg::extract::read_spice $d/warn.spice]
    set nets {A 1 B 1 G 1 VSS 1}
    set fix [dineg::extract::missing_terminals $nl $nets $sd]
    check {$fix eq {{0 dummy} {1 capacitor}}} "missing terminals: '$fix'"
    set w1 {1 {device missing 1 terminal; connecting remainder to node VSS}}
    set w2 {2 {device missing 1 terminal; connecting remainder to node A}}
    check {[dineg::extract::explain_warnings [list $w1 $w2] $fix] eq {dummy 1 capacitor 1}} "two warnings, two devices"
    # one warning more than the netlist shows, one less, another kind of warning: refused
    refuses {dineg::extract::explain_warnings [list $w1 $w2 $w2] $fix} "*1 unexplained*" "a third warning"
    refuses {dineg::extract::explain_warnings [list $w1] $fix} "*Magic reported 1*shows 2*" "one warning for two devices"
    refuses {dineg::extract::explain_warnings [list $w1 {2 {device has no gate}}] $fix} "*not explained*" "another warning"
    # a capacitor the schematic does not have (source shorted to drain), and a lost source whose
    # drain is another net
    refuses {dineg::extract::missing_terminals $nl $nets {}} "*source shorted to a drain*" "an S = D device the schematic lacks"
    set fh [open $d/warn2.spice w]
    puts $fh ".subckt cell A VSS\nX0 A G B VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0 ps=0 w=1u l=1u\n.ends"
    close $fh
    refuses {dineg::extract::missing_terminals [dineg::extract::read_spice $d/warn2.spice] $nets $sd} "*drain A and source B differ*" "a lost source with D != S"
    # the pex log: a warning count that does not match the warnings read is refused
    refuses {dineg::extract::warnings "PEX-WARNING-BEGIN 1\nFeedback #1: x\nPEX-WARNING-END 1 0 0 1 1\nPEX-WARNINGS 2\n"} "*counted 2*1 were read*" "a short log"
    refuses {dineg::extract::warnings "no count here"} "*no warning count*" "a log without a count"
    return "dummy and MOS capacitor explained; an extra, a missing and a foreign warning, an S = D short and a lost source refused"
}

test pex_stale_view_refused {
    # the extracted view in a run root of its own, then its layout changed under it
    set d [R pex-stale]
    file delete -force $d; file mkdir $d
    file copy [R cdl] $d/cdl
    file copy [R layout] $d/layout
    set renv [list DINEG_RUNS $d]
    ok -env $renv pex
    ok -env $renv ac -view pex -corner tt -temp 27
    # a GDS rewritten (one byte more at its end: any change of its content)
    set fh [open $d/layout/negres_core.gds a]; fconfigure $fh -translation binary; puts -nonewline $fh "\0"; close $fh
    fails {layout .* changed after} -env $renv ac -view pex -corner tt -temp 27
    # the stamp of a layout drawn from another schematic or generator
    file copy -force [R layout negres_core.gds] $d/layout/negres_core.gds
    set fh [open $d/pex/negres_core.pex.stamp]; set st [read $fh]; close $fh
    regsub -line {^sources \S+} $st "sources [string repeat 0 64]" st2
    set fh [open $d/pex/negres_core.pex.stamp w]; puts -nonewline $fh $st2; close $fh
    fails {drawn from another schematic or layout generator} -env $renv ac -view pex -corner tt -temp 27
    file delete $d/pex/negres_core.pex.stamp
    fails {no stamp} -env $renv ac -view pex -corner tt -temp 27
    set fh [open $d/pex/negres_core.pex.stamp w]; puts $fh "layout"; close $fh
    fails {malformed} -env $renv ac -view pex -corner tt -temp 27
    # with its own stamp back it runs again
    set fh [open $d/pex/negres_core.pex.stamp w]; puts -nonewline $fh $st; close $fh
    ok -env $renv ac -view pex -corner tt -temp 27
    return "a changed GDS, another schematic, a missing and a malformed stamp are refused; the view of the layout as it is runs"
}

# The issue's gate on the extracted view: R12 within 5 % of the schematic's at every point it names
# (tt/ss/ff at 27 C, tt at -40 and 125 C) and codes 1, 8, 15. r12_points is that list; r12_compare
# reads iv-sch-<point>.tsv and iv-pex-<point>.tsv from a meas folder and returns {report failures},
# a failure naming the point and the code. The real check and the synthetic cases below share it.
set ::r12_points {tt-27 ss-27 ff-27 tt--40 tt-125}
set ::r12_codes {1 8 15}
set ::r12_limit 5.0

proc r12_read {file code} {
    if {![file readable $file]} { error "no I-V record $file" }
    set fh [open $file]; set x [read $fh]; close $fh
    if {![regexp -line "^r12_c$code\t(\\S+)\t" $x -> r] || ![string is double -strict $r]} {
        error "[file tail $file]: no R12 at code $code"
    }
    return $r
}

proc r12_compare {dir {points ""} {codes ""}} {
    if {$points eq ""} { set points $::r12_points }
    if {$codes eq ""} { set codes $::r12_codes }
    set rep {}; set bad {}
    foreach p $points {
        regexp {^([a-z]+)-(-?\d+)$} $p -> c t
        foreach code $codes {
            set rs [r12_read [file join $dir iv-sch-$p.tsv] $code]
            set rp [r12_read [file join $dir iv-pex-$p.tsv] $code]
            set d [expr {($rp / $rs - 1) * 100}]
            set line [format "%s %4s C code %2d: sch %9.3f k, pex %9.3f k (%+.2f%%)" $c $t $code \
                [expr {$rs / 1e3}] [expr {$rp / 1e3}] $d]
            lappend rep $line
            if {!(abs($d) <= $::r12_limit)} { lappend bad "$c $t C code $code: [format %+.2f $d]%" }
        }
    }
    return [list $rep $bad]
}

test pex_r12_within_5pct {
    # the extracted view at the five points (two sweeps: the corners at 27 C, tt at -40 and 125 C);
    # the schematic's records come from iv_schematic_corners, or are made here when it did not run
    ok sweep -bench iv -views pex -corners {tt ss ff} -temps 27
    ok sweep -bench iv -views pex -corners tt -temps {-40 125}
    foreach p $::r12_points {
        regexp {^([a-z]+)-(-?\d+)$} $p -> c t
        if {![file exists [R meas iv-sch-$p.tsv]]} { ok iv -view sch -corner $c -temp $t }
    }
    lassign [r12_compare [R meas]] rep bad
    check {![llength $bad]} "extracted R12 more than $::r12_limit% from the schematic at [join $bad {; }]:\n[join $rep \n]"
    return [join $rep "\n"]
}

test pex_r12_gate_both_ways {
    # the gate on a synthetic pair: schematic -10 kohm; the extracted value just inside the limit
    # (+-4.99 %) passes, just past it (+-5.01 %) fails, naming the point and the code
    set rs -10000.0
    set res {}
    foreach {case rp ok} {in_hi -10499 1 in_lo -9501 1 out_hi -10501 0 out_lo -9499 0} {
        set d [R r12-gate $case]
        file mkdir $d
        foreach {v r} [list sch $rs pex $rp] {
            set fh [open $d/iv-$v-ss-27.tsv w]
            foreach code {1 8 15} {
                # the case's value at code 8 only; codes 1 and 15 agree exactly
                puts $fh [join [list r12_c$code [expr {$code == 8 ? $r : $rs}] $v ss 27] \t]
            }
            close $fh
        }
        lassign [r12_compare $d ss-27] rep bad
        if {$ok} {
            check {![llength $bad]} "$case: [format %+.2f [expr {($rp / $rs - 1) * 100}]]% should pass the 5% gate: $bad"
        } else {
            check {$bad eq [list "ss 27 C code 8: [format %+.2f [expr {($rp / $rs - 1) * 100}]]%"]} \
                "$case: [format %+.2f [expr {($rp / $rs - 1) * 100}]]% should fail at ss 27 C code 8 only, got: '$bad'"
        }
        lappend res "[format %+.2f [expr {($rp / $rs - 1) * 100}]]% [expr {$ok ? "passes" : "fails ([join $bad {; }])"}]"
    }
    return [join $res "; "]
}

test datasheet_written {
    ok datasheet -out [R datasheet.md]
    set fh [open [R datasheet.md]]; set x [read $fh]; close $fh
    foreach s {"R12 at the origin" "## Specification" "## Sign-off"} {
        check {[string first $s $x] >= 0} "datasheet lacks '$s'"
    }
    # the sign-off rows of this run, each its exact result ("10 violations" is not "0 violations")
    foreach {lead want} {
        {DRC, the kit's KLayout deck} {0 violations; decks main, antenna, sg13g2_maximal}
        {LVS, the kit's KLayout deck} {match}
        {common centroid} {6 groups pass, worst centroid offset [0-9.]+ finger pitch}
        {RC extraction \(Magic\)} {23 nets, worst [0-9.]+ %; couplings [0-9.]+ fF \([-+][0-9.]+ %\); [0-9]+ capacitors, [0-9]+ resistors}
    } {
        check {[regexp -line "^\\| ${lead}\[^|\]*\\| $want \\|$" $x]} "the datasheet's sign-off row '$lead' is not '$want':\n[join [regexp -all -inline -line {^\| .*\|$} [string range $x [string first "## Sign-off" $x] end]] \n]"
    }
}
