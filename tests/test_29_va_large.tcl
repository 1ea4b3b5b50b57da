# The Verilog-A view in large signal (issue 21): the agreement bench's large-signal I-V and supply
# holds and the bound bench's on planted numbers (just past each limit on each side, one failing
# code or port among passing ones, worst values on unequal inputs in both orders, code 0 held
# against code 1), their files garbled or missing; the model's source kept smooth (no branch on a
# signal, no ddt on a voltage contribution); the real views at tt 27 C through the bound bench; and
# the planted model faults: gate drives unclipped (faults/va_unbounded.tcl, the bound), an expanding
# cubic term (faults/va_expands.tcl, the large-signal I-V) and the supply's bias branches at
# 3.5 I0 (faults/va_supply_short.tcl, the supply), each of which must fail its hold.

namespace eval t29 {}

# The error line of a flow step's output (its "dineg: error:" line), for a test's report.
proc t29::errline {out} {
    if {![regexp -line {^dineg: error: (.*)$} $out -> m]} { return "(no error line)" }
    return [string range $m 0 200]
}

# A sweep of one view (agree_ports' form) per code from planted currents: vs, i1 and i2 lists.
proc t29::ports {vs a1 a2} { return [list $vs $a1 $a2] }

test va_large_holds_planted {
    set vs {-0.4 0 0.4}
    # full scale: the transistors' largest |i1| or |i2|; code 0 takes code 1's
    set sch [dict create 0 [t29::ports $vs {1e-6 0 -2e-6} {0 0 0}] 1 [t29::ports $vs {3e-6 0 -1e-6} {0 0 4e-6}] \
        8 [t29::ports $vs {-5e-6 0 9e-6} {2e-6 0 0}]]
    set fsc [dineg::bench::agree_fullscale $sch {0 1 8}]
    check {[dict get $fsc 0] == 4e-6 && [dict get $fsc 1] == 4e-6 && [dict get $fsc 8] == 9e-6} "full scales $fsc (code 0 takes code 1's 4 uA; port 2's largest counts)"
    # the large-signal worst: just inside and just past the limit, either port, either sign
    set lim $dineg::bench::agree_lslimit
    foreach {e port want} [list [expr {$lim - 0.1}] 1 pass [expr {$lim + 0.1}] 1 fail [expr {-$lim - 0.1}] 2 fail [expr {$lim - 0.1}] 2 pass] {
        set va $sch
        set d [expr {$e / 100.0 * [dict get $fsc 8]}]
        lassign [dict get $va 8] v a1 a2
        if {$port == 1} { lset a1 2 [expr {[lindex $a1 2] + $d}] } else { lset a2 0 [expr {[lindex $a2 0] + $d}] }
        dict set va 8 [list $v $a1 $a2]
        lassign [dineg::bench::agree_ls_worst [dict create 0.6 [dict create sch $sch va $va]] $fsc {1 8}] w at
        check {abs($w - abs($e)) < 1e-6} "planted $e % at port $port: worst $w"
        check {[string match "code 8 port $port *" $at]} "planted at code 8 port $port: found at '$at'"
        check {($w > $lim) == ($want eq "fail")} "planted $e %: $w against $lim %"
    }
    # one failing code among passing ones, at the second common mode only; the worst in both orders
    set va1 $sch; set va2 $sch
    lassign [dict get $sch 1] v a1 a2; lset a1 0 [expr {[lindex $a1 0] + 0.3 * 4e-6}]; dict set va2 1 [list $v $a1 $a2]
    lassign [dict get $sch 8] v a1 a2; lset a2 0 [expr {[lindex $a2 0] + 0.1 * 9e-6}]; dict set va1 8 [list $v $a1 $a2]
    foreach ls [list [dict create 0.6 [dict create sch $sch va $va1] 0.62 [dict create sch $sch va $va2]] \
                     [dict create 0.62 [dict create sch $sch va $va2] 0.6 [dict create sch $sch va $va1]]] {
        lassign [dineg::bench::agree_ls_worst $ls $fsc {1 8}] w at
        check {abs($w - 30.0) < 1e-6 && [string match "code 1 port 1 at vd -400 mV, Vcm 0.62 V" $at]} "worst of 30 % (code 1, 0.62 V) and 10 % (code 8, 0.6 V): $w at $at"
    }
    # a sweep of the other view of another length is refused
    dict set va1 8 [list {0 0.4} {0 0} {0 0}]
    refuses {dineg::bench::agree_ls_worst [dict create 0.6 [dict create sch $sch va $va1]] $fsc {8}} "*differ in length*" "sweeps of unequal length"
    # the supply: just inside and past 2 % on each side; the worst signed, in both orders
    set sl $dineg::bench::agree_suplimit
    foreach {e want} [list [expr {$sl - 0.01}] pass [expr {$sl + 0.01}] fail [expr {-$sl - 0.01}] fail [expr {-$sl + 0.01}] pass] {
        set res [dict create sch [dict create isupply_c1 20e-6 isupply_c8 50e-6] va [dict create isupply_c1 20.1e-6 isupply_c8 [expr {50e-6 * (1 + $e / 100)}]]]
        lassign [dineg::bench::agree_supply $res {1 8}] w at
        check {abs($w - $e) < 1e-6 && $at eq "code 8" && ((abs($w) > $sl) == ($want eq "fail"))} "supply planted $e % at code 8 (code 1 +0.5 %): $w at $at"
    }
    foreach cs {{1 8} {8 1}} {
        set res [dict create sch [dict create isupply_c1 20e-6 isupply_c8 50e-6] va [dict create isupply_c1 19e-6 isupply_c8 51e-6]]
        lassign [dineg::bench::agree_supply $res $cs] w at
        check {abs($w + 5.0) < 1e-6 && $at eq "code 1"} "supply -5 % (code 1) against +2 % (code 8), order $cs: $w at $at"
    }
    refuses {dineg::bench::agree_supply [dict create sch [dict create isupply_c1 0] va [dict create isupply_c1 1e-6]] {1}} "*supply at code 1*" "a transistor supply of 0"
    # code 0 counts in the R12 worst: planted so that code 0's port 2 is the worst
    set res {}
    foreach v {sch va} { foreach c {0 1} { foreach k {g12p1 g12p2 g12} { dict set res $v ${k}_c$c [expr {$c == 0 ? -1e-6 : -2e-5}] } } }
    dict set res va g12p2_c0 [expr {-1e-6 / 1.03}]
    dict set res va g12p1_c1 [expr {-2e-5 / 1.02}]
    lassign [dineg::bench::agree_r12 $res {0 1}] w at
    check {abs($w - 3.0) < 1e-6 && $at eq "code 0 port 2"} "R12 worst with code 0 at +3 %, code 1 at +2 %: $w at $at"
    lassign [dineg::bench::agree_r12 $res {0 1} {} 0] w at
    check {abs($w - 2.0) < 1e-6 && $at eq "code 1 port 1"} "R12 worst without code 0 (the serial load): $w at $at"
    return "large-signal, supply and code-0 holds on planted numbers"
}

