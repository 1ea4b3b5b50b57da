# Bad input and library checks: each bad input stops with a clear error naming it and
# leaves no result behind that could pass for a valid one.

test nokit_every_step {
    set steps {cdl layout drc lvs pex pexcheck lef lefcheck devices guardring netnames centroid iv datasheet spec triples benchmark regtest load codeswitch}
    foreach step $steps {
        fails {kit 'nokit' is not installed} -env {DINEG_KIT nokit} $step
    }
    check {![file exists [R meas]] && ![file exists [R cdl]] && ![file exists [R layout]] && ![file exists [R cosim]] && ![file exists [R regtest]] && ![file exists [R benchmark]]} \
        "a step wrote results although the kit was missing"
    # the Makefile's way in: make KIT=nokit
    set st [catch {exec make -s -C [dineg::path] KIT=nokit cdl 2>@1} out]
    check {$st && [string match "*kit 'nokit' is not installed*" $out]} "make KIT=nokit did not stop on the kit: $out"
    return "[llength $steps] steps and make refuse kit 'nokit'"
}

test bad_corner {
    fails {unknown corner 'zz'} iv -corner zz
    fails {unknown corner 'TT'} iv -corner TT
    # corner triples <mos>_<res>_<hbt>: an unknown part of each family, a missing part, too many
    fails {unknown MOS corner 'zz' in corner 'zz_typ_typ'} iv -corner zz_typ_typ
    fails {unknown RES corner 'xyz' in corner 'ss_xyz_typ' \(RES corners: typ, wcs, bcs\)} iv -corner ss_xyz_typ
    fails {unknown HBT corner 'q' in corner 'ff_bcs_q' \(HBT corners: typ, wcs, bcs\)} iv -corner ff_bcs_q
    fails {corner triple 'ss_wcs' has a missing part \(HBT\)} iv -corner ss_wcs
    fails {corner triple 'ss__bcs' has a missing part \(RES\)} iv -corner ss__bcs
    fails {corner triple '_wcs_bcs' has a missing part \(MOS\)} iv -corner _wcs_bcs
    fails {corner 'tt_typ_typ_typ' has 4 parts} iv -corner tt_typ_typ_typ
    fails {unknown RES corner 'hot'} sweep -bench iv -corners {tt ss_hot_typ}
    check {![llength [glob -nocomplain [R meas *] [R iv-*]]]} "a result or a run folder was written for an unknown corner"
    # a good triple loads the three sections it names; a triple that spells a named corner is it
    check {[dineg::kit::corner_libs ss_bcs_wcs] eq ".lib cornerMOSlv.lib mos_ss\n.lib cornerRES.lib res_bcs\n.lib cornerHBT.lib hbt_wcs\n.lib cornerCAP.lib cap_typ\n"} \
        "ss_bcs_wcs loads [dineg::kit::corner_libs ss_bcs_wcs]"
    check {[dineg::kit::corner ss_wcs_wcs] eq "ss" && [dineg::kit::corner tt_typ_typ] eq "tt" && [dineg::kit::corner ff_wcs_bcs] eq "ff_wcs_bcs"} "canonical corner names"
    set all [dineg::kit::all_corners]
    check {[llength $all] == 45 && [llength [lsort -unique $all]] == 45} "[llength $all] corner triples, not 45 distinct"
    foreach c [dineg::kit::corner_names] { check {$c in $all} "named corner $c is not among the 45 triples" }
    return "unknown MOS/RES/HBT parts, missing parts and a 4-part corner refused by name; 45 triples"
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
        set caught [catch $cmd msg]
        check {$caught && [regexp -- $pat $msg]} "'$cmd' should fail naming '$pat', got: $msg"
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
        spec_badclass.tsv     {class must be binding or stretch}
        spec_badcorner.tsv    {unknown corner 'zz'}
    } {
        set st [catch {dineg::spec::load [file join $::here cases $f]} msg]
        check {$st && [string match "*$pat*" $msg] && [string match "*$f*" $msg]} "$f: expected an error naming '$pat', got: $msg"
        check {![llength $dineg::spec::rows]} "$f: a refused table left rows behind"
    }
    dineg::spec::load [dineg::path spec spec.tsv]
    check {[llength $dineg::spec::rows] == 9} "the spec table must hold the specification's 9 rows"
}

