# centroid.tcl: the common-centroid check of the matched groups of negres_core.
#
# The finger table (signoff/centroid.py) gives every gate of the GDS at the centre of its gate
# shape, with the schematic device it belongs to (from the kit LVS cross-reference) or, for a gate
# LVS has no device for, the nets of its gate and both diffusion sides. For each matched group:
#   - the centroid of each member (a device, or a composite of devices), weighted by finger width;
#   - the largest distance between two member centroids must not exceed one finger pitch, the
#     smallest gate-to-gate distance in the group's row(s);
#   - in every row of the group, the gates right next to the group's span at both ends must be
#     dummies: gates with no device, whose gate and diffusions are all on VSS or the isolated
#     well's VBW (nmos) or VDD (pmos).
# A synthetic finger table (same columns) can be checked as it is, to prove the limit both ways.

namespace eval dineg::centroid {
    # group name -> members; a member is one device or the devices of one composite (top bottom)
    variable groups {
        C1/C4   {{M1 M5} {M4 M8}}
        C2/C3   {{M2 M6} {M3 M7}}
        CF1/CF2 {{M16 M17} {M18 M19}}
        M9/M10  {M9 M10}
        M11/M12 {M11 M12}
        bias    {M13 M14 M15 M27}
    }
}

# Finger table -> list of dicts {kind dev type x y w l g sl sr}
proc dineg::centroid::read_table {file} {
    if {![file readable $file]} { error "centroid: finger table '$file' not found" }
    set fh [open $file]; set x [read $fh]; close $fh
    set rows {}
    foreach line [split $x \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set f [split $line \t]
        if {[llength $f] != 10} { error "centroid: bad line in $file: '$line'" }
        lassign $f kind dev type x y w l g sl sr
        lappend rows [dict create kind $kind dev $dev type $type x $x y $y w $w l $l g $g sl $sl sr $sr]
    }
    return $rows
}

# y extent of a gate
proc dineg::centroid::yspan {r} {
    set h [expr {[dict get $r w] / 2.0}]
    return [list [expr {[dict get $r y] - $h}] [expr {[dict get $r y] + $h}]]
}

# a dummy: gate and both sides on the ring net of its well: VDD (pmos), VSS (nmos on the
# substrate) or VBW (nmos in the composites' isolated p-well)
proc dineg::centroid::is_dummy {r} {
    if {[dict get $r kind] ne "other"} { return 0 }
    set ok [expr {[dict get $r type] eq "p" ? {VDD} : {VSS VBW}}]
    set s [dict get $r g]
    return [expr {$s in $ok && [dict get $r sl] eq $s && [dict get $r sr] eq $s}]
}

# W-weighted centroid of the fingers of a list of devices: {x y n}
proc dineg::centroid::centre {table devs} {
    set sx 0.0; set sy 0.0; set sw 0.0; set n 0
    foreach r $table {
        if {[dict get $r kind] ne "dev" || [dict get $r dev] ni $devs} continue
        set w [dict get $r w]
        set sx [expr {$sx + $w * [dict get $r x]}]
        set sy [expr {$sy + $w * [dict get $r y]}]
        set sw [expr {$sw + $w}]
        incr n
    }
    if {$n == 0} { return {} }
    return [list [expr {$sx / $sw}] [expr {$sy / $sw}] $n]
}

