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

test pex_r12_within_5pct {
    set out [ok iv -view pex -corner tt]
    set fh [open [R meas iv-sch-tt-27.tsv]]; set sch [read $fh]; close $fh
    set rep {}
    foreach code {1 8 15} {
        check {[regexp -line "^r12_c$code\t(\\S+)" $sch -> rs]} "no schematic R12 at code $code"
        check {[regexp "code +$code +R12 +(-\[0-9.\]+) kohm" $out -> rp]} "no extracted R12 at code $code:\n$out"
        set d [expr {($rp * 1e3 / $rs - 1) * 100}]
        lappend rep [format "code %d: sch %.3f k, pex %s k (%+.2f%%)" $code [expr {$rs / 1e3}] $rp $d]
        if {$code == 8} { set d8 $d }
    }
    check {abs($d8) <= 5.0} "extracted R12 at code 8 is [format %+.2f $d8]% from schematic (limit 5%)"
    return [join $rep "\n"]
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
