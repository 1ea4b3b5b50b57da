# devices.tcl: the device-structure check of negres_core, after LVS: every MOS device of the CDL
# drawn with the schematic's fingers.
#
# The kit's KLayout LVS compares W*m and L of each device but never ng, and the kit's Netgen setup
# deletes ng, so a device drawn with another finger count at the same total width passes both
# (sg13g2-flow notes G, H). This check reads the finger table of the layout (signoff/centroid.py:
# every gate of the GDS with the schematic device the kit LVS cross-reference pairs it with, its
# width w and length l from the gate shape) and holds it to the CDL, device by device:
#   - fingers: the gates paired with the device number ng*m;
#   - each finger's w is w/ng (w is the width of one instance of m, ng fingers of it) and its l
#     is l, each within TOL (below);
#   - every MOS device of the CDL has fingers in the layout, and no finger is paired with a
#     device the CDL does not have.
# What it does not check:
#   - resistors (rhigh RRZ1/RRZ2) and any other device without a gate: listed, not checked; their
#     w and l are compared by the kit LVS;
#   - m against ng: m instances of ng fingers are the same ng*m gates as one device of ng*m
#     fingers, so a layout cannot tell them apart; only the product and w/ng are held;
#   - the device class (nmos/pmos) and the nets: the kit LVS compares them;
#   - gates the LVS has no device for (all terminals on one net: the dummies): counted only; the
#     common-centroid check holds those at the ends of the matched rows;
#   - a finger's shape: w and l are the height and width of the gate's bounding box (the
#     generators draw rectangular gates with vertical poly).
# From a layout, the table is built only when the kit LVS matches (dineg::centroid::extract), so
# the total W*m, L and the nets of every device already equal the schematic's; a given table
# (-fingers) is held to the CDL as it is.

namespace eval dineg::devices {
    # Tolerance on a finger's w and l, um: half a step of the 10 nm grid the kit's MOS generator
    # draws W and L on (L 1.015 um is drawn 1.02 um), the most that rounding can move a size.
    # The layout cuts a device's w into fingers of w/ng on that grid and refuses a cut off it
    # (unit_w in cells/negres_core/layout.tcl). Anything farther than 5 nm is a size drawn
    # otherwise, not rounding. The GDS grid is 1 nm, so the nearest drawable error is 6 nm; the
    # finger table prints to 0.1 nm, so 5.1 nm is the least value past the limit a table can
    # hold (the tests' cases sit at 5.0 and 5.1 nm on each side). EPS only absorbs the binary
    # rounding of decimal values.
    variable TOL 0.005
    variable EPS 1e-6
    variable cell negres_core
}

# The CDL's devices: {mos {name {model d g s b w l ng m} ...} other {name model ...}}, in the
# order of the CDL, w and l in um (w per instance of m). Anything in the cell it cannot read is
# an error, not a device less.
proc dineg::devices::read_cdl {file} {
    variable cell
    if {![file readable $file]} { error "devices: CDL '$file' not found (run 'make cdl' first)" }
    set fh [open $file]; set text [read $fh]; close $fh
    set mos [dict create]; set other [dict create]
    set in 0; set seen 0
    foreach l [dineg::netlist::lines $text] {
        set tok [regexp -all -inline {\S+} $l]
        set key [string tolower [lindex $tok 0]]
        if {$key eq ".subckt"} {
            if {$in} { error "devices: $file: .SUBCKT inside $cell: '$l'" }
            if {[string equal -nocase [lindex $tok 1] $cell]} { set in 1; set seen 1 }
            continue
        }
        if {$key eq ".ends"} { set in 0; continue }
        if {!$in} continue
        set name [string toupper [lindex $tok 0]]
        if {[dict exists $mos $name] || [dict exists $other $name]} { error "devices: $file: device $name twice in $cell" }
        switch -glob -- $name {
            M* {
                if {[llength $tok] < 6} { error "devices: $file: MOS line without d g s b model: '$l'" }
                lassign [lrange $tok 1 5] d g s b model
                set p [dict create ng 1 m 1]
                foreach t [lrange $tok 6 end] {
                    if {![regexp {^(\w+)=(\S+)$} $t -> k v]} { error "devices: $file: unreadable parameter '$t' in '$l'" }
                    dict set p [string tolower $k] $v
                }
                foreach k {w l} {
                    if {![dict exists $p $k]} { error "devices: $file: $name has no $k: '$l'" }
                    if {[catch {dineg::netlist::si [dict get $p $k]} v] || $v <= 0} {
                        error "devices: $file: $name $k='[dict get $p $k]' is not a positive size"
                    }
                    dict set p $k [expr {$v * 1e6}]
                }
                foreach k {ng m} {
                    if {![regexp {^[1-9][0-9]*$} [dict get $p $k]]} {
                        error "devices: $file: $name $k='[dict get $p $k]' is not a positive whole number"
                    }
                }
                dict set mos $name [dict create model $model d $d g $g s $s b $b \
                    w [dict get $p w] l [dict get $p l] ng [dict get $p ng] m [dict get $p m]]
            }
            R* - C* - Q* - D* {
                # the model is the last word before the parameters
                set words [lmap t [lrange $tok 1 end] {expr {[string match *=* $t] ? [continue] : $t}}]
                dict set other $name [lindex $words end]
            }
            default { error "devices: $file: unreadable line in $cell: '$l'" }
        }
    }
    if {!$seen} { error "devices: $file has no subckt $cell" }
    if {$in} { error "devices: $file: subckt $cell has no .ENDS" }
    if {![dict size $mos]} { error "devices: $file: no MOS device in $cell" }
    # Parallel devices (same model, L, gate, bulk and pair of diffusions) are combined by the kit
    # LVS into one on both sides: their fingers could not be told apart, so the check cannot run.
    set keys [dict create]
    dict for {n dv} $mos {
        set k [list [dict get $dv model] [format %.4f [dict get $dv l]] [dict get $dv g] [dict get $dv b] \
            [lsort [list [dict get $dv d] [dict get $dv s]]]]
        if {[dict exists $keys $k]} {
            error "devices: $file: [dict get $keys $k] and $n are in parallel (same nets, model and l):\
                the kit LVS combines them, so their fingers cannot be told apart"
        }
        dict set keys $k $n
    }
    return [dict create mos $mos other $other]
}

