# Bad input and library checks: each bad input stops with a clear error naming it and
# leaves no result behind that could pass for a valid one.

test nokit_every_step {
    foreach step {cdl layout drc lvs pex lef iv datasheet spec} {
        fails {kit 'nokit' is not installed} -env {DINEG_KIT nokit} $step
    }
    check {![file exists [R meas]] && ![file exists [R cdl]] && ![file exists [R layout]]} \
        "a step wrote results although the kit was missing"
    # the Makefile's way in: make KIT=nokit
    set st [catch {exec make -s -C [dineg::path] KIT=nokit cdl 2>@1} out]
    check {$st && [string match "*kit 'nokit' is not installed*" $out]} "make KIT=nokit did not stop on the kit: $out"
    return "9 steps and make refuse kit 'nokit'"
}

test bad_corner {
    fails {unknown corner 'mos_zz'} iv -corner mos_zz
    fails {unknown corner 'TT'} iv -corner TT
    check {![llength [glob -nocomplain [R meas *]]]} "a result was written for an unknown corner"
}

test bad_code {
    foreach c {16 -1 7x 1.5} {
        fails "code '[string map {. \\.} $c]' is out of range" iv -codes $c
    }
    fails {code '99' is out of range} iv -codes {1 8 99}
    check {![llength [glob -nocomplain [R meas *]]]} "a result was written for a bad code"
}

test bad_law {
    # the I0 law option (tcl/bench.tcl, tcl/law.tcl): each bad law named, nothing recorded
    fails {I0 law 'foo' is not understood \(use ref, mix:<alpha> or pow:<n>\)} iv -law foo
    fails {I0 law 'mix:x': alpha 'x' is not a number} iv -law mix:x
    fails {I0 law 'mix:': alpha '' is not a number} iv -law mix:
    fails {I0 law 'pow:9': exponent '9' is not a number in -4..4} iv -law pow:9
    fails {I0 law 'mix:3' gives a current of .* at -55 C: not positive} iv -law mix:3 -temp -55
    fails {give the I0 law once} iv -law mix:1 -nexp 1
    fails {exponent 'y' \(-nexp\)} iv -nexp y
    check {![llength [glob -nocomplain [R meas *] [R meas-laws *]]]} "a result was written for a bad law"
    # the library's procs name their bad input too
    foreach {cmd pat} {
        {dineg::law::mix abc 27}  {alpha 'abc' is not a number}
        {dineg::law::mix 1.2 hot} {temperature 'hot' is not a number}
        {dineg::law::ptat {}}     {PTAT\(T\): temperature '' is not a number}
        {dineg::law::ctat nan}    {CTAT\(T\): temperature 'nan' is not a number}
        {dineg::law::factor pow 27} {I0 law 'pow' is not understood}
        {dineg::bench::ilsb 27 mix:q} {alpha 'q'}
    } {
        check {[catch $cmd msg] && [regexp -- $pat $msg]} "'$cmd' should fail naming '$pat', got: $msg"
    }
    # and the good ones: every law gives I_LSB at 27 C; ilsb with one argument is the design law
    foreach law {ref mix:0 mix:1 mix:-0.5 pow:0 pow:1.5} {
        check {abs([dineg::law::factor $law 27] - 1) < 1e-12} "law $law is [dineg::law::factor $law 27] at 27 C, not 1"
    }
    check {[dineg::bench::ilsb 125] == [dineg::bench::ilsb 125 ref] && [dineg::bench::ilsb 125 ref] != [dineg::bench::ilsb 125 pow:0]} \
        "ilsb 125 with one argument is not the design law"
    check {[dineg::law::canon mix:[dineg::kit::design alpha]] eq "ref" && [dineg::law::canon pow:1.50] eq "pow:1.5"} "law canonical names"
    return "foo, mix:x, mix:, pow:9, mix:3 at -55 C, -law with -nexp, -nexp y refused, no record; law procs name bad input"
}

test bad_temperature_and_view {
    fails {temperature 'hot'} iv -temp hot
    fails {unknown view 'post'} iv -view post
    fails {unknown option '-corners'} iv -corners tt
    fails {unknown step 'characterise'} characterise
}

test missing_tool {
    # ngspice and magic off the PATH: the step names the missing tool
    fails {tool 'ngspice' is missing} -env {PATH /nonexistent} iv
    ok cdl
    fails {tool 'magic' is missing} -env {PATH /nonexistent} layout
    file delete -force [R cdl]
}

