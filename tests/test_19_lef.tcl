# The LEF abstract of negres_core (flow lef: signoff/lef.tcl in Magic) and its check against the
# GDS (flow lefcheck, signoff/lefcheck.tcl + lefcheck.py). The written LEF is the committed view
# and passes the check; planted cases, each the real LEF with one edit written into the run
# folder, fail it naming the term that differs (and only the terms that edit touches); a LEF or
# GDS that is missing or garbled stops the check with a message naming it.

proc t19_need {} {
    if {![file exists [R layout negres_core.gds]] || ![file exists [R layout negres_core.mag]]} { ok cdl; ok layout }
    if {![file exists [R negres_core.lef]] || ![file exists [R lef gds_facts.txt]]} { ok lef -out [R] }
}

proc t19_read {f} { set fh [open $f]; set x [read $fh]; close $fh; return $x }

# The real LEF with edits, each "from to": from must occur exactly once (a literal string) or,
# given as "-re pattern to", match exactly once. Written to runs/lefcases/<name>.lef.
proc t19_case {name args} {
    set x [t19_read [R negres_core.lef]]
    while {[llength $args]} {
        if {[lindex $args 0] eq "-re"} {
            lassign $args - re to; set args [lrange $args 3 end]
            set n [regsub -all -- $re $x $to x]
        } else {
            lassign $args from to; set args [lrange $args 2 end]
            set n [regexp -all -- "***=$from" $x]
            set x [string map [list $from $to] $x]
        }
        if {$n != 1} { error "case $name: the edit matched $n times, once expected" }
    }
    file mkdir [R lefcases]
    set f [R lefcases $name.lef]
    set fh [open $f w]; puts -nonewline $fh $x; close $fh
    return $f
}

# a SIZE statement with w and h moved by dw and dh
proc t19_size {w dw h dh} { return [format "SIZE %.3f BY %.3f ;" [expr {$w + $dw}] [expr {$h + $dh}]] }

# the terms a lefcheck output marks FAIL
proc t19_failed {out} {
    return [lsort [lmap {- t} [regexp -all -inline -line {^FAIL\s+((?:pin|obs)\s+\S+|\S+)} $out] {set t}]]
}

# lefcheck on a case must fail naming pattern, with exactly the terms terms failing
proc t19_fails {name pattern terms f} {
    set out [fails $pattern lefcheck -lef $f -dir [R lefcases $name]]
    set got [t19_failed $out]
    check {$got eq [lsort $terms]} "case $name: failing terms '$got', expected '[lsort $terms]':\n$out"
    return $out
}

test lef_written {
    if {![file exists [R layout negres_core.gds]] || ![file exists [R layout negres_core.mag]]} { ok cdl; ok layout }
    ok lef -out [R]
    set x [t19_read [R negres_core.lef]]
    # the committed view must be the one the layout gives
    set y [t19_read [dineg::path cells negres_core negres_core.lef]]
    check {$x eq $y} "cells/negres_core/negres_core.lef differs from the layout's LEF: run make lef and commit it"
    # and it matches the GDS in every term
    set out [ok lefcheck -lef [dineg::path cells negres_core negres_core.lef] -dir [R lefcheck]]
    check {![llength [t19_failed $out]]} "lefcheck passed with FAIL terms:\n$out"
    foreach t {size origin foreign inside pins {pin V1} {pin V2} {pin IBIAS} {pin VDD} {pin VSS}
               {obs Metal1} {obs Metal2} {obs Metal3} {obs Metal4} {obs Metal5}} {
        check {[regexp -line "^ok\\s+$t\\M" $out]} "lefcheck printed no passing term '$t':\n$out"
    }
    check {[regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $x -> w h]} "LEF has no SIZE"
    set pins [lmap {- p d u} [regexp -all -inline {PIN (\S+)\s+DIRECTION (\S+) ;\s+USE (\S+) ;} $x] {list $p $d $u}]
    set obs [lmap {- l} [regexp -all -inline {LAYER (\S+) ;\s+RECT} [string range $x [string first "  OBS" $x] end]] {set l}]
    return [format "%s x %s um = %.1f um2; pins %s; OBS %s" $w $h [expr {$w * $h}] \
        [join [lmap p $pins {join $p /}] ", "] [join [lsort -unique $obs] " "]]
}

