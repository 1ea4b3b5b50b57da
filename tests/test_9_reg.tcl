# The tuning register tune_reg (cells/tune_reg): its stand-alone Icarus test and the planted RTL
# bug it must catch; the serial words the flow takes; the co-simulation's guards (a library that
# does not load, a port order Verilator changed, outputs that never move, bridges without
# levels); the benches through the register (R12 after a serial load against the I-V bench's
# records, a code change under a 1 MHz signal, the agreement with the Verilog-A view given each
# word's code) and the fault of a code bit stuck at zero at the register's output.

namespace eval regtest {
    variable all16 {0000 0001 0010 0011 0100 0101 0110 0111 1000 1001 1010 1011 1100 1101 1110 1111}
}

# A record of a meas file, or an error naming it.
proc regtest::rec {file id} {
    if {![file readable $file]} { error "$file is missing" }
    set fh [open $file]; set x [read $fh]; close $fh
    if {![regexp -line "^$id\t(\\S+)\t" $x -> v]} { error "$file has no record $id" }
    return $v
}

test reg_test_icarus {
    set out [ok regtest]
    check {[regexp {reg-test: (\d+) checks pass} $out -> n] && $n >= 30} "reg-test did not report its checks:\n$out"
    foreach k {"code readback" "power-up reset" "SCLK with LOAD low" "short word" "reset mid-word"} {
        check {[string first $k $out] >= 0} "reg-test ran no '$k' check:\n$out"
    }
    return [string trim $out]
}

test reg_test_planted_bug {
    # the outputs reversed in the RTL: the testbench must fail, naming readbacks
    set d [R fault-reg-reversed]
    set msg [exec $::TCLSH [dineg::path faults reg_bits_reversed.tcl] $d 2>@1]
    set out [fails {reg-test: [0-9]+ of [0-9]+ checks failed} regtest -rtl $d/tune_reg.v -dir $d/regtest]
    check {[regexp {CHECK code readback FAIL: B3..B0 = 0001, expected 1000} $out]} "the mirrored code 8 is not named:\n$out"
    # the checker of the testbench's output: a run that stopped early, one that counts wrong, one
    # short of the codes or of a kind of check, one with a failure, each refused by name
    set okline "CHECK code readback ok: B3..B0 = 0000"
    set full [concat [lrepeat 16 $okline] [list "CHECK power-up reset ok" "CHECK SCLK with LOAD low ok" "CHECK short word ok" "CHECK reset mid-word ok"]]
    set cases [list \
        [join $full \n] "*did not finish*" \
        [join [concat $full [list "TB DONE 21 checks, 0 failures"]] \n] "*counts 21 checks but printed 20*" \
        [join [concat [lrange $full 1 end] [list "TB DONE 19 checks, 0 failures"]] \n] "*15 codes read back, not all 16*" \
        [join [concat [lrange $full 0 end-1] [list "TB DONE 19 checks, 0 failures"]] \n] "*no 'reset mid-word' check*" \
        [join [concat $full [list "CHECK short word FAIL: B3..B0 = 0101, expected 1101" "TB DONE 21 checks, 1 failures"]] \n] "*1 of 21 checks failed*short word FAIL*"]
    foreach {text pat} $cases {
        set st [catch {dineg::reg::tb_result $text case} m]
        check {$st && [string match $pat $m]} "testbench output not refused as '$pat': $m"
    }
    lassign [dineg::reg::tb_result [join [concat $full [list "TB DONE 20 checks, 0 failures"]] \n] case] n
    check {$n == 20} "a whole testbench output is refused"
    regexp {reg-test: [0-9]+ of [0-9]+ checks failed} $out failed
    return "$msg; $failed"
}

