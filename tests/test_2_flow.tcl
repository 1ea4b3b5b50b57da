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
    set out [ok drc]
    regexp {DRC: [^\n]*} $out line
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
    regexp {PEX: [^\n]*} $out line
    # the netlist the benches call: the cell's five pins, and devices calling the kit models
    set f [R pex negres_core.pex.spice]
    check {[lsort [string toupper [dineg::subckt_pins $f negres_core]]] eq [lsort {V1 V2 IBIAS VDD VSS}]} "PEX pins wrong"
    set fh [open $f]; set x [read $fh]; close $fh
    check {[regexp -all -line {^X\S* .* sg13_lv_nmos } $x] > 0 && [regexp -all -line {^X\S* .* sg13_lv_pmos } $x] > 0} \
        "PEX netlist calls no kit MOS subcircuits"
    return $line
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

test lef_written {
    set out [ok lef -out [R]]
    set fh [open [R negres_core.lef]]; set x [read $fh]; close $fh
    foreach p {V1 V2 IBIAS VDD VSS} {
        check {[regexp "PIN $p\\s" $x]} "LEF has no pin $p"
    }
    check {[regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $x -> w h]} "LEF has no SIZE"
    # the committed view must be the one the layout gives
    set fh [open [dineg::path cells negres_core negres_core.lef]]; set y [read $fh]; close $fh
    check {$x eq $y} "cells/negres_core/negres_core.lef differs from the layout's LEF: run make lef and commit it"
    return [format "%s x %s um = %.1f um2" $w $h [expr {$w * $h}]]
}

test datasheet_written {
    ok datasheet -out [R datasheet.md]
    set fh [open [R datasheet.md]]; set x [read $fh]; close $fh
    foreach s {"R12 at the origin" "0 violations" "| match |" "## Specification"} {
        check {[string first $s $x] >= 0} "datasheet lacks '$s'"
    }
}
