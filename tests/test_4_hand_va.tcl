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
# A named parameter's default on the .subckt lines of the schematic, in SI units
proc cell_param {name} {
    set x [slurp [dineg::path cells negres_core negres_core.spice]]
    if {![regexp -nocase "\[\\s+\]$name=(\[0-9.eE+-\]+)(u?)" $x -> v u]} { error "no parameter $name in negres_core.spice" }
    return [expr {$u eq "u" ? $v * 1e-6 : $v}]
}
# A copy of the committed va_params.tsv with the lines matching glob replaced by what a command
# makes of them: it gets the line's fields and returns a list of rows (each a list of fields),
# none to drop the line.
proc params_variant {fname glob cmd} {
    set out {}
    foreach l [split [string trim [slurp [dineg::va::paramfile]]] \n] {
        if {![string match $glob $l]} { lappend out $l; continue }
        foreach row [{*}$cmd [split $l \t]] { lappend out [join $row \t] }
    }
    set f [R $fname]
    set fh [open $f w]; puts $fh [join $out \n]; close $fh
    return $f
}

test hand_and_vaparams_regenerate {
    # the committed hand.md and va_params.tsv must be what the netlist gives today
    file copy -force [dineg::path cells negres_core hand.md] [R hand.md]
    set out [ok hand -out [R hand.md]]
    check {[slurp [R hand.md]] eq [slurp [dineg::path cells negres_core hand.md]]} \
        "cells/negres_core/hand.md is stale: run 'make hand' (diff [R hand.md])"
    # the Verilog-A fit of one point (tt 27 C: op points, ac run, DC and edge sweeps, some three
    # minutes of one core; `make hand` refits all 15): its row and the table's header as committed
    ok vaparams -corners tt -temps 27 -out [R va_params.tsv]
    set mine [lmap l [split [string trim [slurp [R va_params.tsv]]] \n] {expr {[string match "tt\t-40\t*" $l] || [string match "tt\t125\t*" $l] ? [continue] : $l}}]
    set ours [lmap l [split [string trim [slurp [dineg::path cells negres_core va_params.tsv]]] \n] {
        expr {[string index $l 0] eq "#" || [string match "corner\t*" $l] || [string match "tt\t27\t*" $l] ? $l : [continue]}}]
    check {$mine eq $ours} "cells/negres_core/va_params.tsv is stale at tt 27 C: run 'make vaparams' (diff [R va_params.tsv])"
    # the law-fit K at tt 27 against design.md's hand value kn a/(a+1) W/L, kn = 280 uA/V^2
    # (design.md), a and W/L from the netlist
    set a [cell_param a]
    set khand [expr {280.0 * $a / ($a + 1) * [cell_param wb] / [cell_param lsc]}]
    set k [num_after $out {tt 27 C: K =}]
    check {abs($k / $khand - 1) <= 0.15} "law-fit K at tt 27 is $k uA/V^2, more than 15 % from the hand value $khand"
    # the fit's own account of R12 at every code, corner and temperature: held at 3 %, so the
    # agreement gate (5 %) keeps its margin; the worst is code 1 at ff 125 C (2.2 %), where the
    # follower of the quad has left its window (hand.md) and the effective-current law bends
    set w 0.0
    dict for {c byt} [dineg::va::params] {
        dict for {t r} $byt { set w [expr {max($w, abs([dict get $r fit_r12_maxerr]))}] }
    }
    check {$w <= 3.0} "the Verilog-A laws miss the op-point R12 by $w % somewhere (va_params.tsv, fit_r12_maxerr)"
    return [format "hand.md and va_params.tsv regenerate identically; K(tt 27) = %s uA/V^2 (hand %.0f); laws within %.2f %% of the op-point R12" $k $khand $w]
}