test reg_word_bad_input {
    dineg::kit::require
    check {[dineg::reg::word_code 1000] == 8 && [dineg::reg::word_code 0001] == 1 && [dineg::reg::code_word 13] eq "1101"} "word and code do not convert"
    set renv [list DINEG_RUNS [R regbad]]
    foreach {w pat} {100 {serial word '100' has 3 bits} 10000 {serial word '10000' has 5 bits} 10a1 {serial word '10a1' has the character 'a'}
                     {1000 012} {serial word '012' has the character '2'} 1_00 {serial word '1_00' has the character '_'}} {
        fails $pat -env $renv load -corner tt -temp 27 -words $w
        fails $pat -env $renv codeswitch -corner tt -temp 27 -words $w
        fails $pat -env $renv agree -view va -corner tt -temp 27 -words $w
    }
    fails {no serial word given} -env $renv load -corner tt -temp 27 -words {}
    fails {name a code twice} -env $renv agree -view va -corner tt -temp 27 -words {0001 1000 0001}
    fails {give the word 0001 too} -env $renv agree -view va -corner tt -temp 27 -words {0000 1000}
    fails {-rtl '/nonexistent/tune_reg.v' is not readable} -env $renv load -corner tt -temp 27 -rtl /nonexistent/tune_reg.v
    fails {register drives the transistor top} -env $renv load -view va -corner tt -temp 27
    fails {not the core alone} -env $renv load -dut core -corner tt -temp 27
    fails {-rtl goes with -words} -env $renv agree -view va -corner tt -temp 27 -rtl [dineg::reg::rtl]
    # a refused word leaves nothing behind: no run folder, no record
    check {![llength [glob -nocomplain [R regbad *]]]} "a refused word left files: [glob -nocomplain [R regbad *]]"
    # tools: Icarus for the stand-alone test, Verilator for the co-simulation (ngspice kept)
    fails {tool 'iverilog' is missing} -env [list PATH /nonexistent DINEG_RUNS [R regbad]] regtest
    set bin [R regbin]; file mkdir $bin
    file link -symbolic $bin/ngspice [lindex [auto_execok ngspice] 0]
    fails {tool 'verilator' is missing} -env [list PATH $bin DINEG_RUNS [R regbad]] load -corner tt -temp 27
    check {![llength [glob -nocomplain [R regbad *]]]} "a missing tool left files: [glob -nocomplain [R regbad *]]"
    return "wrong lengths, non-binary characters, an empty list, repeated codes, missing iverilog and verilator refused by name before anything is written"
}

test cosim_guards {
    dineg::kit::require
    # 1. a library that is not there: refused before the run, and the loader's message in a real
    # ngspice run (which exits 0) is caught
    set st [catch {dineg::reg::model_line [R nothere tune_reg.so]} m]
    check {$st && [string match "*co-simulation library*is missing*" $m]} "a missing library is not refused: $m"
    set st [catch {dineg::reg::model_line tune_reg.so} m]
    check {$st && [string match "*not an absolute path*" $m]} "a relative library path is not refused: $m"
    set d [R cosim-missing]; file delete -force $d; file mkdir $d
    set fh [open [dineg::path tests cases cosim_missing_lib.spice]]; set x [read $fh]; close $fh
    set fh [open $d/missing.sp w]; puts -nonewline $fh [string map [list @LIB@ $d/nothere.so] $x]; close $fh
    set text [dineg::sim::run $d/missing.sp]
    check {[string match *@@END* $text]} "the missing-library deck did not run to its end"
    set st [catch {dineg::reg::check_log $text $d/missing.sp} m]
    check {$st && [string match "*library did not load*nothere.so*" $m]} "a library that did not load is not caught: $m"
    # 2. the d_cosim inputs in the module's order, not Verilator's
    fails {port order: .* wires the d_cosim inputs as 'SDI SCLK LOAD RSTN', but Verilator built them as 'SCLK LOAD RSTN SDI'} \
        load -corner tt -temp 27 -cosim [dineg::path tests cases tune_reg_cosim_declared_order.spice]
    # 3. bridges on their defaults (3.3 V) refused
    fails {the dac_bridge has no numeric out_low} load -corner tt -temp 27 -cosim [dineg::path tests cases tune_reg_cosim_nolevels.spice]
    # 4. a register whose outputs never move, through a run of loads
    fails {outputs stuck at 0000 through 3 loads} load -corner tt -temp 27 -rtl [dineg::path tests cases tune_reg_dead.v]
    foreach m {meas meas-mutant} {
        check {![file exists [R $m load-sch-tt-27.tsv]]} "a refused co-simulation wrote a record in $m"
    }
    # the built model's port order is what the cell's view wires
    set b [dineg::reg::build]
    check {[dict get $b inputs] eq {SCLK LOAD RSTN SDI} && [dict get $b outputs] eq {B0 B1 B2 B3}} "Verilator's order: [dict get $b inputs] / [dict get $b outputs]"
    check {[dineg::reg::check_ports [dineg::reg::view] $b] eq [list [dict get $b inputs] [dict get $b outputs]]} "the cell's view does not wire Verilator's order"
    return "missing library (before the run and in ngspice's log), Verilator's port order (SCLK LOAD RSTN SDI), default bridge levels and stuck outputs each stop the run"
}

