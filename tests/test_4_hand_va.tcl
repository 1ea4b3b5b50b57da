# Hand analysis from op points, the Verilog-A view and the agreement of the views.

# The first number after a pattern in a text, or an error naming the pattern.
proc num_after {text pattern} {
    if {![regexp -- "$pattern\\s*(\[-+\]?\[0-9.\]+(?:\[eE\]\[-+\]?\[0-9\]+)?)" $text -> v]} {
        error "no number after '$pattern' in:\n$text"
    }
    return $v
}
proc slurp {f} { set fh [open $f]; set x [read $fh]; close $fh; return $x }
# The lines of one point in a sweep of the agreement bench.
proc agree_block {out corner temp} {
    set i [string first "against the schematic, $corner $temp C:" $out]
    if {$i < 0} { error "no agreement output for $corner $temp C" }
    set j [string first "Agreement va" $out $i]
    return [string range $out $i [expr {$j < 0 ? "end" : $j - 1}]]
}

test hand_and_vaparams_regenerate {
    # the committed hand.md and va_params.tsv must be what the netlist gives today
    file copy -force [dineg::path cells negres_core hand.md] [R hand.md]
    set out [ok hand -out [R hand.md]]
    check {[slurp [R hand.md]] eq [slurp [dineg::path cells negres_core hand.md]]} \
        "cells/negres_core/hand.md is stale: run 'make hand' (diff [R hand.md])"
    ok vaparams -out [R va_params.tsv]
    check {[slurp [R va_params.tsv]] eq [slurp [dineg::path cells negres_core va_params.tsv]]} \
        "cells/negres_core/va_params.tsv is stale: run 'make vaparams' (diff [R va_params.tsv])"
    # the law-fit K at tt 27 against design.md's hand value kn a/(a+1) W/L = 300*0.8*1.5 = 360,
    # measured 349 there: ~350 uA/V^2
    set k [num_after $out {tt 27 C: K =}]
    check {abs($k / 350.0 - 1) <= 0.15} "law-fit K at tt 27 is $k uA/V^2, more than 15 % from design.md's 350"
    return "hand.md and va_params.tsv regenerate identically; K(tt 27) = $k uA/V^2 (design.md 350)"
}