test bound_planted {
    # the transistors' peak within the rails only; the model's anywhere; code 0 against code 1
    set sch [dict create 0 {{0.3 1.2 2e-6 0} {0.6 0.6 0 0}} 1 {{0.3 1.2 10e-6 -1e-6} {1.3 0.6 50e-6 0}} \
        8 {{0.4 1.2 -20e-6 3e-6} {0.6 0.6 1e-6 0}}]
    set tpk [dineg::bench::bound_peak $sch 0 1.2]
    check {[lindex [dict get $tpk 1] 0] == 10e-6 && [lindex [dict get $tpk 8] 0] == 20e-6} "transistors' peaks $tpk (the 50 uA at V1 1.3 V lies past the rail)"
    set lim [expr {100 + $dineg::bench::agree_lslimit}]
    foreach {f want} [list [expr {$lim - 0.1}] pass [expr {$lim + 0.1}] fail] {
        set va [dict create 0 {{2.0 -0.8 1e-6 0}} 1 [list [list 2.0 -0.8 0 [expr {-$f / 100 * 10e-6}]]] 8 {{0.6 0.6 1e-6 0}}]
        lassign [dineg::bench::bound_check $tpk [dineg::bench::bound_peak $va -1e9 1e9] $lim] w at pcts fails
        check {abs($w - $f) < 1e-6 && [string match "code 1 at V1 +2.00 V, V2 -0.80 V" $at] && ([llength $fails] > 0) == ($want eq "fail")} \
            "planted $f % at code 1 past the rails: worst $w at $at, fails '$fails'"
        check {[llength $fails] <= 1} "only code 1 fails: $fails"
    }
    # code 0 is held against code 1's peak (10 uA), not its own (2 uA): 11 uA is 110 %
    set va [dict create 0 {{2.0 -0.8 11e-6 0}} 1 {{0.6 0.6 1e-6 0}} 8 {{0.6 0.6 1e-6 0}}]
    lassign [dineg::bench::bound_check $tpk [dineg::bench::bound_peak $va -1e9 1e9] $lim] w at pcts
    check {abs([dict get $pcts 0] - 110.0) < 1e-6} "code 0 against code 1's peak: [dict get $pcts 0] %"
    # the worst of two codes in both orders
    foreach order {{1 8} {8 1}} {
        set va {}
        foreach c $order { dict set va $c [list [list 0.5 0.5 [expr {$c == 1 ? 13e-6 : 21e-6}] 0]] }
        lassign [dineg::bench::bound_check $tpk [dineg::bench::bound_peak $va -1e9 1e9] $lim] w at
        check {abs($w - 130.0) < 1e-6 && [string match "code 1 *" $at]} "130 % at code 1 against 105 % at code 8, order $order: $w at $at"
    }
    # the fit's edge files: missing, garbled, short
    set d [R edge-planted]
    file delete -force $d; file mkdir $d
    set grid {lo 0 mid 0.6 hi 1.2 step 0.6 v2 {0}}
    refuses {dineg::va::edge_read $d {1} $grid} "*edge_c1_k0_up.dat was not written*" "a missing sweep file"
    foreach dir {up dn} pts [list {0.6 1.2} {0.6 0}] {
        set fh [open $d/edge_c1_k0_$dir.dat w]; puts $fh "v-sweep i1 v-sweep i2"
        foreach v $pts { puts $fh "$v 1e-6 $v -1e-6" }
        close $fh
    }
    check {[llength [dict get [dineg::va::edge_read $d {1} $grid] 1]] == 4} "a whole grid reads"
    set fh [open $d/edge_c1_k0_dn.dat w]; puts $fh "v-sweep i1 v-sweep i2\n0.6 1e-6 0.6 nan\n0 1e-6 0 -1e-6"; close $fh
    refuses {dineg::va::edge_read $d {1} $grid} "*malformed line*" "a NaN current"
    set fh [open $d/edge_c1_k0_dn.dat w]; puts $fh "v-sweep i1 v-sweep i2\n0.6 1e-6 0.6 -1e-6"; close $fh
    refuses {dineg::va::edge_read $d {1} $grid} "*holds 1 points, the sweep makes 2*" "a short sweep"
    # a sweep turned into points at its common mode
    set p [dineg::bench::bound_points [dict create 8 {{-0.4 0.4} {1e-6 2e-6} {3e-6 4e-6}}] 0.8]
    set want {{0.6 1.0 1e-6 3e-6} {1.0 0.6 2e-6 4e-6}}
    foreach got [dict get $p 8] w $want {
        foreach g $got x $w { check {abs($g - $x) < 1e-12} "points of a sweep about 0.8 V: [dict get $p 8], expected $want" }
    }
    return "bound verdict and the fit's edge files on planted numbers"
}