# Limits fixed: a limit just past the specification's figure on either side, for each sense, and a sense,
# unit or class not the specification's, a row dropped or one the brief does not have: each refused.
test spec_limits_fixed {
    foreach {f pat} {
        spec_limit_min_above.tsv    {row tuning_ratio: limit 3.5035 is not the specification's 3.5}
        spec_limit_min_below.tsv    {row tuning_ratio: limit 3.4965 is not the specification's 3.5}
        spec_limit_max_above.tsv    {row isupply_c15: limit 150.15 is not the specification's 150 uA}
        spec_limit_max_below.tsv    {row isupply_c15: limit 149.85 is not the specification's 150 uA}
        spec_limit_absmax_above.tsv {row r12_drift: limit 10.01 is not the specification's 10 %}
        spec_limit_absmax_below.tsv {row r12_drift: limit 9.99 is not the specification's 10 %}
        spec_sense.tsv              {row tuning_ratio: sense 'max' is not the specification's 'min'}
        spec_unit.tsv               {row isupply_c15: unit 'mA' is not the specification's 'uA'}
        spec_class_moved.tsv        {row noise: class 'binding' is not the specification's 'stretch'}
        spec_row_dropped.tsv        {the specification's row(s) noise missing}
        spec_row_unknown.tsv        {row 'jitter' is not a row of the brief}
    } {
        set st [catch {dineg::spec::load [file join $::here cases $f]} msg]
        check {$st && [string first $pat $msg] >= 0 && [string match "*$f*" $msg]} "$f: expected an error naming '$pat', got: $msg"
        check {![llength $dineg::spec::rows]} "$f: a refused table left rows behind"
    }
    # the table in force passes, every limit the specification's figure
    dineg::spec::load [dineg::path spec spec.tsv]
    foreach r $dineg::spec::rows {
        set b [dineg::brief::row_of [dict get $r id] [dineg::brief::rows]]
        check {[dict get $r limit] == [dict get $b value]} "[dict get $r id]: limit [dict get $r limit], brief [dict get $b value]"
    }
    return "11 tables refused (limits 0.1 % past the specification's on each side of min, max and absmax rows; sense, unit, class, rows); spec.tsv's limits are the specification's"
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
    set caught [catch {dineg::sim::parse $out {r12_c1 r12_c8} case} msg]
    check {$caught && [string match "*'r12_c8' missing*" $msg]} \
        "a missing figure was not caught: $msg"
    set caught [catch {dineg::sim::parse "@@RES r12_c1 nan\n@@END" {r12_c1} case} msg]
    check {$caught && [string match "*not a number*" $msg]} \
        "a non-number was not caught: $msg"
    set caught [catch {dineg::sim::parse "@@RES r12_c1 1.0\n" {r12_c1} case} msg]
    check {$caught && [string match "*end marker*" $msg]} \
        "a run cut short was not caught: $msg"
    set caught [catch {dineg::sim::fill [file join $::here cases bench_unfilled.spice] {A 1}} msg]
    check {$caught && [string match "*@B@*" $msg]} \
        "an unfilled bench field was not caught: $msg"
}

test netlist_expansion {
    set f [dineg::path cells negres_core negres_core.spice]
    set c [dineg::netlist::read $f negres_core]
    check {[dict get $c pins] eq {V1 V2 IBIAS VDD VSS}} "pins: [dict get $c pins]"
    set p [dict get $c params]
    set devs {}
    foreach d [dict get $c devices] { dict set devs [dict get $d name] $d }
    # the schematic's own instance lines, read here without the library: the expansion must
    # hold exactly these devices, in this order, with these nodes and models
    set fh [open $f]; set text [read $fh]; close $fh
    set raw {}; set in 0
    foreach l [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+negres_core\M} $l]} { set in 1; continue }
        if {[regexp -nocase {^\.ends} $l]} { set in 0 }
        if {$in && [regexp {^X(\S+)\s+(.*)$} $l -> n rest]} {
            set toks [lmap t [regexp -all -inline {\S+} $rest] { expr {[string match *=* $t] ? [continue] : $t} }]
            set kv [lmap t [regexp -all -inline {\S+} $rest] { expr {[string match *=* $t] ? $t : [continue]} }]
            dict set raw $n [dict create nodes [lrange $toks 0 end-1] model [lindex $toks end] kv $kv]
        }
    }
    check {[dict size $raw] > 0} "no instance lines found in $f"
    check {[dict keys $devs] eq [dict keys $raw]} "expanded devices [dict keys $devs], the schematic has [dict keys $raw]"
    dict for {n r} $raw {
        check {[dict get $devs $n nodes] eq [dict get $r nodes] && [dict get $devs $n model] eq [dict get $r model]} \
            "$n expands to [dict get $devs $n nodes] [dict get $devs $n model], the schematic says [dict get $r nodes] [dict get $r model]"
    }
    # every device the header names (M1-M4, M16/M17, RZ1, ...) is in the netlist
    set named {}
    foreach l [split $text \n] {
        if {[string index $l 0] ne "*"} continue
        foreach {- a b} [regexp -all -inline {\mM(\d+)-M(\d+)\M} $l] { for {set i $a} {$i <= $b} {incr i} { lappend named M$i } }
        foreach t [regexp -all -inline {\m(?:M|RZ|MC|MB)\d+\M} $l] { lappend named $t }
    }
    set missing [lmap n [lsort -unique $named] { expr {[dict exists $devs $n] ? [continue] : $n} }]
    check {![llength $missing]} "the header of $f names [join $missing {, }], not in the netlist"
    # sizes: M1 is a*wb, and every w/l given as one parameter expands to that parameter's value
    check {abs([dict get $devs M1 w] - [dict get $p a] * [dict get $p wb]) < 1e-12} "M1 width [dict get $devs M1 w] is not a*wb = [expr {[dict get $p a] * [dict get $p wb]}]"
    set nparam 0
    dict for {n r} $raw {
        foreach t [dict get $r kv] {
            if {[regexp {^(w|l)=\{(\w+)\}$} $t -> k q]} {
                check {abs([dict get $devs $n $k] - [dict get $p $q]) < 1e-12} "$n $k=[dict get $devs $n $k], the schematic says {$q} = [dict get $p $q]"
                incr nparam
            }
        }
    }
    # the rhigh resistors (element R in the CDL) and the MOS capacitors (drain = source)
    set cdl [dineg::netlist::cdl $c]
    set rs [lmap {n r} $raw { expr {[dict get $r model] eq "rhigh" ? $n : [continue]} }]
    set caps [lmap {n r} $raw { expr {[string match *mos [dict get $r model]] && [lindex [dict get $r nodes] 0] eq [lindex [dict get $r nodes] 2] ? $n : [continue]} }]
    check {[llength $rs] && [llength $caps]} "the schematic has rhigh resistors '$rs' and MOS capacitors '$caps': the loop compensation is missing"
    foreach n $rs {
        check {[regexp -line "^R$n [join [dict get $raw $n nodes]] rhigh w=\\S+u l=\\S+u m=1\$" $cdl]} "$n is not an rhigh resistor in the CDL:\n$cdl"
    }
    foreach n $caps {
        check {[regexp -line "^$n [join [dict get $raw $n nodes]] sg13_lv_\[np\]mos w=" $cdl]} "MOS capacitor $n is not in the CDL:\n$cdl"
    }
    set nmos [llength [regexp -all -inline -line {^M\S+ } $cdl]]
    check {$nmos + [llength $rs] == [dict size $raw]} "the CDL holds $nmos MOS and [llength $rs] resistors, the schematic [dict size $raw] devices"
    # a parameter override reaches the devices (how the fault and Release 1 sweeps size things)
    set a2 [expr {[dict get $p a] + 1}]
    set c2 [dineg::netlist::read $f negres_core [list a $a2]]
    set want "M1 [join [dict get $raw M1 nodes]] [dict get $raw M1 model] w=[dineg::netlist::um [expr {$a2 * [dict get $p wb]}]]u "
    check {[string first \n$want [dineg::netlist::cdl $c2]] >= 0} "override a=$a2 did not reach M1 (want '$want')"
    set caught [catch {dineg::netlist::read [file join $::here cases netlist_badparam.spice] bad} msg]
    check {$caught && [string match "*unknown parameter*" $msg]} \
        "an unknown parameter was not caught: $msg"
    return "[dict size $raw] devices as the schematic lists them ([llength $rs] rhigh, [llength $caps] MOS capacitors, [llength [lsort -unique $named]] named in its header), M1 = a*wb, $nparam single-parameter sizes, override a=$a2 reaches M1"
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
