# lef.tcl: abstract view (run inside magic, batch) by dineg::flow::lef in tcl/flow.tcl.
# Reads DINEG_MAG (the cell's .mag from layout.tcl), writes DINEG_OUT/<cell>.lef. Also reads:
#   DINEG_BBOX  "l b r t" in microns: the GDS's extent over all layers, read by KLayout. The
#               implants Magic generates at GDS output (the tie rings' pSD) reach past every
#               layer Magic holds, so Magic's own bounding box is short of the GDS; the LEF's
#               SIZE and ORIGIN must keep neighbours clear of the implant too.
#   DINEG_PINS  "pin DIRECTION USE ..." (dineg::lefcheck::pins): every port of the cell must
#               be there, and every pin there must be a port.
# Everything is said through Magic's own means, so nothing is edited in the written file:
#   - port class / port use give each pin its DIRECTION and USE;
#   - FIXED_BBOX gives SIZE and ORIGIN;
#   - `lef write -hide` with OBS_BBOX blocks every layer the cell draws over that whole box,
#     leaving a gap of the layer's spacing around each pin shape (the pins sit on the cell
#     edge, so a router reaches them from beside the cell on their own layer);
#   - the metal right above the highest one drawn is blocked by painting its obstruction type
#     (obsm<n>, a locked type of the kit's tech file) over the box: a route on the next layer
#     up would run right above the core's top wiring and couple into it (here Metal4, the VSS
#     strap among it, which also runs over the IBIAS pin, and where no Metal4 covers them the
#     Metal3 trunks of V1, V2 and VDD). The layers above that (here TopMetal1 and TopMetal2,
#     the thick top metals) are left open over the cell for the top level's supply straps;
#     what runs there is the top level's choice.
# The session's edits (ports, properties, obstruction paint) are never saved: the .mag stays
# as layout.tcl wrote it.
if {[catch {
    foreach v {DINEG_MAG DINEG_OUT DINEG_BBOX DINEG_PINS} {
        if {![info exists env($v)] || $env($v) eq ""} { error "$v is not set" }
    }
    set bbox $env(DINEG_BBOX)
    if {[llength $bbox] != 4} { error "DINEG_BBOX '$bbox' is not 'l b r t'" }
    foreach v $bbox { if {![string is double -strict $v]} { error "DINEG_BBOX '$bbox' is not 'l b r t'" } }
    if {[llength $env(DINEG_PINS)] % 3} { error "DINEG_PINS '$env(DINEG_PINS)' is not 'pin DIRECTION USE ...'" }
    cd $env(DINEG_OUT)
    # DINEG_BBOX and the box below are in microns whatever the rc file chose
    units microns
    set cell [file rootname [file tail $env(DINEG_MAG)]]
    addpath [file dirname $env(DINEG_MAG)]
    load [file rootname $env(DINEG_MAG)]
    if {[cellname list self] ne $cell} { error "could not load $env(DINEG_MAG)" }

    # the metals the cell draws, devices included: the types of a flattened copy
    flatten -nolabels lef_flat
    load lef_flat
    select top cell
    select area
    set types [lindex [what -list] 0]
    load $cell
    set hi 0
    foreach t $types {
        if {[regexp {^(?:r?metal|rm|m)(\d)(?:fill)?$} $t -> n]} { set hi [expr {max($hi, $n)}] }
        if {[regexp {^via(\d)$} $t -> n]} { set hi [expr {max($hi, $n + 1)}] }
    }
    if {!$hi} { error "$cell draws no metal (types: $types)" }

    # pins: DIRECTION and USE
    set class {INPUT input OUTPUT output INOUT bidirectional FEEDTHRU feedthrough}
    set use {SIGNAL signal ANALOG analog POWER power GROUND ground CLOCK clock}
    set want {}
    foreach {p d u} $env(DINEG_PINS) {
        if {![dict exists $class $d]} { error "pin $p: DIRECTION '$d' has no Magic port class" }
        if {![dict exists $use $u]} { error "pin $p: USE '$u' has no Magic port use" }
        dict set want $p [list [dict get $class $d] [dict get $use $u]]
    }
    # the port commands act on the cell under the box: a box outside it makes `port next`
    # repeat a warning for ever, hence the selection and the bound on the walk
    select top cell
    set ports {}
    for {set i [port first]} {$i != -1} {set i [port $i next]} {
        if {[llength $ports] > 1000 || $i eq ""} { error "cannot walk the ports of $cell" }
        lappend ports [port $i name]
    }
    foreach p $ports {
        if {![dict exists $want $p]} { error "port $p of $cell has no DIRECTION and USE in DINEG_PINS" }
        port $p class [lindex [dict get $want $p] 0]
        port $p use [lindex [dict get $want $p] 1]
    }
    foreach p [dict keys $want] {
        if {$p ni $ports} { error "pin $p of DINEG_PINS is not a port of $cell (ports: $ports)" }
    }

    select top cell
    property LEFclass BLOCK
    property FIXED_BBOX $bbox
    property OBS_BBOX $bbox
    if {$hi < 7} {
        tech unlock obsm[expr {$hi + 1}]
        box values {*}$bbox
        paint obsm[expr {$hi + 1}]
    }
    lef write $cell.lef -hide
} msg]} {
    puts stderr "lef.tcl: $msg"
    exit 1
}
quit -noprompt
