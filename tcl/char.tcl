# char.tcl: characterisation benches of negres_core, one ngspice run per run folder.

namespace eval dineg::char {
    # bench nets for the cell pins
    variable nets {V1 V1 V2 V2 IBIAS IB VDD VDD VSS 0}
}

# The netlist a view simulates: the schematic, or the RC-extracted layout.
proc dineg::char::cellfile {view} {
    switch -- $view {
        sch { set f [dineg::path cells negres_core negres_core.spice] }
        pex { set f [dineg::runs pex negres_core.pex.spice] }
        default { error "unknown view '$view' (known views: sch, pex)" }
    }
    if {![file readable $f]} { error "view '$view': netlist $f is missing (run 'make pex' first)" }
    return $f
}

# I-V bench at one corner and temperature over a list of DAC codes.
# Returns a dict: r12_c<code> (ohm), g12_c<code>, isupply_c<code> (A), icm_c<code>.
proc dineg::char::iv {view corner temp codes} {
    variable nets
    set libs [dineg::kit::corner_libs $corner]
    dineg::kit::temp $temp
    if {![llength $codes]} { error "no DAC code given" }
    set cs {}
    foreach c $codes { lappend cs [dineg::kit::code $c] }
    set cell [cellfile $view]
    set tag iv-$view-$corner-$temp
    set deck [dineg::sim::deck [dineg::runs $tag] [dineg::path benches iv.spice] [dict create \
        CORNERLIBS $libs CELLFILE $cell TEMP $temp \
        DUT "Xdut [dineg::wire [dineg::subckt_pins $cell negres_core] $nets] negres_core" \
        VDD [dineg::kit::design vdd] VCM [dineg::kit::design vcm] ILSB [dineg::kit::design ilsb] \
        CODES $cs VDMAX 0.25 VDSTEP 0.002]]
    set want {}
    foreach c $cs { lappend want r12_c$c g12_c$c isupply_c$c icm_c$c }
    set res [dineg::sim::parse [dineg::sim::run $deck] $want $deck]

    # figures held against the spec table, in the table's units
    set recs {}
    foreach c $cs { lappend recs [list r12_c$c [dict get $res r12_c$c] $view $corner $temp] }
    if {15 in $cs} {
        lappend recs [list isupply_c15 [expr {[dict get $res isupply_c15] * 1e6}] $view $corner $temp]
    }
    if {1 in $cs && 15 in $cs} {
        set ratio [expr {abs([dict get $res r12_c1] / [dict get $res r12_c15])}]
        dict set res tuning_ratio $ratio
        lappend recs [list tuning_ratio $ratio $view $corner $temp]
    }
    dineg::spec::record [dineg::runs meas $tag.tsv] $recs
    return $res
}