test va_source_smooth {
    # the analog block branches only on the instance parameter code (not on a signal), makes no
    # voltage contribution, and its functions branch only in interp3 (on the temperature); a copy
    # with a branch on a port voltage fails the same check
    proc t29::smooth {text} {
        set a [string first "analog begin" $text]
        if {$a < 0} { error "no analog block" }
        set block [string range $text $a end]
        set funcs [string range $text 0 $a]
        set ifs [regexp -all -inline {if\s*\(([^)]*)\)} $block]
        set bad {}
        foreach {- cond} $ifs { if {[string trim $cond] ne "code >= 0"} { lappend bad "if ($cond)" } }
        if {[regexp {\mV\s*\([^)]*\)\s*<\+} $text m]} { lappend bad $m }
        foreach {- name body} [regexp -all -inline {analog function real (\w+);(.*?)endfunction} $funcs] {
            if {$name ne "interp3" && [regexp {\mif\s*\(} $body]} { lappend bad "a branch in function $name" }
        }
        return $bad
    }
    set fh [open [dineg::path cells negres_core negres_core.va]]; set x [read $fh]; close $fh
    set bad [t29::smooth $x]
    check {![llength $bad]} "negres_core.va: [join $bad {; }]"
    set y [string map {"        vd = v1c - v2c;" "        if (V(V1, V2) > 0) vd = v1c - v2c; else vd = v1c - v2c;"} $x]
    check {$y ne $x && [llength [t29::smooth $y]] == 1} "a planted branch on V(V1, V2): [t29::smooth $y]"
    set y [string map {"        I(VDD, V1) <+ im1 * gp1;" "        I(VDD, V1) <+ im1 * gp1;\n        V(NA) <+ 0;"} $x]
    check {$y ne $x && [llength [t29::smooth $y]] == 1} "a planted voltage contribution: [t29::smooth $y]"
    return "no branch on a signal, no voltage contribution"
}