# Check the groups (all, or those named in only). Returns a list of dicts:
#   group pass pitch offset members {label x y n ...} rows {y left right} why
proc dineg::centroid::check {table {only {}}} {
    variable groups
    set out {}
    foreach {g members} $groups {
        if {[llength $only] && $g ni $only} continue
        set res [dict create group $g pass 1 why {} members {} rows {} parts {}]
        set devs [concat {*}$members]
        # member centroids
        set cs {}
        foreach m $members {
            set c [centre $table $m]
            if {$c eq ""} {
                dict set res pass 0
                dict lappend res why "no fingers of [join $m +] in the layout"
                continue
            }
            lappend cs [list [join $m +] {*}$c]
            # composites: where its top and its bottom device sit, for the report
            if {[llength $m] == 2} {
                foreach d $m { dict lappend res parts [list $d {*}[centre $table [list $d]]] }
            }
        }
        dict set res members $cs
        if {![dict get $res pass]} { lappend out $res; continue }
        # rows of the group: its fingers whose gates overlap in y (fingers of one row may
        # differ in width and so in centre)
        set spans [lsort -real -index 0 [lmap r $table {
            expr {[dict get $r kind] eq "dev" && [dict get $r dev] in $devs ? [yspan $r] : [continue]}}]]
        set rowspans {}
        foreach sp $spans {
            lassign $sp a b
            if {[llength $rowspans] && $a < [lindex $rowspans end 1]} {
                lset rowspans end 1 [expr {max([lindex $rowspans end 1], $b)}]
            } else {
                lappend rowspans $sp
            }
        }
        set pitch ""
        foreach rs $rowspans {
            lassign $rs ya yb
            set ry [expr {($ya + $yb) / 2.0}]
            set row [lsort -real -index 1 [lmap r $table {
                lassign [yspan $r] a b
                expr {$a < $yb && $b > $ya ? [list $r [dict get $r x]] : [continue]}}]]
            set xs [lmap e $row {lindex $e 1}]
            foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
                set d [expr {$b - $a}]
                if {$d > 0.01 && ($pitch eq "" || $d < $pitch)} { set pitch $d }
            }
            set gx [lmap e $row {
                set r [lindex $e 0]
                expr {[dict get $r kind] eq "dev" && [dict get $r dev] in $devs ? [dict get $r x] : [continue]}}]
            set x1 [tcl::mathfunc::min {*}$gx]; set x2 [tcl::mathfunc::max {*}$gx]
            set left ""; set right ""
            foreach e $row {
                lassign $e r x
                if {$x < $x1 - 0.01} { set left [list $r $x] }
                if {$x > $x2 + 0.01 && $right eq ""} { set right [list $r $x] }
            }
            dict lappend res rows [list $ry $x1 $x2 $left $right]
        }
        if {$pitch eq ""} { set pitch 0.0 }
        dict set res pitch $pitch
        foreach rr [dict get $res rows] {
            lassign $rr ry x1 x2 left right
            foreach side {left right} e [list $left $right] edge [list $x1 $x2] {
                if {$e eq ""} {
                    dict set res pass 0
                    dict lappend res why [format "row y=%.3f: no gate at the %s end" $ry $side]
                    continue
                }
                lassign $e r x
                if {![is_dummy $r]} {
                    dict set res pass 0
                    dict lappend res why [format "row y=%.3f: the %s neighbour at x=%.3f is %s, not a dummy" $ry $side $x \
                        [expr {[dict get $r kind] eq "dev" ? "device [dict get $r dev]" : "a gate on [dict get $r g]/[dict get $r sl]/[dict get $r sr]"}]]
                } elseif {abs($x - $edge) > 1.5 * $pitch} {
                    dict set res pass 0
                    dict lappend res why [format "row y=%.3f: the %s dummy at x=%.3f is not next to the group" $ry $side $x]
                }
            }
        }
        # the largest distance between two member centroids
        set off 0.0
        foreach a $cs {
            foreach b $cs {
                set d [expr {hypot([lindex $a 1] - [lindex $b 1], [lindex $a 2] - [lindex $b 2])}]
                if {$d > $off} { set off $d }
            }
        }
        dict set res offset $off
        if {$off > $pitch + 1e-6} {
            dict set res pass 0
            dict lappend res why [format "centroids %.3f um apart, more than one finger pitch (%.3f um)" $off $pitch]
        }
        lappend out $res
    }
    if {[llength $only]} {
        foreach g $only { if {![dict exists $groups $g]} { error "centroid: unknown group '$g' (groups: [join [dict keys $groups] {, }])" } }
    }
    return $out
}

# a coordinate for printing, without the "-0.000" of a rounding residue
proc dineg::centroid::nz {v} { return [expr {abs($v) < 0.0005 ? 0.0 : $v}] }

# Report lines of check results.
proc dineg::centroid::report {results} {
    set lines {}
    foreach r $results {
        set m [lmap c [dict get $r members] {format "%s (%.3f, %.3f)" [lindex $c 0] [nz [lindex $c 1]] [nz [lindex $c 2]]}]
        if {[dict exists $r offset]} {
            set p [dict get $r pitch]
            lappend lines [format "%-8s %s  offset %.3f um = %.2f pitch (pitch %.3f um)  %s" [dict get $r group] \
                [join $m {  }] [dict get $r offset] [expr {$p > 0 ? [dict get $r offset] / $p : 0}] $p \
                [expr {[dict get $r pass] ? "PASS" : "FAIL"}]]
        } else {
            lappend lines [format "%-8s %s  FAIL" [dict get $r group] [join $m {  }]]
        }
        set parts [dict get $r parts]
        if {[llength $parts] == 4} {
            # composites A = top,bottom ; B = top,bottom: tops and bottoms side by side
            lassign $parts at ab bt bb
            lappend lines [format "         tops %s/%s %.3f um apart, bottoms %s/%s %.3f um apart" \
                [lindex $at 0] [lindex $bt 0] [expr {hypot([lindex $at 1] - [lindex $bt 1], [lindex $at 2] - [lindex $bt 2])}] \
                [lindex $ab 0] [lindex $bb 0] [expr {hypot([lindex $ab 1] - [lindex $bb 1], [lindex $ab 2] - [lindex $bb 2])}]]
        }
        foreach rr [dict get $r rows] {
            lassign $rr ry x1 x2 left right
            lappend lines [format "         row y=%.3f: fingers %.3f .. %.3f, dummies at %s | %s" $ry $x1 $x2 \
                [expr {$left eq "" ? "-" : [format %.3f [lindex $left 1]]}] \
                [expr {$right eq "" ? "-" : [format %.3f [lindex $right 1]]}]]
        }
        foreach w [dict get $r why] { lappend lines "         FAIL: $w" }
    }
    return $lines
}

# Finger table of a layout: the kit LVS (for the device cross-reference) into dir/lvs, then
# centroid.py into dir/fingers.tsv. LVS must match, or fingers cannot be named.
proc dineg::centroid::extract {gds cdl dir} {
    file mkdir $dir
    set r [dineg::lvs::run $gds $cdl negres_core [file join $dir lvs]]
    if {![dict get $r match]} {
        error "centroid: LVS does not match ([dict get $r why]), so fingers cannot be named (see $dir/lvs/lvs.log)"
    }
    set tsv [file join $dir fingers.tsv]
    set py [dineg::kit::tool python]
    if {[catch {exec $py [file join $dineg::root signoff centroid.py] [file normalize $gds] \
            [dict get $r lvsdb] negres_core $tsv 2>@1} out]} {
        error "centroid: finger extraction failed: $out"
    }
    return [list $tsv $out [dict get $r seconds]]
}
