# The schematic names of the nets of Magic's extraction (signoff/netnames.py through the kit LVS
# cross-reference, flow step netnames): on the real layout, against the layout's own geometry and
# devices, and on copies of the .ext with one line changed, each of which must fail by name.

# The layout, its LVS and its extraction, made here when missing (from the first one missing on).
proc netnames_need {} {
    set have [list [file exists [R cdl negres_core.cdl]] [file exists [R layout negres_core.gds]] \
        [llength [glob -nocomplain [R lvs *.lvsdb]]] [file exists [R pex negres_core_flat.ext]]]
    set from [lsearch $have 0]
    if {$from < 0} return
    foreach step [lrange {cdl layout lvs pex} $from end] { ok $step }
}

proc netnames_text {file} { set fh [open $file]; set x [read $fh]; close $fh; return $x }

# A copy of the real .ext with the record of node `name` rewritten by regsub re -> sub; the record
# must exist and change, so a case never runs on an unchanged file.
proc netnames_mutant {name re sub out} {
    set lines {}
    set hit 0
    foreach l [split [netnames_text [R pex negres_core_flat.ext]] \n] {
        if {[regexp "^(node|substrate) \"[string map {# \\#} $name]\" " $l]} {
            set new [regsub $re $l $sub]
            if {$new eq $l} { error "mutant: '$re' does not change the record of $name" }
            set l $new
            incr hit
        }
        lappend lines $l
    }
    if {$hit != 1} { error "mutant: $hit records of node $name in the .ext" }
    file mkdir [file dirname $out]
    set fh [open $out w]; puts -nonewline $fh [join $lines \n]; close $fh
    return $out
}