test lef_check_planted {
    t19_need
    set x [t19_read [R negres_core.lef]]
    regexp {SIZE (\S+) BY (\S+) ;} $x -> w h
    regexp {ORIGIN (\S+) (\S+) ;} $x -> ox oy
    set sz "SIZE $w BY $h ;"
    set res {}

    # SIZE: the review's 0.06 um short (the tie ring's implant outside), one grid step (5 nm)
    # either way in width and height, one database unit long (the limit: passes) and two (fails).
    # A short SIZE also leaves the rectangles at the old edge outside the box.
    t19_fails size_review {size: SIZE} {size inside} [t19_case size_review $sz [t19_size $w -0.06 $h 0]]
    # as Magic wrote it from its own bounding box before: ORIGIN and SIZE both on the active edge
    t19_fails size_magic_bbox {size: SIZE} {size origin inside} [t19_case size_magic_bbox $sz [t19_size $w -0.06 $h 0] \
        "ORIGIN $ox $oy ;" [format "ORIGIN %.3f %s ;" [expr {$ox - 0.03}] $oy]]
    t19_fails size_step_short {size: SIZE} {size inside} [t19_case size_step_short $sz [t19_size $w -0.005 $h 0]]
    t19_fails size_step_long {size: SIZE} {size} [t19_case size_step_long $sz [t19_size $w 0.005 $h 0]]
    t19_fails height_step_short {size: SIZE} {size inside} [t19_case height_step_short $sz [t19_size $w 0 $h -0.005]]
    t19_fails height_step_long {size: SIZE} {size} [t19_case height_step_long $sz [t19_size $w 0 $h 0.005]]
    foreach {case dw} {size_1dbu_long 0.001 size_1dbu_short -0.001} {
        set out [ok lefcheck -lef [t19_case $case $sz [t19_size $w $dw $h 0]] -dir [R lefcases $case]]
        check {![llength [t19_failed $out]]} "$case: SIZE one database unit off should pass:\n$out"
    }
    t19_fails size_2dbu_long {size: SIZE} {size} [t19_case size_2dbu_long $sz [t19_size $w 0.002 $h 0]]
    t19_fails size_2dbu_short {size: SIZE} {size inside} [t19_case size_2dbu_short $sz [t19_size $w -0.002 $h 0]]
    t19_fails origin_step {origin: ORIGIN} {origin inside} [t19_case origin_step "ORIGIN $ox $oy ;" [format "ORIGIN %s %.3f ;" $ox [expr {$oy + 0.005}]]]
    lappend res "SIZE -0.06 um, +-5 nm (width, height), +-2 dbu fail, +-1 dbu passes, ORIGIN +5 nm fails"

    # pins: one pin each time
    t19_fails no_direction {pin V1: no DIRECTION} {{pin V1}} [t19_case no_direction "  PIN V1\n    DIRECTION INOUT ;\n" "  PIN V1\n"]
    t19_fails no_use {pin VSS: no USE} {{pin VSS}} [t19_case no_use "    USE GROUND ;\n" ""]
    t19_fails use_signal {pin VDD: USE SIGNAL, intended POWER} {{pin VDD}} [t19_case use_signal "USE POWER ;" "USE SIGNAL ;"]
    t19_fails direction_input {pin IBIAS: DIRECTION INPUT, intended INOUT} {{pin IBIAS}} \
        [t19_case direction_input "  PIN IBIAS\n    DIRECTION INOUT ;" "  PIN IBIAS\n    DIRECTION INPUT ;"]
    # (the gap its shape had in the Metal3 OBS is then a hole with no pin in it)
    t19_fails pin_missing {pin IBIAS: in the GDS .* no PIN in the LEF} {{pin IBIAS} {obs Metal3}} [t19_case pin_missing -re {  PIN IBIAS\n.*?  END IBIAS\n} ""]
    t19_fails pin_extra {pins: in the LEF, no label in the GDS: VBW} {pins} \
        [t19_case pin_extra "  OBS\n" "  PIN VBW\n    DIRECTION INOUT ;\n    USE ANALOG ;\n    PORT\n      LAYER Metal3 ;\n        RECT -0.150 10.000 0.150 10.300 ;\n    END\n  END VBW\n  OBS\n"]
    # V2's shape slid 6 um down its own trunk: still on its metal, off its label and pin shape,
    # into the OBS (and the OBS gap it leaves behind has no pin in it)
    regexp {PIN V2\n.*?RECT (\S+) (\S+) (\S+) (\S+) ;} $x -> a b c d
    t19_fails pin_off_label {pin V2: no Metal3 shape covers the label} {{pin V2} {obs Metal3}} \
        [t19_case pin_off_label "RECT $a $b $c $d ;" [format "RECT %s %.3f %s %.3f ;" $a [expr {$b - 6}] $c [expr {$d - 6}]]]
    # V1's shape one grid step wider than the metal under it
    regexp {PIN V1\n.*?RECT (\S+) (\S+) (\S+) (\S+) ;} $x -> a b c d
    t19_fails pin_off_metal {pin V1: shape .* off the GDS Metal3} {{pin V1}} \
        [t19_case pin_off_metal "RECT $a $b $c $d ;" [format "RECT %.3f %s %s %s ;" [expr {$a - 0.005}] $b $c $d]]
    # an OBS rectangle over VDD's pin shape
    t19_fails pin_under_obs {pin VDD: shape .* under OBS} {{pin VDD}} \
        [t19_case pin_under_obs "      LAYER Metal4 ;\n" "        RECT -0.100 70.000 0.100 71.000 ;\n      LAYER Metal4 ;\n"]
    lappend res "no DIRECTION, no USE, wrong USE/DIRECTION, missing, extra, off label, off metal, under OBS: each fails its pin"

    # OBS: one layer each time
    t19_fails obs_m4_missing {obs Metal4: no OBS on Metal4} {{obs Metal4}} [t19_case obs_m4_missing -re {      LAYER Metal4 ;\n(        RECT [^\n]*\n)+} ""]
    t19_fails obs_m5_missing {obs Metal5: no OBS on Metal5 \(the layer above the highest drawn, Metal4\)} {{obs Metal5}} \
        [t19_case obs_m5_missing -re {      LAYER Metal5 ;\n(        RECT [^\n]*\n)+} ""]
    t19_fails obs_m4_m5_missing {obs Metal4: no OBS} {{obs Metal4} {obs Metal5}} \
        [t19_case obs_m4_m5_missing -re {      LAYER Metal4 ;\n(        RECT [^\n]*\n)+      LAYER Metal5 ;\n(        RECT [^\n]*\n)+} ""]
    # the review's case: Metal4 blocked only where it is drawn (Magic's -hide without OBS_BBOX)
    set facts [t19_read [R lef gds_facts.txt]]
    check {[regexp -line {^layer 50 0 (\S+) (\S+) (\S+) (\S+)$} $facts -> l b r t]} "no Metal4 extent in [R lef gds_facts.txt]"
    t19_fails obs_m4_short {obs Metal4: [0-9.]+ um2 within .* not blocked} {{obs Metal4}} \
        [t19_case obs_m4_short -re {(LAYER Metal4 ;\n\s+)RECT [^;]*;} [format "\\1RECT %.3f %.3f %.3f %.3f ;" [expr {$l / 1e3}] [expr {$b / 1e3}] [expr {$r / 1e3}] [expr {$t / 1e3}]]]
    # the gap left of V1's pin one grid step wider than Metal3's spacing (0.21 um: the limit the
    # real LEF sits at)
    regexp {LAYER Metal3 ;\n\s+RECT (\S+) (\S+) (\S+) (\S+) ;} [string range $x [string first "  OBS\n" $x] end] -> a b c d
    t19_fails obs_gap_wide {obs Metal3: .* not blocked} {{obs Metal3}} \
        [t19_case obs_gap_wide "RECT $a $b $c $d ;" [format "RECT %s %s %.3f %s ;" $a $b [expr {$c - 0.005}] $d]]
    lappend res "Metal4, Metal5, both missing, Metal4 short, Metal3 gap +5nm: each fails its layer"

    # statements the check does not read, in the MACRO, a PIN and the OBS; a layer the kit lacks
    fails {line \d+: unparsed statement 'FOO' in MACRO negres_core} lefcheck -lef [t19_case unparsed_macro "  FOREIGN" "  FOO BAR ;\n  FOREIGN"] -dir [R lefcases unparsed_macro]
    fails {line \d+: unparsed statement 'MUSTJOIN' in PIN V2} lefcheck -lef [t19_case unparsed_pin "  PIN V2\n" "  PIN V2\n    MUSTJOIN V1 ;\n"] -dir [R lefcases unparsed_pin]
    fails {line \d+: unparsed statement 'POLYGON' in OBS} lefcheck -lef [t19_case unparsed_obs "      LAYER Metal5 ;\n" "      LAYER Metal5 ;\n        POLYGON 0 0 1 0 1 1 ;\n"] -dir [R lefcases unparsed_obs]
    fails {LAYER 'Metal6' is not a layer of the kit's tech LEF} lefcheck -lef [t19_case bad_layer "LAYER Metal5 ;" "LAYER Metal6 ;"] -dir [R lefcases bad_layer]
    lappend res "unparsed lines in MACRO, PIN, OBS and an unknown layer stop the check"

    # inputs missing or garbled
    set fh [open [R lefcases truncated.lef] w]; puts -nonewline $fh [string range $x 0 [expr {[string first "  OBS" $x] + 20}]]; close $fh
    fails {cut short} lefcheck -lef [R lefcases truncated.lef] -dir [R lefcases truncated]
    fails {LEF '.*nothere.lef' not found} lefcheck -lef [R lefcases nothere.lef] -dir [R lefcases nothere]
    fails {GDS '.*nothere.gds' not found} lefcheck -lef [R negres_core.lef] -gds [R lefcases nothere.gds] -dir [R lefcases nothere]
    set fh [open [R lefcases garbled.gds] w]; fconfigure $fh -translation binary; puts -nonewline $fh [string repeat "not a GDS file\n" 20]; close $fh
    fails {cannot read GDS '.*garbled.gds'} lefcheck -lef [R negres_core.lef] -gds [R lefcases garbled.gds] -dir [R lefcases garbled]
    fails {lef: GDS '.*nothere.gds' not found} lef -gds [R lefcases nothere.gds] -out [R lefcases]
    check {![file exists [R lefcases negres_core.lef]]} "a refused lef step wrote a LEF"
    lappend res "a cut LEF, a missing LEF or GDS and a garbled GDS stop it"
    return [join $res "; "]
}