# R12 through the serial load at codes 1, 8, 15, at typical and the slow and fast extremes at
# both ends of temperature, against the I-V bench's own records (tests/test_2_flow.tcl wrote
# them; run here when this file runs alone): within 1 %.
test load_against_iv_bench {
    set pts {tt 27 ss -40 ss 125 ff -40 ff 125}
    set need {}
    foreach {c t} $pts { if {![file exists [R meas iv-sch-$c-$t.tsv]]} { lappend need $c/$t } }
    foreach p $need { lassign [split $p /] c t; ok iv -corner $c -temp $t -codes {1 8 15} }
    set out [ok sweep -bench load -views sch -corners tt -temps 27]
    append out [ok sweep -bench load -views sch -corners {ss ff} -temps {-40 125}]
    set worst 0.0; set wat ""; set rep {}
    foreach {c t} $pts {
        foreach code {1 8 15} {
            set s [regtest::rec [R meas load-sch-$c-$t.tsv] r12_serial_c$code]
            set p [regtest::rec [R meas iv-sch-$c-$t.tsv] r12_c$code]
            set e [expr {($s / $p - 1) * 100}]
            if {abs($e) > abs($worst)} { set worst $e; set wat "$c $t C code $code" }
        }
        check {[regtest::rec [R meas load-sch-$c-$t.tsv] load_readback_errors] == 0} "$c $t C: a word read back wrong"
    }
    check {abs($worst) <= 1.0} [format "R12 through the serial load is %+.3f %% off the I-V bench at %s" $worst $wat]
    check {[regexp {co-simulation ([0-9.]+) s for 3 loads \(([0-9.]+) s a load\)} $out -> tot per]} "no co-simulation time printed:\n$out"
    return [format "%d points x codes 1/8/15: worst %+.4f %% at %s against the I-V bench; %s s a load (tt 27)" [expr {[llength $pts] / 2}] $worst $wat $per]
}

test load_gates_edges {
    dineg::kit::require
    set l [dict get $dineg::bench::load_limits pins]; set s [dict get $dineg::bench::load_limits settle]
    check {$l == 1.0} "the serial-load gate is $l %, the issue's figure is 1 %"
    foreach {v want} [list [expr {0.999 * $l}] 1 [expr {-0.999 * $l}] 1 [expr {1.001 * $l}] 0 [expr {-1.001 * $l}] 0] {
        check {[dineg::bench::load_gate $v] == $want} "load gate at $v % gives [dineg::bench::load_gate $v]"
    }
    foreach {v want} [list [expr {0.999 * $s}] 1 [expr {1.001 * $s}] 0] {
        check {[dineg::bench::load_settled $v] == $want} "settle gate at $v % gives [dineg::bench::load_settled $v]"
    }
    set la [dict get $dineg::bench::switch_limits land]; set li [dict get $dineg::bench::switch_limits line]
    check {![llength [dineg::bench::codeswitch_gate [expr {0.999 * $la}] x [expr {0.999 * $li}] y]]} "the code-change gates refuse values inside them"
    check {[string match "*off the run on the pins at x*" [join [dineg::bench::codeswitch_gate [expr {1.001 * $la}] x [expr {0.999 * $li}] y]]]} "the pins gate passes [expr {1.001 * $la}] %"
    check {[string match "*off its code's DC line at y*" [join [dineg::bench::codeswitch_gate [expr {0.999 * $la}] x [expr {1.001 * $li}] y]]]} "the line gate passes [expr {1.001 * $li}] %"
    # readback: a word presented as another code is named; levels between the rails are refused
    set rs [list [dict create word 1000 code 8 read 8] [dict create word 1111 code 15 read 7]]
    check {[dineg::bench::load_readback $rs] eq {{word 1111 read back as 0111}}} "readback: [dineg::bench::load_readback $rs]"
    set st [catch {dineg::reg::readback {1.2 0.6 0 0}} m]
    check {[dineg::reg::readback {1.2 0 0 1.19}] == 9 && $st && [string match "*B1 sits at 0.600 V*" $m]} "readback of levels: $m"
    set st [catch {dineg::reg::check_stuck {8 8 8} {1 8 15} {0001 1000 1111}} m]
    check {$st && [string match "*stuck at 1000 through 3 loads*" $m]} "stuck outputs not caught: $m"
    check {![catch {dineg::reg::check_stuck {8 8} {8 8} {1000 1000}}]} "the same word twice read as stuck"
    return "pins $l %, settle $s %, landing $la % / line $li %: just inside passes, just outside fails; readback and stuck named"
}