test spec_table_malformed {
    foreach {f pat} {
        spec_fields.tsv       {fields, expected}
        spec_overrevised.tsv  {more than a factor 2}
        spec_noreason.tsv     {without a reason}
        spec_badclass.tsv     {class must be binding or stretch}
        spec_badcorner.tsv    {unknown corner 'zz'}
    } {
        set st [catch {dineg::spec::load [file join $::here cases $f]} msg]
        check {$st && [string match "*$pat*" $msg] && [string match "*$f*" $msg]} "$f: expected an error naming '$pat', got: $msg"
    }
    dineg::spec::load [dineg::path spec spec.tsv]
    check {[llength $dineg::spec::rows] == 9} "the spec table must hold the brief's 9 rows"
}

test spec_hold {
    dineg::spec::load [dineg::path spec spec.tsv]
    check {[dineg::spec::hold tuning_ratio 3.5] && ![dineg::spec::hold tuning_ratio 3.49]} "min row"
    check {[dineg::spec::hold isupply_c15 150] && ![dineg::spec::hold isupply_c15 150.1]} "max row"
    check {[dineg::spec::hold r12_drift -9.9] && ![dineg::spec::hold r12_drift -10.1]} "absmax row"
    check {[catch {dineg::spec::hold thd abc}]} "a non-number must not be held"
}

test measure_parsing {
    # captured ngspice output where one .meas failed: the parser must refuse it
    set fh [open [file join $::here cases iv_meas_failed.out]]; set out [read $fh]; close $fh
    check {[catch {dineg::sim::parse $out {r12_c1 r12_c8} case} msg] && [string match "*'r12_c8' missing*" $msg]} \
        "a missing figure was not caught: $msg"
    check {[catch {dineg::sim::parse "@@RES r12_c1 nan\n@@END" {r12_c1} case} msg] && [string match "*not a number*" $msg]} \
        "a non-number was not caught: $msg"
    check {[catch {dineg::sim::parse "@@RES r12_c1 1.0\n" {r12_c1} case} msg] && [string match "*end marker*" $msg]} \
        "a run cut short was not caught: $msg"
    check {[catch {dineg::sim::fill [file join $::here cases bench_unfilled.spice] {A 1}} msg] && [string match "*@B@*" $msg]} \
        "an unfilled bench field was not caught: $msg"
}

test netlist_expansion {
    set c [dineg::netlist::read [dineg::path cells negres_core negres_core.spice] negres_core]
    check {[llength [dict get $c devices]] == 15} "negres_core must have 15 devices"
    check {[dict get $c pins] eq {V1 V2 IBIAS VDD VSS}} "pins: [dict get $c pins]"
    set p [dict get $c params]
    foreach d [dict get $c devices] {
        if {[dict get $d name] eq "M1"} {
            check {abs([dict get $d w] - [dict get $p a] * [dict get $p wb]) < 1e-12} "M1 width is not a*wb"
        }
    }
    # a parameter override reaches the devices (how the fault and Release 1 sweeps size things)
    set c2 [dineg::netlist::read [dineg::path cells negres_core negres_core.spice] negres_core {a 2}]
    check {[string match "*M1 NA V1 X1 VSS sg13_lv_nmos w=3u*" [dineg::netlist::cdl $c2]]} "override a=2 did not reach M1"
    check {[catch {dineg::netlist::read [file join $::here cases netlist_badparam.spice] bad} msg] && [string match "*unknown parameter*" $msg]} \
        "an unknown parameter was not caught: $msg"
}

test drc_crash_never_clean {
    # a KLayout that crashes leaves a cut-short database: re-run once, then fail, never "0 violations"
    file mkdir [R drc-crash]
    set gds [R drc-crash cell.gds]
    set fh [open $gds w]; puts $fh dummy; close $fh
    fails {no complete result .* after 2 tries} -env [list PYTHON_EXE [file join $::here cases klayout_crash.sh]] \
        drc -gds $gds -dir [R drc-crash run]
    set fh [open [R drc-crash crash_calls]]; set n [llength [split [string trim [read $fh]] \n]]; close $fh
    check {$n == 2} "the crashed DRC ran $n times, expected 2"
}