test agreement_sweep {
    dineg::kit::require
    set out [ok sweep -bench agree -views va -corners {tt ss ff sf fs} -temps {-40 27 125}]
    set rep {}; set worst 0.0; set wat ""
    foreach c {tt ss ff sf fs} { foreach t {-40 27 125} {
        set b [agree_block $out $c $t]
        check {[regexp {worst R12 mismatch ([-+0-9.]+) % at (code \d+ port \d)} $b -> w at]} "no worst line at $c $t C:\n$b"
        dict lappend byc $c [list $w "$t C $at"]
        if {abs($w) > abs($worst)} { set worst $w; set wat "$c $t C $at" }
    } }
    check {[dict size $byc] == 5 && [llength [concat {*}[dict values $byc]]] == 15} "not 15 points in the sweep output:\n$out"
    dict for {c l} $byc {
        set m [lindex [lsort -real -decreasing -index 0 [lmap x $l {list [expr {abs([lindex $x 0])}] {*}$x}]] 0]
        lappend rep [format "%s worst %+.2f %% (%s)" $c [lindex $m 1] [lindex $m 2]]
    }
    check {abs($worst) <= 5.0} "worst agreement $worst % at $wat"
    # the figures the bench reports, against independent numbers:
    # - the transistors' R12 at code 8 against the op bench's (another deck, a +-4 mV sweep)
    set b [agree_block $out tt 27]
    check {[regexp {code  8  R12 sch\s+(\S+) k\s+va: port1\s+(\S+) %} $b -> rs8 e8]} "no code 8 line at tt 27:\n$b"
    set hand [dineg::hand::op tt 27 {8}]
    set rop [dict get $hand 8 r12]
    check {abs($rs8 * 1e3 / $rop - 1) < 1e-3} "agree's transistor R12 at code 8 ($rs8 k) differs from the op bench's ([expr {$rop / 1e3}] k)"
    # - the VA R12 at code 8 against the model's laws evaluated here from va_params.tsv
    set par [dict get [dineg::va::params] tt 27]
    set ut [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set rlaw [expr {-1.0 / [dineg::va::law_gm $par [dineg::va::law_i0e $par [expr {8 * 1.5e-6}]] $ut]}]
    set rva [expr {$rs8 * 1e3 * (1 + $e8 / 100.0)}]
    check {abs($rva / $rlaw - 1) < 2e-3} "VA R12 at code 8 ($rva) is not the model law's ($rlaw)"
    # - the I-V mismatch against the curves the bench wrote
    set d [R agree-va-tt-27]
    set s [split [string trim [slurp $d/iv_sch.dat]] \n]; set v [split [string trim [slurp $d/iv_va.dat]] \n]
    check {[lindex $s 0] eq [join [concat vd [lmap c {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {string cat i1_c $c}]] \t]} "iv_sch.dat header: [lindex $s 0]"
    check {[llength $s] == 252 && [llength $v] == 252} "iv dat files must hold 251 points (+-250 mV, 2 mV)"
    set fs15 0.0; set m15 0.0
    foreach rs [lrange $s 1 end] { set fs15 [expr {max($fs15, abs([lindex $rs 16]))}] }
    foreach rs [lrange $s 1 end] rv [lrange $v 1 end] { set m15 [expr {max($m15, abs([lindex $rv 16] - [lindex $rs 16]) / $fs15 * 100)}] }
    set ivw [num_after $b {worst I-V mismatch}]
    check {$m15 <= $ivw + 1e-6 && $m15 > 0.1} "I-V mismatch at code 15 from the files ($m15 %) exceeds the reported worst ($ivw %)"
    return "worst [format %+.2f $worst] % at $wat\n[join $rep \n]"
}

test fault_m1_a_halved_agreement {
    set d [R fault-a-halved]
    set msg [exec $::TCLSH [dineg::path faults m1_a_halved.tcl] $d 2>@1]
    # its own run root: the mutant's record must not stand for the schematic's
    set out [fails {view agreement: R12 mismatch} -env [list DINEG_RUNS $d/runs] agree -view va -corner tt -temp 27 -cell $d/mutant.spice]
    check {[regexp {code  8 [^\n]*port1\s+(\S+) %\s+port2\s+(\S+) %\s+diff\s+(\S+) %} $out -> p1 p2 df]} "no code 8 line:\n$out"
    check {abs($p1) > 5.0 && abs($p2) < 2.0 && abs($df) < 5.0} "a halved: port 1 $p1 %, port 2 $p2 %, diff $df % at code 8"
    regexp {worst R12 mismatch (\S+) % at ([^;]+);} $out -> w at
    return "$msg\nworst $w % at $at; code 8: port 1 $p1 %, port 2 $p2 %, differential $df %"
}

test agreement_gate_edges {
    dineg::spec::load [dineg::path spec spec.tsv]
    foreach {v want} {5.01 0 -5.01 0 4.99 1 -4.99 1 0 1} {
        check {[dineg::bench::agree_gate $v] == $want} "gate at $v % gave [dineg::bench::agree_gate $v], expected $want"
    }
    return "+5.01 % and -5.01 % fail, +4.99 % and -4.99 % pass"
}

test supply_against_branches {
    dineg::kit::require
    set out [ok iv -view sch -corner tt -temp 27 -codes {8 15}]
    set ops [dineg::hand::op tt 27 {8 15}]
    set rep {}
    foreach c {8 15} {
        regexp "code +$c +R12 \[^\n\]*supply +(\[0-9.\]+) uA" $out -> isup
        set isup [expr {$isup * 1e-6}]
        set i0 [expr {$c * 1.5e-6}]
        set pm 0.0
        foreach m {M9 M10 M11 M12} { set pm [expr {$pm + [dict get $ops $c dev $m id]}] }
        set sum [expr {$i0 + $pm}]
        check {abs($isup / $sum - 1) <= 0.01} "code $c: supply [expr {$isup * 1e6}] uA against I0 + PMOS [expr {$sum * 1e6}] uA"
        # the check is tight enough to tell a factor 2 on the branches and a wrong sign
        foreach {alt what} [list [expr {$i0 + 2 * $pm}] "I0 + 2 PMOS" [expr {$i0 - $pm}] "I0 - PMOS" [expr {2 * $sum}] "2x"] {
            check {abs($isup / $alt - 1) > 0.01} "code $c: supply also matches $what: the check cannot tell it"
        }
        lappend rep [format "code %d: %.2f uA (iv) vs %.2f uA (I0 + M9..M12)" $c [expr {$isup * 1e6}] [expr {$sum * 1e6}]]
    }
    return [join $rep "; "]
}

# A deck with the VA view twice: pin-driven (I0 from the bench source) and with code=8 as an
# instance parameter (its IBIAS pin fed nothing). R12 of each from a +-4 mV sweep.
test va_code_parameter {
    dineg::kit::require
    set d [R va-code8]
    file delete -force $d; file mkdir $d
    set v [dineg::va::dut $d tt]
    set fh [open [dineg::kit::path libs.tech/ngspice/.spiceinit]]; set init [read $fh]; close $fh
    set fh [open $d/.spiceinit w]; puts $fh $init\n[dict get $v spiceinit]; close $fh
    set pin [dict get $v dut]
    regsub {^Ndut V1 V2 IB} $pin {Ncode Va Vb IBc} par
    set deck [join [list "* VA view: pin-driven against code=8" [dict get $v include] ".temp 27" \
        $pin "$par code=8" "VDD VDD 0 1.2" "IB VDD IB 12u" "IBc VDD IBc 0" "Vcm CM 0 0.6" "Vd D 0 0" \
        "E1 V1 CM D 0 0.5" "E2 V2 CM D 0 -0.5" "E3 Va CM D 0 0.5" "E4 Vb CM D 0 -0.5" \
        ".control" "set num_threads=1" "set numdgt=10" "dc Vd -0.004 0.004 0.002" \
        "let ga=deriv(-i(E1))" "let gb=deriv(-i(E3))" "meas dc g1 find ga at=0" "meas dc g2 find gb at=0" \
        {echo "@@RES gpin $&g1"} {echo "@@RES gcode $&g2"} {echo "@@END"} ".endc" ".end"] \n]
    set fh [open $d/code8.sp w]; puts $fh $deck; close $fh
    set res [dineg::sim::parse [lindex [dineg::hand::run_decks [list $d/code8.sp] 1] 0] {gpin gcode} $d/code8.sp]
    set rp [expr {1.0 / [dict get $res gpin]}]; set rc [expr {1.0 / [dict get $res gcode]}]
    check {$rp < 0 && abs($rc / $rp - 1) < 1e-4} "R12 with code=8 ($rc) is not the pin-driven one ($rp)"
    return [format "R12 pin-driven %.2f ohm, code=8 %.2f ohm" $rp $rc]
}

test va_bad_input {
    # openvaf off the PATH (ngspice kept): the va view names it, and writes no record
    set bin [R nobin]; file mkdir $bin
    file link -symbolic $bin/ngspice [lindex [auto_execok ngspice] 0]
    fails {tool .openvaf. is missing} -env [list PATH $bin:/usr/bin:/bin DINEG_RUNS [R novaf]] agree -view va -corner tt -temp 27
    check {![llength [glob -nocomplain [R novaf meas *]]]} "a record was written without openvaf"
    # a corner the model has no parameters for
    set st [catch {dineg::va::dut [R va-bad] zz} msg]
    check {$st && [string match "*unknown corner 'zz'*" $msg]} "unknown corner zz: $msg"
    set fh [open [R va_params_nofs.tsv] w]
    foreach l [split [string trim [slurp [dineg::va::paramfile]]] \n] { if {![string match "fs\t*" $l]} { puts $fh $l } }
    close $fh
    set st [catch {dineg::va::dut [R va-bad] fs [R va_params_nofs.tsv]} msg]
    check {$st && [string match "*unknown corner 'fs'*" $msg]} "corner fs missing from the parameters: $msg"
    fails {unknown corner 'zz'} agree -view va -corner zz
    fails {use -view va} agree -view sch
    return "openvaf missing and unknown corners named"
}