# The finger table (signoff/centroid.py's columns), read by the common-centroid check's reader,
# with every field this check uses held to its form.
proc dineg::devices::read_fingers {file} {
    if {![file readable $file]} { error "devices: finger table '$file' not found" }
    if {![llength [info procs ::dineg::centroid::read_table]]} {
        source [file join $dineg::root signoff centroid.tcl]
    }
    if {[catch {dineg::centroid::read_table $file} rows]} { error "devices: [regsub {^centroid: } $rows {}]" }
    foreach r $rows {
        set kind [dict get $r kind]
        if {$kind ni {dev other}} { error "devices: $file: unknown kind '$kind' (dev or other)" }
        foreach k {x y w l} {
            if {![string is double -strict [dict get $r $k]]} {
                error "devices: $file: gate $k '[dict get $r $k]' is not a number (row: [join [dict values $r] { }])"
            }
        }
        foreach k {w l} {
            if {[dict get $r $k] <= 0} { error "devices: $file: gate $k [dict get $r $k] at ([dict get $r x], [dict get $r y]) is not positive" }
        }
        if {$kind eq "dev" && [dict get $r dev] in {"" -}} { error "devices: $file: a device finger without a device name" }
    }
    if {![llength $rows]} { error "devices: $file holds no gate" }
    return $rows
}

# The CDL device a table name stands for: the same name (centroid.py gives every MOS of the kit
# LVS cross-reference its element letter M back), or "" for a name the CDL lacks.
proc dineg::devices::resolve {name mos} {
    set u [string toupper $name]
    return [expr {[dict exists $mos $u] ? $u : ""}]
}

proc dineg::devices::range {vals} {
    set a [tcl::mathfunc::min {*}$vals]; set b [tcl::mathfunc::max {*}$vals]
    # (an expr would turn "1.0000" back into 1.0)
    if {$b - $a < 5e-5} { return [format %.4f $a] }
    return [format %.4f..%.4f $a $b]
}

# Hold the finger table to the CDL. Returns a list of dicts, one per MOS device of the CDL in its
# order, then one per table name the CDL does not have:
#   name fingers expect w wexp l lexp pass why
proc dineg::devices::check {rows cdl} {
    variable TOL
    variable EPS
    set mos [dict get $cdl mos]
    set by [dict create]
    set unknown [dict create]
    foreach r $rows {
        if {[dict get $r kind] ne "dev"} continue
        set n [resolve [dict get $r dev] $mos]
        if {$n eq ""} { dict lappend unknown [dict get $r dev] $r } else { dict lappend by $n $r }
    }
    set out {}
    dict for {n d} $mos {
        set ng [dict get $d ng]; set m [dict get $d m]
        set want [expr {$ng * $m}]
        set wexp [expr {[dict get $d w] / $ng}]; set lexp [dict get $d l]
        set fs [expr {[dict exists $by $n] ? [dict get $by $n] : {}}]
        set res [dict create name $n fingers [llength $fs] expect $want wexp $wexp lexp $lexp w - l - pass 1 why {}]
        if {![llength $fs]} {
            dict set res pass 0
            dict lappend res why "not in the layout: no gate is paired with it"
            lappend out $res
            continue
        }
        dict set res w [range [lmap f $fs {dict get $f w}]]
        dict set res l [range [lmap f $fs {dict get $f l}]]
        if {[llength $fs] != $want} {
            dict set res pass 0
            dict lappend res why "[llength $fs] finger(s) in the layout, ng*m = $ng*$m = $want in the schematic"
        }
        foreach k {w l} e [list $wexp $lexp] what {w/ng l} {
            set off [lmap f $fs {expr {abs([dict get $f $k] - $e) > $TOL + $EPS ? $f : [continue]}}]
            if {[llength $off]} {
                dict set res pass 0
                dict lappend res why [format "%d of %d finger(s) with %s more than %.0f nm from %s %.4f um: %s" \
                    [llength $off] [llength $fs] $k [expr {$TOL * 1e3}] $what $e \
                    [join [lmap f $off {format "%.4f at (%.3f, %.3f)" [dict get $f $k] [dict get $f x] [dict get $f y]}] {, }]]
            }
        }
        lappend out $res
    }
    dict for {name fs} $unknown {
        lappend out [dict create name $name fingers [llength $fs] expect - wexp - lexp - \
            w [range [lmap f $fs {dict get $f w}]] l [range [lmap f $fs {dict get $f l}]] pass 0 \
            why [list "paired with a device the CDL does not have"]]
    }
    return $out
}

