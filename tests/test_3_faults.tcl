# Planted faults: each mutates a copy in its own run folder, and passes only when the named
# check fails on the mutant.

proc python {args} {
    return [exec [dineg::kit::tool python] {*}$args 2>@1]
}

test fault_m1_missized_lvs {
    set d [R fault-m1-missized]
    set msg [exec $::TCLSH [dineg::path faults m1_missized.tcl] [R cdl negres_core.cdl] $d 2>@1]
    set out [fails {netlists do not match} lvs -gds $d/layout/negres_core.gds -dir $d/lvs]
    # the mutant differs in the size only: it is clean against its own CDL
    ok lvs -gds $d/layout/negres_core.gds -cdl $d/mutant.cdl -dir $d/lvs-self
    return "$msg; LVS against the true CDL fails, against the mutant's passes"
}

test fault_v1v2_short_lvs {
    set d [R fault-v1v2-short]
    file mkdir $d
    set msg [python [dineg::path faults v1v2_short.py] [R layout negres_core.gds] $d/negres_core.gds]
    fails {netlists do not match} lvs -gds $d/negres_core.gds -dir $d/lvs
    return $msg
}

test fault_metal_spacing_drc {
    set d [R fault-metal-spacing]
    file mkdir $d
    set msg [python [dineg::path faults metal_spacing.py] [R layout negres_core.gds] $d/negres_core.gds]
    set out [fails {DRC: [1-9][0-9]* violations} drc -gds $d/negres_core.gds -dir $d/drc]
    check {[regexp {M1\.b} $out]} "DRC failed, but not on the Metal1 spacing rule M1.b:\n$out"
    return $msg
}