test bound_real_and_fault {
    set out [ok bound -view va -corner tt -temp 27 -codes {0 1 8 15}]
    set w [meas_value [R meas bound-va-tt-27.tsv] bound_pct]
    check {$w > 50 && $w <= 100 + $dineg::bench::agree_lslimit} "bound at tt 27 C: $w %"
    # the model's largest past the rails matches the files the bench wrote
    set d [R bound-va-tt-27]
    set fh [open $d/bound-va.dat]; set lines [lrange [split [string trim [read $fh]] \n] 1 end]; close $fh
    set m 0.0
    foreach l $lines { lassign $l c v1 v2 i1 i2; if {$c == 8} { set m [expr {max($m, abs($i1), abs($i2))}] } }
    set fh [open $d/bound-sch.dat]; set lines [lrange [split [string trim [read $fh]] \n] 1 end]; close $fh
    set t 0.0
    foreach l $lines { lassign $l c v1 v2 i1 i2; if {$c == 8} { set t [expr {max($t, abs($i1), abs($i2))}] } }
    set p8 [meas_value [R meas bound-va-tt-27.tsv] bound_pct_c8]
    check {abs($m / $t * 100 - $p8) < 1e-6} "code 8: files give [expr {$m / $t * 100}] %, the record $p8 %"
    # the planted fault: the drives unclipped past the rails and the composites uncapped
    set fd [R fault-va-unbounded]
    set mut [lindex [exec $::TCLSH [dineg::path faults va_unbounded.tcl] $fd] end]
    set out [fails {bound: the Verilog-A view carries more than the transistors can} -env [list DINEG_RUNS $fd/runs] \
        bound -view va -corner tt -temp 27 -codes {1 8} -model $mut]
    return [format "tt 27 C: worst %.1f %% (code 8 %.1f %%); the unbounded mutant fails: %s" $w $p8 [t29::errline $out]]
}

test va_large_faults_agree {
    # an expanding cubic term: the large-signal hold fails (R12 at the origin untouched)
    set fd [R fault-va-expands-agree]
    set mut [lindex [exec $::TCLSH [dineg::path faults va_expands.tcl] $fd] end]
    set out [fails {large-signal I-V: .* is beyond} -env [list DINEG_RUNS $fd/runs] agree -view va -corner tt -temp 27 -codes {1 8 15} -model $mut]
    check {![regexp {view agreement: R12 mismatch} $out]} "the cubic term moved R12 at the origin: $out"
    # the supply's bias branches at 3.5 I0: the supply hold fails
    set fd [R fault-va-supply-short]
    set mut [lindex [exec $::TCLSH [dineg::path faults va_supply_short.tcl] $fd] end]
    set out2 [fails {supply: the Verilog-A top's} -env [list DINEG_RUNS $fd/runs] agree -view va -corner tt -temp 27 -codes {1 8 15} -model $mut]
    check {![regexp {large-signal I-V|view agreement} $out2]} "the supply fault moved the port currents: $out2"
    return "cubic term: [t29::errline $out]\nsupply 3.5 I0: [t29::errline $out2]"
}