test codeswitch_under_signal {
    set out [ok codeswitch -corner tt -temp 27]
    set f [R meas codeswitch-sch-tt-27.tsv]
    set land [regtest::rec $f switch_land]; set line [regtest::rec $f switch_line]; set sep [regtest::rec $f switch_sep]
    set st [regtest::rec $f switch_settle_ns]
    check {$land < 0.1} "the register's run is $land % off the pins' run"
    check {$sep > 4 * [dict get $dineg::bench::switch_limits line]} "the nearest other code's line is only $sep % away: the line check could not tell codes apart"
    check {$st > 0 && $st < 500} "settling $st ns"
    # the pins' run is itself on the DC lines: the 1 MHz trace against the DC curves, independent
    # of the register
    check {$line < 2.0} "the trace is $line % off its DC line"
    check {[regexp -all {read (\d{4})\)} $out] == 3 && [regexp {code 15 \(word 1111, read 1111\)} $out] && [regexp {code  1 \(word 0001, read 0001\)} $out]} "readback lines:\n$out"
    return [format "lands %.4f %% off the pins' run, %.2f %% off the DC line (nearest other line %.1f %%), slowest switch %.0f ns" $land $line $sep $st]
}

test agreement_through_serial_load {
    dineg::spec::load [dineg::path spec spec.tsv]
    set out [ok agree -view va -corner tt -temp 27 -words $regtest::all16]
    set w [regtest::rec [R meas agree-va-tt-27-serial.tsv] view_agreement_serial]
    check {[dineg::spec::hold view_agreement $w]} "agreement through the serial load $w %"
    # the transistor side through the register is the I-V bench's R12 (codes 1 8 15 at tt 27)
    foreach code {1 8 15} {
        check {[regexp "word \\d{4} code +$code read \\d{4}  R12 sch\\s+(\\S+) k" $out -> r]} "no line for code $code:\n$out"
        set p [expr {[regtest::rec [R meas iv-sch-tt-27.tsv] r12_c$code] / 1e3}]
        check {abs($r / $p - 1) < 0.01} "code $code: R12 through the register $r k, the I-V bench $p k"
    }
    check {[regexp -all {read (\d{4})} $out] == 16} "not 16 words read back:\n$out"
    return [format "16 words, worst %+.3f %%; codes 1/8/15 on the I-V bench's R12" $w]
}

test fault_reg_b3_stuck_agreement {
    set d [R fault-reg-b3-stuck]
    set msg [exec $::TCLSH [dineg::path faults reg_b3_stuck.tcl] $d 2>@1]
    set out [fails {view agreement: R12 mismatch} -env [list DINEG_RUNS $d/runs] agree -view va -corner tt -temp 27 -words $regtest::all16 -rtl $d/tune_reg.v]
    check {[string match "*readback: word 1000 read back as 0000*" $out]} "the stuck bit is not named by the readback:\n$out"
    set rep {}
    foreach code {1 7 8 9 15} {
        check {[regexp "code +$code read (\\d{4})  R12 sch\\s+\\S+ k\\s+va: port1\\s+(\\S+) %" $out -> rd e]} "no code $code line:\n$out"
        if {$code < 8} {
            check {abs($e) < 5.0} "code $code (B3 clear) disagrees by $e %"
        } else {
            check {abs($e) > 5.0 && $rd eq [dineg::reg::code_word [expr {$code - 8}]]} "code $code (B3 set) agrees within $e % or reads $rd"
        }
        lappend rep "code $code [format %+.1f $e] %"
    }
    check {![llength [glob -nocomplain $d/runs/meas/*]]} "the mutant register filed a record where the spec check reads"
    return "$msg\n[join $rep {, }]"
}
