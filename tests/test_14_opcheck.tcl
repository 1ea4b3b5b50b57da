# The operating-point uniqueness of the top (tcl/bench_opcheck.tcl): per code a fresh op, the walks
# from code 0 and from code 15 and the end of a power-up agree within 0.1 %. Bad input refused by
# name with nothing written, the disagreement and its gate on each side of the limit and of the
# 1 nA floor, a planted second state (the reference's start-up removed) that fails the check where
# the power-up stays off, and every named corner x -40/27/125 C passing.

# Refused before anything is written.
test oc_bad_input {
    set before [run_files opcheck]
    fails {code '16' is out of range: a 4-bit DAC code is an integer in 0..15} opcheck -codes 16
    fails {code 'x' is out of range} opcheck -codes {0 x}
    fails {no DAC code given} opcheck -codes {}
    fails {unknown option '-code'} opcheck -code 3
    fails {opcheck: view 'va': the Verilog-A bias has one state} opcheck -view va
    fails {opcheck: the operating points checked are the top cell's} opcheck -dut core
    fails {unknown corner 'xx'} opcheck -corner xx
    fails {reference netlist '[^']*nosuch.spice' \(-ref\) is not readable} opcheck -ref [R nosuch.spice]
    # a -ref that is not a reference: the core's netlist
    fails {reference netlist '[^']*negres_core.spice' \(-ref\) has no subckt ref_dvbe} opcheck -ref [dineg::path cells negres_core negres_core.spice]
    fails {unknown corner 'xx'} sweep -bench opcheck -views sch -corners xx
    check {[run_files opcheck] eq $before} "a refused run left or touched a record or run folder: [dict keys [run_files opcheck]] (before: [dict keys $before])"
    return "-codes 16 / x / none, -code, -view va, -dut core, unknown corner, unreadable -ref, a -ref without ref_dvbe refused; nothing written"
}

# The disagreement against the fresh op, relative above 1 uA and absolute (1 nA floor) below it,
# and the gate on each side of 0.1 %.
test oc_gate_edges {
    set cases {
        {1.0009e-6 1e-6 1}  {1.0011e-6 1e-6 0}  {4.9951e-6 5e-6 1}  {4.9949e-6 5e-6 0}
        {0.9e-9 0 1}        {1.1e-9 0 0}        {74.4e-9 75.3e-9 1} {74.4e-9 75.5e-9 0}
        {7e-13 5e-10 1}     {0.3832e-6 0.3840e-6 1} {0.3832e-6 0.3845e-6 0}
    }
    set rep {}
    foreach k $cases {
        lassign $k x xf want
        set d [dineg::bench::opcheck_disagreement $x $xf]
        check {[dineg::bench::opcheck_gate $d] == $want} "x $x against $xf: disagreement $d %, gate [dineg::bench::opcheck_gate $d], expected $want"
        lappend rep [format "%g/%g %.3f %%" $x $xf $d]
    }
    check {[dineg::bench::opcheck_gate 0.1] == 1} "0.1 % failed the gate"
    foreach bad {nan x} {
        set e [catch {dineg::bench::opcheck_disagreement $bad 1e-6} msg]
        check {$e && [string match "*not a number*" $msg]} "'$bad': [expr {$e ? $msg : "passed"}]"
    }
    return "gate at 0.1 %, 1 nA below 1 uA: [join $rep {, }]"
}

# The planted second state: the reference without its start-up circuit (faults/ref_startup_removed.tcl)
# has its zero-current state besides the running one. Every op and both walks find it running (an
# op from zero converges there through gmin stepping, and the walks start from the ops), the
# power-up from 0 V stays off at ss -40 C: the check fails there naming the code, the power-up and
# the quantity, after it has filed the figure as a mutant's. (Swept over all 15 points the mutant
# fails at every one: at -40 and 27 C and at ss 125 C the power-up leaves the reference off; at tt,
# ff, sf, fs 125 C leakage starts it, slower than the 10 us power-up, which the message names
# still moving.)
test oc_fault_startup_removed {
    dineg::kit::require
    set d [R fault-ref-startup-removed]
    set msg [exec $::TCLSH [dineg::path faults ref_startup_removed.tcl] $d 2>@1]
    check {[regexp {: (\S+ref_dvbe_nostart\.spice)$} [string trim $msg] -> mut]} "the fault printed no netlist: $msg"
    # the mutant is the cell less the six start-up devices
    set fh [open [dineg::top::block_file ref_dvbe]]; set cell [split [read $fh] \n]; close $fh
    set fh [open $mut]; set m [split [read $fh] \n]; close $fh
    set gone [lmap l $cell {expr {$l in $m ? [continue] : [lindex $l 0]}}]
    check {[lsort $gone] eq [lsort {XMSP XMPS XMNS XMSN XMST XMST2}]} "the mutant lost [join $gone {, }]"
    set out [fails {the top has more than one operating point at sch ss -40 C: code [0-9]+, power-up, (isup_ref|i0|isup_dac|isup_core) [-0-9.e+]+ uA against [0-9.e+-]+ uA from the fresh op \([0-9.e+]+ % off, limit 0.1 %} \
        opcheck -corner ss -temp -40 -ref $mut]
    regexp {error: (opcheck: [^\n]*)} $out -> why
    set w [meas_value [R meas-mutant opcheck-sch-ss--40-mutant.tsv] op_unique_worst]
    check {$w > 50} "mutant at ss -40 C: worst disagreement $w %, the reference off should be ~100 %"
    check {![file exists [R meas opcheck-sch-ss--40-mutant.tsv]] && ![file exists [R meas opcheck-sch-ss--40.tsv]]} "a mutant filed under runs/meas"
    # the power-up's reference supply is off, the fresh op's on, at every code
    set fh [open [R opcheck-sch-ss--40-mutant opcheck.tsv]]; set rows [split [read $fh] \n]; close $fh
    set off 0
    foreach r $rows {
        lassign [split $r \t] c q mth v
        if {$q eq "isup_ref" && $mth eq "power" && $v < 1e-9} { incr off }
    }
    check {$off == 16} "the power-up left the mutant reference off at $off of 16 codes"
    return "XMSP XMPS XMNS XMSN XMST XMST2 removed: ss -40 C fails (worst [format %.1f $w] %), the power-up leaves the reference off at all 16 codes\n$why"
}

# Every named corner at -40/27/125 C: every code within 0.1 % by every method, each record the worst
# of its table (read back), and the table complete (16 codes x 4 quantities x 4 methods).
test oc_corners_temps {
    dineg::kit::require
    set out [ok sweep -bench opcheck -views sch]
    regexp {sweep opcheck: [^\n]*} $out line
    set rows {}; set worst {0 ""}
    foreach c [dineg::kit::corner_names] {
        foreach t {-40 27 125} {
            set w [meas_value [R meas opcheck-sch-$c-$t.tsv] op_unique_worst]
            check {$w <= 0.1} "$c $t C: worst disagreement $w %"
            set fh [open [R opcheck-sch-$c-$t opcheck.tsv]]; set tab [lrange [split [string trim [read $fh]] \n] 2 end]; close $fh
            check {[llength $tab] == 16 * 4 * 4} "$c $t C: [llength $tab] rows in opcheck.tsv, expected 256"
            set m 0.0
            foreach r $tab { set m [expr {max($m, [lindex [split $r \t] 5])}] }
            check {abs($m - $w) <= 1e-5 * max($w, 1e-9)} "$c $t C: record $w %, table's worst $m %"
            if {$w >= [lindex $worst 0]} { set worst [list $w "$c $t C"] }
            regexp "op uniqueness sch $c $t C, \[^\n\]* in (\[0-9.\]+) s: worst" $out -> secs
            lappend rows [format "%-3s %4s C: worst %.2e %% (%s s)" $c $t $w $secs]
        }
    }
    return "$line\n[join $rows \n]\nworst [format %.2e [lindex $worst 0]] % at [lindex $worst 1] (limit 0.1 %)"
}