# The hand analysis against the op points it reads, recomputed here from the raw values, and the
# physics the tables must show (weak inversion at code 1, the tuning ratio, the hot collapse).
test hand_law_against_op {
    dineg::kit::require
    set ops [dineg::hand::ops {{tt 27} {ss 125}} {0 1 8 12 13 14 15}]
    set rep {}
    foreach pt {{tt 27} {ss 125}} {
        lassign $pt c t
        set o [dict get $ops $pt]
        set a [dineg::hand::analyse $o $t]
        set k [dict get $a k]
        # K is the least-squares gm_c^2 = 2 K ID over the strong codes: recompute it
        set num 0.0; set den 0.0
        foreach code [dict get $a strong] {
            set p [dict get $o $code]
            set gm [dineg::hand::gm_composite [dict get $p dev M1] [dict get $p dev M5]]
            set id [dict get $p dev M1 id]
            set num [expr {$num + $gm * $gm * $id}]; set den [expr {$den + 2 * $id * $id}]
        }
        check {abs($num / $den / $k - 1) < 0.02} "$pt: K [expr {$k * 1e6}] is not the fit of its strong codes ([expr {$num / $den * 1e6}])"
        foreach code {1 8 15} {
            set p [dict get $o $code]; set r [dict get $a rows $code]
            set r12 [expr {1.0 / [dict get $p g12]}]
            set i0 [expr {$code * [dineg::bench::ilsb $t ref]}]
            set idf [expr {([dict get $p dev M16 id] + [dict get $p dev M18 id]) / 2}]
            foreach {key i} [list errset $i0 errid $idf] {
                set e [expr {(-1.0 / sqrt(8 * $k * $i) / $r12 - 1) * 100}]
                check {abs($e - [dict get $r $key]) < 1e-6} "$pt code $code: $key [dict get $r $key] % against $e % from the op point"
            }
            set win [expr {[dict get $p vfa] - [dict get $p vsa] - [dict get $p dev M17 vds] - [dict get $p dev M16 vdsat]}]
            check {[dict get $r window] <= $win + 1e-12} "$pt code $code: FVF window [dict get $r window] above CF1's $win"
            check {abs([dict get $r sa] - [dict get $p vsa]) < 1e-12} "$pt code $code: SA"
        }
    }
    # tt 27: R12 at code 1 well above the square-root law (weak inversion), the top codes within
    # 8 % of it, and a tuning ratio near 5
    set a [dineg::hand::analyse [dict get $ops {tt 27}] 27]
    check {[dict get $a rows 1 errid] < -10} "tt 27 code 1: the law is only [dict get $a rows 1 errid] % off R12: no weak inversion?"
    foreach code {12 13 14 15} {
        check {abs([dict get $a rows $code errid]) < 8} "tt 27 code $code: law(IDf) [dict get $a rows $code errid] %"
    }
    set ratio [expr {[dict get $a rows 1 r12] / [dict get $a rows 15 r12]}]
    check {$ratio > 4 && $ratio < 6.5} "tt 27: tuning ratio $ratio"
    lappend rep [format "tt 27: code 1 law %+.1f %%, code 15 %+.1f %%, ratio %.2f" [dict get $a rows 1 errid] [dict get $a rows 15 errid] $ratio]
    # ss 125: the top codes collapse (SA near its floor, the PMOS sources out of saturation,
    # |R12| rising again from code 14; with the well's forward bias it no longer climbs back above
    # code 8's, as it did before issue 13), which the table must show
    set b [dineg::hand::analyse [dict get $ops {ss 125}] 125]
    set r15 [dict get $b rows 15]
    check {[dict get $r15 sa] < 0.05 && "M14" in [dict get $r15 offsat] && [dict get $r15 source] < 0} \
        "ss 125 code 15: SA [dict get $r15 sa], source margin [dict get $r15 source], out of saturation [dict get $r15 offsat]"
    check {abs([dict get $r15 r12]) > abs([dict get $b rows 14 r12])} "ss 125: |R12(15)| is not above |R12(14)|: no collapse"
    lappend rep [format "ss 125 code 15: SA %.0f mV, PMOS source margin %.0f mV, R12 %.1f k (code 8: %.1f k)" \
        [expr {[dict get $r15 sa] * 1e3}] [expr {[dict get $r15 source] * 1e3}] [expr {[dict get $r15 r12] / 1e3}] \
        [expr {[dict get $b rows 8 r12] / 1e3}]]
    return [join $rep "; "]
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
    # - the VA R12 against the model's DC law evaluated here from va_params.tsv (its slope over the
    #   bench's +-2 mV, dineg::va::r12_step): code 8 at tt 27,
    #   and the collapsed code 15 at ss 125
    foreach {c t code} {tt 27 8 ss 125 15} {
        set b [agree_block $out $c $t]
        check {[regexp "code +$code  R12 sch\\s+(\\S+) k\\s+va: port1\\s+(\\S+) %" $b -> rs e]} "no code $code line at $c $t:\n$b"
        set par [dict get [dineg::va::params] $c $t]
        # the Verilog-A top's I0: code x the bias model's I_LSB at this corner (bias_params.tsv)
        set i0 [expr {$code * [dineg::va::bias::ilsb [dineg::va::bias::row $c] $t]}]
        set rlaw [dineg::va::r12_step $par $i0 [dineg::kit::design vcm] [dineg::va::ut $t]]
        set rva [expr {$rs * 1e3 * (1 + $e / 100.0)}]
        check {abs($rva / $rlaw - 1) < 2e-3} "$c $t code $code: VA R12 ($rva) is not the model law's ($rlaw)"
    }
    # - the I-V mismatch against the curves the bench wrote
    set b [agree_block $out tt 27]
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

# The Verilog-A view's small signal against the transistors': the ac bench on both views at code 8,
# every corner and -40/27/125 C; |Z12| within dineg::va::aclimit (10 %) at 1, 10, 50 and 100 MHz
# and at the -3 dB edge (negres_core.va: the follower loop's tracking, the bootstrap MB1/MB2 as a
# feed-forward onto the source-tracking node and cboot, the mirror pole and its zero). The
# simulated view must be the law tcl/va.tcl fitted (yac), the fit's own account must hold too,
# and the check must fail just past its limit on each side (synthetic curves from tt 27 C's).
test va_ac_agreement {
    dineg::kit::require
    ok sweep -bench ac -views {sch va} -corners {tt ss ff sf fs} -temps {-40 27 125}
    set pars [dineg::va::params]
    set bad {}; set worst 0.0; set wat ""; set rows {}
    foreach c {tt ss ff sf fs} { foreach t {-40 27 125} {
        lassign [dineg::bench::ac_read [R ac-sch-$c-$t z12.dat]] fs zs
        lassign [dineg::bench::ac_read [R ac-va-$c-$t z12.dat]] fv zv
        check {$fs eq $fv} "$c $t C: the two views' ac sweeps are not on the same frequencies"
        # the simulated view is the law the fit used (up to 1 GHz, the fit's ac run)
        set zl [dineg::va::zac [dict get $pars $c $t] [expr {8 * [dineg::va::bias::ilsb [dineg::va::bias::row $c] $t]}] \
            [dineg::kit::design vcm] [dineg::va::ut $t] $fs]
        foreach f $fs a $zv b $zl {
            if {$f <= 1e9} { check {abs($b / $a - 1) < 1e-4} "$c $t C: the va view's |Z12| at [format %g $f] Hz ($a) is not its law's ($b)" }
        }
        foreach b [dineg::va::ac_check $fs $zs $zv] { lappend bad "$c $t C: $b" }
        foreach {w e} [dineg::va::ac_errors $fs $zs $zv] { if {abs($e) > abs($worst)} { set worst $e; set wat "$c $t C $w" } }
        set fa [dict get $pars $c $t fit_ac_maxerr]
        check {abs($fa) <= $dineg::va::aclimit} "$c $t C: the fit's own |Z12| error $fa % (va_params.tsv fit_ac_maxerr) is past the limit"
        if {"$c $t" in {{tt 27} {ss 125} {ff -40}}} {
            set r [format "%s %4s C:" $c $t]
            foreach f $dineg::va::acfreqs {
                append r [format " %g MHz %.2f/%.2f k" [expr {$f / 1e6}] [expr {[dineg::bench::ac_at $fs $zs $f] / 1e3}] [expr {[dineg::bench::ac_at $fs $zv $f] / 1e3}]]
            }
            append r [format ", edge %.0f/%.0f MHz (sch/va)" [expr {[dict get [dineg::bench::ac_edge $fs $zs 1e5] f3db] / 1e6}] \
                [expr {[dict get [dineg::bench::ac_edge $fs $zv 1e5] f3db] / 1e6}]]
            lappend rows $r
        }
    } }
    check {![llength $bad]} "the va view's |Z12| misses the transistors' by more than $dineg::va::aclimit %:\n[join $bad \n]"
    # synthetic curves from tt 27 C's transistor curve, just past and just inside the limit on
    # each side: |Z12| scaled over 40..60 MHz (only the 50 MHz point moves), and the curve
    # stretched in frequency (the edge moves by the factor, the flat points by little)
    lassign [dineg::bench::ac_read [R ac-sch-tt-27 z12.dat]] fs zs
    set f0 [lindex $fs 0]; set f1 [lindex $fs end]
    foreach {k fails} {1.101 1 0.899 1 1.099 0 0.901 0} {
        set zm [lmap f $fs z $zs {expr {$f >= 40e6 && $f <= 60e6 ? $z * $k : $z}}]
        set b [dineg::va::ac_check $fs $zs $zm]
        set e [dict get [dineg::va::ac_errors $fs $zs $zm] "50 MHz"]
        check {abs(abs($e) - abs($k - 1) * 100) < 1e-6} "|Z12| x $k over 40..60 MHz: the 50 MHz error is $e %"
        if {$fails} {
            check {[llength $b] == 1 && [string match "50 MHz *" [lindex $b 0]]} "|Z12| x $k at 50 MHz: expected a failure naming 50 MHz only, got '[join $b {; }]'"
        } else {
            check {![llength $b]} "|Z12| x $k at 50 MHz (inside the limit) failed: [join $b {; }]"
        }
    }
    foreach {k fails} {1.102 1 0.898 1 1.098 0 0.902 0} {
        set zm [lmap f $fs {dineg::bench::ac_at $fs $zs [expr {min(max($f / $k, $f0), $f1)}]}]
        set b [dineg::va::ac_check $fs $zs $zm]
        set e [dict get [dineg::va::ac_errors $fs $zs $zm] "-3 dB edge"]
        check {abs($e - ($k - 1) * 100) < 0.05} "curve stretched x $k: the edge moved by $e %"
        if {$fails} {
            check {[llength $b] == 1 && [string match "-3 dB edge *" [lindex $b 0]]} "curve stretched x $k: expected a failure naming the edge only, got '[join $b {; }]'"
        } else {
            check {![llength $b]} "curve stretched x $k (edge inside the limit) failed: [join $b {; }]"
        }
    }
    # a view whose |Z12| never falls 3 dB within the sweep fails at the edge
    set b [dineg::va::ac_check $fs $zs [lrepeat [llength $fs] [lindex $zs 0]]]
    check {[llength $b] && [string match -nocase "-3 dB edge *inf*" [lindex $b end]]} "a flat |Z12| passed the edge check: '[join $b {; }]'"
    return "worst [format %+.1f $worst] % at $wat (limit $dineg::va::aclimit %)\n|Z12| sch/va at code 8:\n[join $rows \n]"
}

test fault_m1_a_halved_agreement {
    set d [R fault-a-halved]
    set msg [exec $::TCLSH [dineg::path faults m1_a_halved.tcl] $d 2>@1]
    # its own run root: the mutant's record must not stand for the schematic's
    set out [fails {view agreement: R12 mismatch} -env [list DINEG_RUNS $d/runs] agree -view va -corner tt -temp 27 -cell $d/mutant.spice]
    check {[regexp {code  8 [^\n]*port1\s+(\S+) %\s+port2\s+(\S+) %\s+diff\s+(\S+) %} $out -> p1 p2 df]} "no code 8 line:\n$out"
    # C1 (M1 over M5) feeds port 1 only, through the mirror M9/M10: port 1 moves, port 2 does
    # not, and the differential R12 sees about half of port 1's error
    check {abs($p1) > 5.0 && abs($p2) < 2.0 && abs($df) > 0.3 * abs($p1) && abs($df) < 0.7 * abs($p1)} \
        "a halved: port 1 $p1 %, port 2 $p2 %, diff $df % at code 8"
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

# The supply the I-V bench reports against the branches of the op point: I0 (M13, drawn out of
# IBIAS), the PMOS sources and bias copy M14, M15, M27, the level shifters M22, M23 (drains on
# VDD) and the mirrors M9-M12.
test supply_against_branches {
    dineg::kit::require
    # the core alone: its supply against the sum of its branches from the op bench
    # codes 1 8 15 (the I-V bench's own set)
    set out [ok iv -view sch -corner tt -temp 27 -codes {1 8 15} -dut core]
    set ops [dineg::hand::op tt 27 {8 15}]
    set rep {}
    foreach c {8 15} {
        check {[regexp "code +$c +R12 \[^\n\]*supply +(\[0-9.\]+) uA" $out -> isup]} "no supply at code $c:\n$out"
        set isup [expr {$isup * 1e-6}]
        dict set core $c $isup
        set d [dict get $ops $c dev]
        set i0 [dict get $d M13 id]
        set src 0.0; foreach m {M14 M15 M27 M22 M23 M28} { set src [expr {$src + [dict get $d $m id]}] }
        set pm 0.0; foreach m {M9 M10 M11 M12} { set pm [expr {$pm + [dict get $d $m id]}] }
        set sum [expr {$i0 + $src + $pm}]
        check {abs($isup / $sum - 1) <= 0.01} "code $c: supply [expr {$isup * 1e6}] uA against the branches [expr {$sum * 1e6}] uA"
        # the check is tight enough to tell a missing branch group and a factor 2
        foreach {alt what} [list [expr {$i0 + $pm}] "I0 + mirrors" [expr {$i0 + $src}] "I0 + sources and shifters" \
            [expr {$sum - [dict get $d M22 id] - [dict get $d M23 id]}] "without the level shifters" \
            [expr {$src + $pm}] "without I0" [expr {2 * $sum}] "2x"] {
            check {abs($isup / $alt - 1) > 0.01} "code $c: supply also matches $what: the check cannot tell it"
        }
        lappend rep [format "core code %d: %.2f uA (iv) vs %.2f uA (M13 + M14, M15, M27, M22, M23, M28 + M9..M12)" $c [expr {$isup * 1e6}] [expr {$sum * 1e6}]]
    }
    # the top cell: its supply is the sum of the blocks' (each block's own VDD probe), the core's
    # part is the core alone's at the same code (the top's I0 is the reference's, within 1 % of
    # the design law at 27 C), and the reference's is the sum of its own branches at 27 C
    set out [ok iv -view sch -corner tt -temp 27 -codes {1 8 15}]
    foreach c {8 15} {
        check {[regexp "code +$c +R12 \[^\n\]*supply +(\[0-9.\]+) uA \\(core (\[0-9.\]+), ref (\[0-9.\]+), dac (\[0-9.\]+)\\)" $out -> tot co re da]} \
            "no supply split at code $c:\n$out"
        check {abs(($co + $re + $da) / $tot - 1) < 1e-3} "code $c: the blocks' supplies $co + $re + $da uA are not the total $tot uA"
        check {abs($co * 1e-6 / [dict get $core $c] - 1) < 0.01} "code $c: the top's core supply $co uA is not the core alone's [expr {[dict get $core $c] * 1e6}] uA"
        check {abs(($co + $re) / $tot - 1) > 0.01 && abs($co / $tot - 1) > 0.01} "code $c: the split cannot tell a missing block"
        lappend rep [format "top code %d: %.2f uA = core %.2f + ref %.2f + dac %.2f" $c $tot $co $re $da]
    }
    return [join $rep "; "]
}

# A deck with the VA view twice: pin-driven (I0 drawn out of IBIAS by the bench source, as the
# cell asks) and with code=8 as an instance parameter (its IBIAS pin fed nothing). R12 of each
# from a +-4 mV sweep; the pin-driven one also against the law from va_params.tsv.
test va_code_parameter {
    dineg::kit::require
    set d [R va-code8]
    file delete -force $d; file mkdir $d
    set v [dineg::va::dut $d tt]
    set fh [open [dineg::kit::path libs.tech/ngspice/.spiceinit]]; set init [read $fh]; close $fh
    set fh [open $d/.spiceinit w]; puts $fh $init\n[dict get $v spiceinit]; close $fh
    set pin [dict get $v dut]
    regsub {^Ndut V1 V2 IB} $pin {Ncode Va Vb IBc} par
    set i8 [expr {8 * [dineg::kit::design ilsb]}]
    set deck [join [list "* VA view: pin-driven against code=8" [dict get $v include] ".temp 27" \
        $pin "$par code=8" "VDD VDD 0 1.2" "IB IB 0 $i8" "IBc IBc 0 0" "Vcm CM 0 0.6" "Vd D 0 0" \
        "E1 V1 CM D 0 0.5" "E2 V2 CM D 0 -0.5" "E3 Va CM D 0 0.5" "E4 Vb CM D 0 -0.5" \
        ".control" "set num_threads=1" "set numdgt=10" "dc Vd -0.004 0.004 0.002" \
        "let ga=deriv(-i(E1))" "let gb=deriv(-i(E3))" "meas dc g1 find ga at=0" "meas dc g2 find gb at=0" \
        "let vib=v(IB)" "let vibc=vib\[2\]" {echo "@@RES vib $&vibc"} \
        {echo "@@RES gpin $&g1"} {echo "@@RES gcode $&g2"} {echo "@@END"} ".endc" ".end"] \n]
    set fh [open $d/code8.sp w]; puts $fh $deck; close $fh
    set res [dineg::sim::parse [lindex [dineg::hand::run_decks [list $d/code8.sp] 1] 0] {gpin gcode vib} $d/code8.sp]
    set rp [expr {1.0 / [dict get $res gpin]}]; set rc [expr {1.0 / [dict get $res gcode]}]
    check {$rp < 0 && abs($rc / $rp - 1) < 1e-4} "R12 with code=8 ($rc) is not the pin-driven one ($rp)"
    set par [dict get [dineg::va::params] tt 27]
    set rlaw [dineg::va::r12_step $par $i8 0.6 [dineg::va::ut 27]]
    check {abs($rp / $rlaw - 1) < 2e-3} "pin-driven R12 $rp against the law's $rlaw"
    # I0 drawn out of IBIAS: the pin sits below VDD by rbias I0, as the cell's PMOS diode
    set vib [dict get $res vib]
    check {abs((1.2 - $vib) / ([dict get $par rbias] * $i8) - 1) < 1e-3} "V(IBIAS) $vib is not VDD - rbias I0"
    return [format "R12 pin-driven %.2f ohm, code=8 %.2f ohm, law %.2f ohm; V(IBIAS) %.3f V" $rp $rc $rlaw $vib]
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
    set f [params_variant va_params_nofs.tsv "fs\t*" {apply {{f} {list}}}]
    set st [catch {dineg::va::dut [R va-bad] fs $f} msg]
    check {$st && [string match "*unknown corner 'fs'*" $msg]} "corner fs missing from the parameters: $msg"
    fails {unknown corner 'zz'} agree -view va -corner zz
    fails {use -view va} agree -view sch
    # malformed parameter files, each named with its line: a corner short of a temperature, a
    # field that is no number, a missing field, a value the model's range refuses, a row twice,
    # a temperature the model does not interpolate over, a wrong header
    set cases [list \
        nott125.tsv "tt\t125\t*" {apply {{f} {list}}} "*corner tt has no row at 125 C*" \
        notnum.tsv "ss\t27\t*" {apply {{f} {list [lreplace $f 4 4 abc]}}} "*:*g0 'abc' is not a finite number*" \
        nan.tsv "ss\t27\t*" {apply {{f} {set i [expr {2 + [lsearch $dineg::va::cols k]}]; list [lreplace $f $i $i nan]}}} "*:*k 'nan' is not a finite number*" \
        short.tsv "ff\t-40\t*" {apply {{f} {list [lrange $f 0 end-1]}}} "*:* fields, expected *" \
        negk.tsv "sf\t125\t*" {apply {{f} {set i [expr {2 + [lsearch $dineg::va::cols k]}]; list [lreplace $f $i $i -1e-4]}}} "*:*k -1e-4 is out of the model's range*" \
        kboot.tsv "sf\t27\t*" {apply {{f} {list [lreplace $f [expr {2 + [lsearch $dineg::va::cols kboot]}] [expr {2 + [lsearch $dineg::va::cols kboot]}] 1.5]}}} "*:*kboot 1.5 is out of the model's range (-1..1)*" \
        twice.tsv "fs\t27\t*" {apply {{f} {list $f $f}}} "*a second row for corner fs at 27 C*" \
        temp.tsv "fs\t27\t*" {apply {{f} {list [lreplace $f 1 1 85]}}} "*fs at 85 C: the model interpolates between*" \
        header.tsv "corner\t*" {apply {{f} {list [lreplace $f 3 3 ileek]}}} "*header * is not *"]
    set rep {}
    foreach {fname glob cmd pat} $cases {
        set f [params_variant $fname $glob $cmd]
        set st [catch {dineg::va::card tt $f} msg]
        check {$st && [string match $pat $msg]} "$fname: expected an error like '$pat', got: $msg"
        lappend rep $fname
    }
    return "openvaf missing, unknown corners and malformed parameter files named ([join $rep {, }])"
}