# The record of node name moved to (x, y) in .ext units.
proc netnames_moved {name x y out} {
    return [netnames_mutant $name {^(\S+ "[^"]+" \S+ \S+) -?\d+ -?\d+ } "\\1 $x $y " $out]
}

# Node and substrate records of the real .ext: {name x y type}
proc netnames_nodes {} {
    set out {}
    foreach {- name x y type} [regexp -all -inline -line {^(?:node|substrate) "([^"]+)" \S+ \S+ (-?\d+) (-?\d+) (\S+)} \
            [netnames_text [R pex negres_core_flat.ext]]] {
        lappend out [list $name $x $y $type]
    }
    return $out
}

test netnames_real_layout {
    netnames_need
    set out [ok netnames]
    set map [dineg::netnames::read_table [R pex netnames.tsv]]
    set nodes [netnames_nodes]
    check {[llength $nodes] > 20} "only [llength $nodes] node records in the .ext"
    # every node of the .ext named, nothing else
    foreach n $nodes {
        lassign $n name x y type
        check {[dict exists $map $name]} "Magic net $name (type $type) has no name:\n$out"
        if {$type eq "xres"} {
            check {[dict get $map $name] eq "-"} "the rhigh body $name is named [dict get $map $name], not -"
        } else {
            check {[dict get $map $name] ne "-"} "$name (type $type) is named -"
        }
    }
    check {[dict size $map] == [llength $nodes]} "the table has [dict size $map] names for [llength $nodes] nodes"
    foreach p {V1 V2 VDD VSS IBIAS} {
        check {[dict exists $map $p] && [dict get $map $p] eq $p} "the labelled net $p is not named $p:\n$out"
    }
    set named [lmap s [dict values $map] {expr {$s eq "-" ? [continue] : $s}}]
    check {[llength $named] == [llength [lsort -unique $named]]} "two Magic nets share a schematic name: $named"
    # every net of the schematic has its Magic net
    set cdl [netnames_text [R cdl negres_core.cdl]]
    set sch {}
    foreach l [split $cdl \n] {
        switch -regexp -- $l {
            {^M} { lappend sch {*}[lrange $l 1 4] }
            {^R} { lappend sch {*}[lrange $l 1 3] }
        }
    }
    set sch [lsort -unique $sch]
    foreach s {SA SB GA GB FA FB NA NB VBW} { check {$s in $sch} "the schematic has no net $s" }
    set missing [lmap s $sch {expr {$s in $named ? [continue] : $s}}]
    check {![llength $missing]} "schematic nets with no Magic net: $missing"
    return "[dict size $map] Magic nets on all [llength $sch] schematic nets: [join [lmap {m s} $map {expr {"$m=$s"}}] {, }]"
}

test netnames_agree_with_geometry_and_devices {
    netnames_need
    if {![file exists [R pex netnames.tsv]]} { ok netnames }
    set map [dineg::netnames::read_table [R pex netnames.tsv]]
    set ext [netnames_text [R pex negres_core_flat.ext]]
    # By hand from the floorplan (cells/negres_core/layout.tcl, mirror-symmetric about x = 0 with
    # V1 left): the FVF sinks M20 (left) and M21 (right) are the only devices of L = 0.5 um
    # (l=100 units of 5 nm) besides the dummies closing their rows (every terminal on VSS); M20's
    # gate is GA and its drain SA, M21's GB and SB; their sources VSS.
    set sinks {}
    foreach {line model x l} [regexp -all -inline -line {^device msubckt (\S+) (-?\d+) \S+ \S+ \S+ l=(\d+) .*$} $ext] {
        if {$l != 100} continue
        set q [regexp -all -inline {"[^"]+"} $line]
        set g [dict get $map [string trim [lindex $q 1] \"]]
        set sd [lsort -unique [lmap t [lrange $q 2 end] {dict get $map [string trim $t \"]}]]
        if {$g eq "VSS" && $sd eq "VSS"} continue
        dict incr sinks [expr {$x < 0 ? "left" : "right"}]
        lassign [expr {$x < 0 ? {GA SA} : {GB SB}}] eg es
        check {$g eq $eg && $sd eq [lsort [list $es VSS]]} "the sink finger at x=$x has gate $g and diffusions $sd, not $eg and $es/VSS"
    }
    check {[dict size $sinks] == 2 && [dict get $sinks left] == 8 && [dict get $sinks right] == 8} "fingers of L 0.5 um: $sinks, the two sinks of ng=8 have 8 each side"
    # the isolated p-well (Magic's only pw node) is the composites' well VBW
    set pw [lmap n [netnames_nodes] {expr {[lindex $n 3] eq "pw" ? [lindex $n 0] : [continue]}}]
    check {[llength $pw] == 1 && [dict get $map [lindex $pw 0]] eq "VBW"} "the p-well node(s) $pw are not VBW"
    # Device by device: Magic's devices under the names are the CDL's (model, L, gate, the set of
    # diffusion nets; bulk apart: Magic does not see the isolated well), each CDL device with ng*m
    # fingers; the dummies (every terminal on VSS, VDD or VBW) have no CDL device.
    set sch {}
    foreach l [split [netnames_text [R cdl negres_core.cdl]] \n] {
        if {[regexp {^(M\S+) (\S+) (\S+) (\S+) \S+ (\S+) .*\ml=(\S+)u ng=(\d+) m=(\d+)} $l -> n d g s model len ng m]} {
            dict set sch [list $model [format %.3f $len] $g [lsort -unique [list $d $s]]] [list $n [expr {$ng * $m}]]
        } elseif {[regexp {^(R\S+) (\S+) (\S+) \S+ (\S+) .*\ml=(\S+)u} $l -> n a b model len]} {
            dict set sch [list $model [format %.3f $len] - [lsort [list $a $b]]] [list $n 1]
        }
    }
    check {[dict size $sch] == 35} "[dict size $sch] devices read from the CDL, 35 expected"
    set count {}; set dummies 0; set odd {}
    foreach {line kind model l} [regexp -all -inline -line {^device (msubckt|rsubckt) (\S+) \S+ \S+ \S+ \S+ (?:w=\d+ )?l=(\d+) .*$} $ext] {
        set q [lmap t [regexp -all -inline {"[^"]+"} $line] {dict get $map [string trim $t \"]}]
        set len [format %.3f [expr {$l * 0.005}]]
        if {$kind eq "rsubckt"} {
            set key [list $model $len - [lsort [lrange $q 2 end]]]
        } else {
            set key [list $model $len [lindex $q 1] [lsort -unique [lrange $q 2 end]]]
            if {[llength [lsort -unique [lrange $q 1 end]]] == 1 && [lindex $q 1] in {VSS VDD VBW}} { incr dummies; continue }
        }
        if {![dict exists $sch $key]} { lappend odd $key; continue }
        dict incr count [lindex [dict get $sch $key] 0]
    }
    check {![llength $odd]} "Magic devices that are no schematic device under the names: [join $odd {; }]"
    foreach {key v} $sch {
        lassign $v n f
        set got [expr {[dict exists $count $n] ? [dict get $count $n] : 0}]
        check {$got == $f} "$n: $got Magic devices under its nets, $f fingers in the CDL"
    }
    return "sinks: 8 fingers each side, M20 on GA/SA left, M21 on GB/SB right; p-well [lindex $pw 0] = VBW;\
        [dict size $sch] CDL devices each with its fingers in Magic's devices under the names, $dummies dummies"
}

# The LVS database of the real layout, for the cases below.
proc netnames_lvsdb {} {
    set dbs [glob -nocomplain [R lvs *.lvsdb]]
    if {[llength $dbs] != 1} { error "[llength $dbs] .lvsdb files in [R lvs]" }
    return [lindex $dbs 0]
}

# Run the step on ext (and the real layout and LVS unless given) into out; it must fail naming
# pattern and leave no table behind.
proc netnames_refused {pattern ext out args} {
    set o [dict merge [dict create -gds [R layout negres_core.gds] -lvsdb [netnames_lvsdb]] $args]
    file delete -force $out
    set msg [fails $pattern netnames {*}$o -ext $ext -out $out]
    check {![file exists $out]} "a table was written although the step failed: $out"
    return $msg
}

# The line number of node name's record in the real .ext.
proc netnames_line {name} {
    return [expr {[lsearch -regexp [split [netnames_text [R pex negres_core_flat.ext]] \n] "^(node|substrate) \"$name\" "] + 1}]
}

test netnames_refuses_bad_input {
    netnames_need
    set d [R netnames-bad]
    file mkdir $d
    set out $d/netnames.tsv
    set ext [R pex negres_core_flat.ext]
    # a record whose capacitance is no number, and one that lost its last area/perimeter value
    set n [netnames_line {a_n1998_6216#}]
    netnames_refused "unreadable node line\\(s\\):\\s+$n: 'node \"a_n1998_6216#\" \\S+ abc " \
        [netnames_mutant a_n1998_6216# {^(node "[^"]+" \S+) \S+} {\1 abc} $d/garbled.ext] $out
    netnames_refused "(?n)^\\s*$n: 23 area/perimeter values, 24 expected" \
        [netnames_mutant a_n1998_6216# { -?\d+\s*$} {} $d/short.ext] $out
    # a Magic type the table does not know
    netnames_refused {unknown Magic layer type\(s\): 'foo' \(w_n3160_10220#\)} \
        [netnames_mutant w_n3160_10220# { pw } { foo } $d/unknown.ext] $out
    # no scale line: the unit of every point unknown
    set fh [open $d/noscale.ext w]; puts -nonewline $fh [regsub -line {^scale .*$} [netnames_text $ext] {}]; close $fh
    netnames_refused {no scale line} $d/noscale.ext $out
    # missing and garbled inputs
    netnames_refused {LVS database \(\.lvsdb\) '[^']*none\.lvsdb' not found} $ext $out -lvsdb $d/none.lvsdb
    set fh [open $d/cut.lvsdb w]; puts -nonewline $fh [string range [netnames_text [netnames_lvsdb]] 0 19999]; close $fh
    netnames_refused {cannot read LVS database '[^']*cut\.lvsdb'} $ext $out -lvsdb $d/cut.lvsdb
    netnames_refused {Magic \.ext '[^']*none\.ext' not found} $d/none.ext $out
    netnames_refused {layout GDS '[^']*none\.gds' not found} $ext $out -gds $d/none.gds
    # the default LVS database, when the run has none
    file mkdir $d/empty
    fails {0 \.lvsdb files in .*empty/lvs, one expected} -env [list DINEG_RUNS $d/empty] netnames
    # the table's reader: a line of three fields, a Magic net twice, no names
    foreach {text why} [list "a\tSA\tx\n" {not 'magic<TAB>schematic'} "a\tSA\na\tSB\n" {Magic net 'a' twice} "# magic\tschematic\n" {holds no names}] {
        set fh [open $d/bad.tsv w]; puts -nonewline $fh $text; close $fh
        set st [catch {dineg::netnames::read_table $d/bad.tsv} err]
        check {$st && [string match *$why* $err]} "the table reader took a bad table ($why): $err"
    }
    return "garbled record, short record, unknown type, no scale line, missing/garbled .lvsdb, missing .ext, missing GDS, no LVS run, bad tables: each refused by name, no table written"
}

# A node's point moved one .ext unit (5 nm) off its conductor names no net; on its own corner
# (the real run) and on the last unit inside, it names its net. One case per kind of probe.
test netnames_point_limits {
    netnames_need
    set d [R netnames-limits]
    set out $d/netnames.tsv
    set rep {}
    foreach {name kind x y} {IBIAS Metal3 -31 -240   a_n1998_6216# Activ -1999 6216   a_n2902_6142# GatPoly -2903 6142} {
        set msg [netnames_refused "(?n)1 Magic node\\(s\\) cannot be named:\n\\s+[string map {# \\#} $name] at \[^\\n\]*: no net on $kind$" \
            [netnames_moved $name $x $y $d/off.ext] $out]
        lappend rep "$name one unit off its corner: no net on $kind"
    }
    # the isolated p-well: its nBuLay spans x = -16.6 .. 16.6 um (-3320 .. 3320 units); a point in
    # the last unit inside names VBW, one unit farther out no well
    ok netnames -ext [netnames_moved w_n3160_10220# -3320 10220 $d/in.ext] -out $out
    set map [dineg::netnames::read_table $out]
    check {[dict get $map w_n3160_10220#] eq "VBW"} "the p-well point in the nBuLay's last unit is [dict get $map w_n3160_10220#], not VBW"
    netnames_refused {(?n)1 Magic node\(s\) cannot be named:\n\s+w_n3160_10220# at [^\n]*: the p-well point is in no nBuLay$} \
        [netnames_moved w_n3160_10220# -3321 10220 $d/out.ext] $out
    lappend rep "p-well at x=-3320 VBW, at -3321 in no nBuLay"
    return [join $rep {; }]
}

# Two Magic nodes on one schematic net: FA's poly node moved onto NBI's poly corner. Only that pair
# is named; every other node still maps alone.
test netnames_two_nodes_one_net {
    netnames_need
    set d [R netnames-twice]
    set msg [netnames_refused {(?n)Magic nodes on one schematic net: NBI <- a_n2902_6142#, a_n2516_6142#$} \
        [netnames_moved a_n2516_6142# -2902 6142 $d/twice.ext] $d/netnames.tsv]
    regexp -line {dineg: error: .*$} $msg line
    return $line
}

# An LVS that did not match names nothing: the V1-V2 bridge (faults/v1v2_short.py) on a copy.
test netnames_refuses_failed_lvs {
    netnames_need
    set d [R netnames-lvs-fail]
    file mkdir $d
    exec [dineg::kit::tool python] [dineg::path faults v1v2_short.py] [R layout negres_core.gds] $d/negres_core.gds 2>@1
    fails {netlists do not match} lvs -gds $d/negres_core.gds -dir $d/lvs
    set db [glob -nocomplain $d/lvs/*.lvsdb]
    check {[llength $db] == 1} "the failed LVS wrote no .lvsdb"
    set msg [netnames_refused {the LVS comparison of negres_core did not match} [R pex negres_core_flat.ext] $d/netnames.tsv \
        -gds $d/negres_core.gds -lvsdb [lindex $db 0]]
    regexp -line {dineg: error: .*$} $msg line
    return $line
}