# One line per device, then the devices this check does not hold.
proc dineg::devices::report {results cdl} {
    set lines {}
    foreach r $results {
        set e [dict get $r wexp]; set le [dict get $r lexp]
        if {$e ne "-"} { set e [format %.4f $e]; set le [format %.4f $le] }
        lappend lines [format "%-5s fingers %2s/%-2s w %-6s um (w/ng %6s)  l %-6s um (l %6s)  %s" \
            [dict get $r name] [dict get $r fingers] [dict get $r expect] [dict get $r w] $e [dict get $r l] $le \
            [expr {[dict get $r pass] ? "PASS" : "FAIL"}]]
        foreach w [dict get $r why] { lappend lines "      FAIL: $w" }
    }
    dict for {n model} [dict get $cdl other] {
        lappend lines [format "%-5s %s: not checked here (no gate; its w and l are compared by the kit LVS)" $n $model]
    }
    return $lines
}

# The finger table of a layout (the kit LVS, then signoff/centroid.py) into dir; returns its path.
# Without an LVS match no finger can be named, and the check fails.
proc dineg::devices::extract {gds cdl dir} {
    if {![llength [info procs ::dineg::centroid::extract]]} {
        source [file join $dineg::root signoff centroid.tcl]
    }
    if {[catch {dineg::centroid::extract $gds $cdl $dir} res]} {
        error "devices: no finger table: [regsub {^centroid: } $res {}]"
    }
    lassign $res tsv msg
    puts [string trim $msg]
    return $tsv
}

namespace eval dineg::step {}

# Device structure of the layout against the CDL: the finger table from the layout (-gds, into
# -dir), or a given one (-fingers, e.g. a synthetic case), against -cdl.
proc dineg::step::devices {argv} {
    set o [dineg::flow::opts $argv [dict create gds [dineg::runs layout negres_core.gds] \
        cdl [dineg::runs cdl negres_core.cdl] dir [dineg::runs devices] fingers ""]]
    set t0 [clock milliseconds]
    # the CDL first: a bad one stops the step before anything is written
    set cdl [dineg::devices::read_cdl [dict get $o cdl]]
    set dir ""
    if {[dict get $o fingers] eq ""} {
        set gds [dict get $o gds]
        if {![file readable $gds]} { error "devices: layout '$gds' not found (run 'make layout' first)" }
        set dir [file normalize [dict get $o dir]]
        file delete -force $dir
        set tsv [dineg::devices::extract $gds [dict get $o cdl] $dir]
    } else {
        set tsv [dict get $o fingers]
    }
    set rows [dineg::devices::read_fingers $tsv]
    set res [dineg::devices::check $rows $cdl]
    puts [join [dineg::devices::report $res $cdl] \n]
    set bad [lmap r $res {expr {[dict get $r pass] ? [continue] : [dict get $r name]}}]
    set nmos [dict size [dict get $cdl mos]]
    set nother [llength [lmap r $rows {expr {[dict get $r kind] eq "other" ? 1 : [continue]}}]]
    set skipped [dict keys [dict get $cdl other]]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    if {$dir ne ""} {
        dineg::flow::summary $dir [list devices $nmos failed [llength $bad] seconds $secs]
    }
    set tail [format "; not checked: %s; %d gate(s) with no device (dummies) (%.1f s)" \
        [expr {[llength $skipped] ? [join $skipped { }] : "none"}] $nother $secs]
    if {[llength $bad]} {
        set nbad [llength [lmap n $bad {expr {[dict exists $cdl mos $n] ? $n : [continue]}}]]
        puts "DEVICES: $nbad of $nmos MOS devices drawn unlike the schematic,\
            [expr {[llength $bad] - $nbad}] layout device(s) not in the CDL$tail"
        error "devices: [llength $bad] device(s) drawn unlike the schematic: [join $bad {, }]"
    }
    puts [format "DEVICES: %d MOS devices drawn as the schematic (fingers = ng*m, finger w within %.0f nm of w/ng, l within %.0f nm of l)%s" \
        $nmos [expr {$dineg::devices::TOL * 1e3}] [expr {$dineg::devices::TOL * 1e3}] $tail]
}
