# extract.tcl: the extracted view of a cell, built from what Magic extracts (signoff/pex.tcl).
#
# Magic gives two netlists of one extraction of the flattened layout:
#   <cell>.cc.spice  its C netlist (ext2spice): every net's capacitance to the substrate and every
#                    coupling capacitance between two nets, each net one node;
#   <cell>.rc.spice  the same with extresist's resistor network (ext2spice extresist on): every
#                    net cut into subnodes (<net>.n<k>, <net>.t<k>) joined by resistors, the devices
#                    on the subnodes they touch.
# extresist keeps no coupling capacitor of a net it cuts: it adds each coupling to the substrate
# capacitance of both nets, and keeps a coupling only between two nets it did not cut, where it is
# then counted twice (Magic 8.3.629; Magic issue 550). On negres_core its RC netlist keeps 35 of
# the 230 fF of coupling, SA -39 %, V1 +39 %, VSS +400 % (`make pex`, caps.tsv). The extracted view
# here therefore takes its resistor network and devices from the RC netlist and every capacitance
# from the C netlist:
#   - a net's capacitance to the substrate goes onto its subnodes in proportion to the capacitance
#     extresist gave each subnode (its share of the net's area and perimeter), each piece to the
#     substrate's (VSS) subnode nearest to it;
#   - a coupling between nets N and M is split in two halves, one from each side: N's subnodes,
#     each with its weight (as above), each paired with M's subnode nearest to it, and the half
#     put on the `pieces` (default 2) heaviest of those pairs in proportion to their weights (0:
#     on every pair). Spread
#     over every pair the view holds ten times the capacitors and simulates seven times slower, and
#     the |Z12| bandwidth at tt 27 C moves by 0.01 % (tests/test_6_ac_noise.tcl).
# So every net's total capacitance and every coupling's value are Magic's own; only where along a
# net a capacitance sits is approximated (by area). Capacitors that join the same pair of nodes are
# summed. A capacitor on a node that no device, resistor or pin touches (the body of a poly
# resistor, whose capacitance the kit's resistor model already carries) is dropped and reported.
# The view is held to a second, plain C extraction of the layout (no resistance extracted):
# check_caps.
#
# Devices that Magic extracted with a terminal missing (a MOS capacitor or a dummy whose source and
# drain are one net: "device missing 1 terminal") get the second diffusion's area and perimeter
# back: ext2spice gives them 0 (RC netlist) or the whole net's diffusion (C netlist), where the
# kit's one-finger generator cell draws source and drain alike. A device whose source and drain
# are one net in the layout but not in the schematic is a short and fails the extraction.

namespace eval dineg::extract {
    # the substrate node of the C netlist (Magic's `substrate` node of the .ext)
    variable substrate VSS
}

# A flat SPICE subckt (Magic's output): dict pins, name, devs (token lists of X/M lines),
# res {a b ohm}, caps {a b farad}. Any other element or an unparsed line is an error.
proc dineg::extract::read_spice {file} {
    if {![file readable $file]} { error "extraction netlist '$file' not found" }
    set fh [open $file]; set text [read $fh]; close $fh
    set out [dict create name "" pins {} devs {} res {} caps {}]
    set in 0
    foreach l [dineg::netlist::lines $text] {
        # ext2spice tags a capacitor of a node with no DC path "$ **FLOATING": an inline comment
        regsub {\s+\$ .*$} $l {} l
        set t [regexp -all -inline {\S+} $l]
        set k [string tolower [lindex $t 0]]
        if {$k eq ".subckt"} {
            if {$in} { error "$file: a second .subckt inside [dict get $out name]" }
            set in 1
            dict set out name [lindex $t 1]
            dict set out pins [lrange $t 2 end]
            continue
        }
        if {$k eq ".ends"} { set in 0; continue }
        if {!$in} {
            if {[string match .* $k]} continue
            error "$file: line outside the subckt: '$l'"
        }
        switch -glob -- $k {
            x* { dict lappend out devs $t }
            r* {
                if {[llength $t] != 4} { error "$file: unparsed resistor line '$l'" }
                dict lappend out res [list [lindex $t 1] [lindex $t 2] [dineg::netlist::si [lindex $t 3]]]
            }
            c* {
                if {[llength $t] != 4} { error "$file: unparsed capacitor line '$l'" }
                dict lappend out caps [list [lindex $t 1] [lindex $t 2] [dineg::netlist::si [lindex $t 3]]]
            }
            default { error "$file: unexpected element '$l'" }
        }
    }
    if {[dict get $out name] eq ""} { error "$file: no .subckt" }
    return $out
}

# The .ext's capacitances: dict nodecap {net aF} (to the substrate) and couplings {{a b} aF}, and
# the substrate node's name. Nets are named as ext2spice names them (the .ext quotes them).
proc dineg::extract::read_ext {file} {
    if {![file readable $file]} { error "extraction file '$file' not found" }
    set fh [open $file]; set text [read $fh]; close $fh
    set nodecap {}; set coup {}; set sub ""; set nnode 0
    foreach l [split $text \n] {
        if {[regexp {^node "([^"]+)" \S+ (\S+) } $l -> n c]} {
            dict set nodecap $n [expr {double($c)}]; incr nnode
        } elseif {[regexp {^cap "([^"]+)" "([^"]+)" (\S+)$} $l -> a b c]} {
            dict set coup [list $a $b] [expr {[dict exists $coup [list $a $b]] ? [dict get $coup [list $a $b]] + $c : double($c)}]
        } elseif {[regexp {^substrate "([^"]+)" } $l -> s]} {
            set sub $s
        } elseif {[regexp {^(node|cap|substrate) } $l]} {
            error "$file: unparsed line '$l'"
        }
    }
    if {!$nnode} { error "$file: no node lines (not an extraction of a layout)" }
    return [dict create nodecap $nodecap couplings $coup substrate $sub]
}

# Subnode coordinates (5 nm units) and extresist's capacitance of each (aF, the weights):
# dict node {x y c}, from the rnode lines of the .res.ext.
proc dineg::extract::read_rnodes {file} {
    if {![file readable $file]} { error "extraction file '$file' not found" }
    set fh [open $file]; set text [read $fh]; close $fh
    set out {}
    foreach l [split $text \n] {
        if {![string match rnode* $l]} continue
        if {![regexp {^rnode "([^"]+)" \S+ (\S+) (-?\d+) (-?\d+) } $l -> n c x y]} { error "$file: unparsed line '$l'" }
        dict set out $n [list $x $y $c]
    }
    return $out
}

# The net of a node: a subnode <net>.n<k> / <net>.t<k> belongs to <net> (Magic drops the '#' of a
# generated name there), a plain node is its own net. nets: the C netlist's net names.
proc dineg::extract::net_of {node nets} {
    if {[regexp {^(.*)\.[nt]\d+$} $node -> base]} {
        if {[dict exists $nets $base]} { return $base }
        if {[dict exists $nets ${base}#]} { return ${base}# }
        return $base
    }
    if {[dict exists $nets $node]} { return $node }
    if {[dict exists $nets ${node}#]} { return ${node}# }
    return $node
}

# Per-net totals of a netlist's capacitors: {totals {net F} coupling F pairs {{a b} F}}, a
# capacitor counting for both of its nets; coupling: the sum of capacitors between two different
# nets neither of which is the substrate node. nets: the reference's net names (for net_of).
proc dineg::extract::totals {caps nets} {
    variable substrate
    set tot {}; set coup 0.0; set pairs {}
    foreach c $caps {
        lassign $c a b v
        set na [net_of $a $nets]; set nb [net_of $b $nets]
        if {$na eq $nb} {
            dict incr tot $na 0
            continue
        }
        foreach n [list $na $nb] { dict set tot $n [expr {([dict exists $tot $n] ? [dict get $tot $n] : 0.0) + $v}] }
        if {$na ne $substrate && $nb ne $substrate} {
            set coup [expr {$coup + $v}]
            set k [lsort [list $na $nb]]
            dict set pairs $k [expr {([dict exists $pairs $k] ? [dict get $pairs $k] : 0.0) + $v}]
        }
    }
    return [dict create totals $tot coupling $coup pairs $pairs]
}

# The terminals of a device line (X name, nodes, model, params): the tokens between the name and
# the model, the last token that is not a parameter.
proc dineg::extract::dev_nodes {d} {
    set pos [lmap t [lrange $d 1 end] {expr {[string match *=* $t] ? [continue] : $t}}]
    if {[llength $pos] < 2} { error "device line '[join $d]' has no terminals and model" }
    return [lrange $pos 0 end-1]
}

# The nodes that some device, resistor or pin touches (a capacitor elsewhere has no DC path).
proc dineg::extract::dc_nodes {nl} {
    set used {}
    foreach p [dict get $nl pins] { dict set used $p 1 }
    foreach d [dict get $nl devs] {
        foreach n [dev_nodes $d] { dict set used $n 1 }
    }
    foreach r [dict get $nl res] { dict set used [lindex $r 0] 1; dict set used [lindex $r 1] 1 }
    return $used
}

# Devices with a missing terminal: MOS lines (X ... model ad= pd= as=0 ps=0) whose source and drain
# are one net. Returns a list of {index explanation}: "dummy" when all four terminals are one net,
# "capacitor" when gate or bulk differ. schematic: the CDL's devices with source = drain, as a dict
# {model w l} -> count; more such layout devices of a size than the schematic has is an error, as
# is any device with as=ps=0 whose source and drain are different nets.
proc dineg::extract::missing_terminals {nl nets schematic} {
    set out {}; set seen {}
    set i 0
    foreach d [dict get $nl devs] {
        set p {}
        foreach t $d { if {[regexp {^(\w+)=(\S+)$} $t -> k v]} { dict set p [string tolower $k] $v } }
        set nodes [dev_nodes $d]
        set model [lindex [lmap t $d {expr {[string match *=* $t] ? [continue] : $t}}] end]
        if {[regexp {^sg13_\w+_[np]mos$} $model] && [llength $nodes] == 4 && [dict exists $p as] && [dict exists $p ps]
            && [dineg::netlist::si [dict get $p as]] == 0 && [dineg::netlist::si [dict get $p ps]] == 0} {
            lassign $nodes dn gn sn bn
            set nd [net_of $dn $nets]; set ng [net_of $gn $nets]; set ns [net_of $sn $nets]; set nb [net_of $bn $nets]
            set size [list $model [dict get $p w] [dict get $p l]]
            if {$nd ne $ns} {
                error "extracted device [lindex $d 0] ($size) has no source diffusion of its own, yet its drain $nd and source $ns differ: not a missing terminal Magic can explain"
            }
            if {$ng eq $nd && $nb eq $nd} {
                lappend out [list $i dummy]
            } else {
                dict incr seen $size
                set have [expr {[dict exists $schematic $size] ? [dict get $schematic $size] : 0}]
                if {[dict get $seen $size] > $have} {
                    error "extracted device [lindex $d 0] ($size, gate $ng, source = drain $nd) has one diffusion terminal, and the schematic has [expr {$have ? "only $have such device(s) with source = drain" : "no device of that size with source = drain"}]: a source shorted to a drain"
                }
                lappend out [list $i capacitor]
            }
        }
        incr i
    }
    return $out
}

# The schematic's MOS devices whose source and drain are one net, by size: {model w l} -> count,
# the size written as ext2spice writes it (w=4u l=4u).
proc dineg::extract::schematic_sd_shorted {cdl} {
    if {![file readable $cdl]} { error "CDL '$cdl' not found" }
    set fh [open $cdl]; set text [read $fh]; close $fh
    set out {}
    foreach l [dineg::netlist::lines $text] {
        set t [regexp -all -inline {\S+} $l]
        if {![regexp -nocase {^m} [lindex $t 0]]} continue
        lassign [lrange $t 1 5] d g s b model
        if {$d ne $s} continue
        set p {}
        foreach x [lrange $t 6 end] { if {[regexp {^(\w+)=(\S+)$} $x -> k v]} { dict set p [string tolower $k] $v } }
        set m [expr {[dict exists $p m] ? int([dict get $p m]) : 1}]
        set ng [expr {[dict exists $p ng] ? int([dict get $p ng]) : 1}]
        # Magic writes one device per finger: w of one finger, in its own number format
        set wf [dineg::netlist::um [expr {[dineg::netlist::si [dict get $p w]] / $ng}]]u
        set lf [dineg::netlist::um [dineg::netlist::si [dict get $p l]]]u
        dict incr out [list $model $wf $lf] [expr {$m * $ng}]
    }
    return $out
}

proc dineg::extract::dist2 {a b} {
    return [expr {double([lindex $a 0] - [lindex $b 0]) ** 2 + double([lindex $a 1] - [lindex $b 1]) ** 2}]
}

# Build the extracted view. cc, rc: the two netlists; rnodes: read_rnodes of the .res.ext; sd: the
# schematic's source = drain devices (schematic_sd_shorted); cell: the subckt name to write.
# Returns {text report}: the netlist text and a dict of what was done (dropped, restored, counts,
# fixes: the devices missing a terminal, as missing_terminals gives them).
proc dineg::extract::merge {cc rc rnodes sd cell {pieces 2}} {
    variable substrate
    set ccn [read_spice $cc]
    set rcn [read_spice $rc]
    set nets {}
    foreach c [dict get $ccn caps] { dict set nets [lindex $c 0] 1; dict set nets [lindex $c 1] 1 }
    foreach p [dict get $ccn pins] { dict set nets $p 1 }
    foreach d [dict get $ccn devs] {
        foreach n [dev_nodes $d] { dict set nets $n 1 }
    }
    # the RC netlist's nodes by net, with coordinates and weights
    set used [dc_nodes $rcn]
    set members {}
    foreach n [dict keys $used] { dict lappend members [net_of $n $nets] $n }
    set where {}; set weight {}
    dict for {net nodes} $members {
        set sum 0.0
        foreach n $nodes {
            if {[dict exists $rnodes $n]} {
                lassign [dict get $rnodes $n] x y c
                dict set where $n [list $x $y]
                # extresist can write a small negative capacitance (Magic issue 537): no weight
                set c [expr {max(0.0, $c)}]
            } else {
                set c 0.0
            }
            dict set weight $n $c
            set sum [expr {$sum + $c}]
        }
        # a net extresist left whole, or one whose subnodes carry no capacitance: one node, or the
        # nodes alike
        foreach n $nodes {
            dict set weight $n [expr {$sum > 0 ? [dict get $weight $n] / $sum : 1.0 / [llength $nodes]}]
        }
    }
    # capacitors of the C netlist onto the subnodes
    set acc {}; set dropped {}; set dropped_f 0.0
    set near {}
    foreach c [dict get $ccn caps] {
        lassign $c a b v
        if {$v == 0} continue
        set ok 1
        foreach n [list $a $b] {
            if {![dict exists $members $n]} { set ok 0; dict set dropped $n 1 }
        }
        if {!$ok} { set dropped_f [expr {$dropped_f + $v}]; continue }
        if {$b eq $substrate} {
            set sides [list [list $a $b 1.0]]
        } elseif {$a eq $substrate} {
            set sides [list [list $b $a 1.0]]
        } else {
            set sides [list [list $a $b 0.5] [list $b $a 0.5]]
        }
        foreach s $sides {
            lassign $s from to share
            set part {}
            foreach n [dict get $members $from] {
                set w [dict get $weight $n]
                if {$w == 0} continue
                set key [list $n $to]
                if {![dict exists $near $key]} {
                    set best ""; set bd ""
                    foreach m [dict get $members $to] {
                        if {![dict exists $where $n] || ![dict exists $where $m]} {
                            if {$best eq ""} { set best $m; set bd Inf }
                            continue
                        }
                        set d [dist2 [dict get $where $n] [dict get $where $m]]
                        if {$bd eq "" || $bd eq "Inf" || $d < $bd} { set best $m; set bd $d }
                    }
                    dict set near $key $best
                }
                set pk [lsort [list $n [dict get $near $key]]]
                dict set part $pk [expr {([dict exists $part $pk] ? [dict get $part $pk] : 0.0) + $w}]
            }
            # a substrate capacitance goes wherever the net is (grounded capacitors cost the
            # simulator nothing); a coupling onto its `pieces` largest node pairs, scaled to its value
            set ps [lsort -real -decreasing -stride 2 -index 1 $part]
            if {$to ne $substrate && $pieces > 0} { set ps [lrange $ps 0 [expr {2 * $pieces - 1}]] }
            set sum 0.0
            foreach {pk w} $ps { set sum [expr {$sum + $w}] }
            foreach {pk w} $ps {
                dict set acc $pk [expr {([dict exists $acc $pk] ? [dict get $acc $pk] : 0.0) + $share * $v * $w / $sum}]
            }
        }
    }
    # devices: the RC netlist's, with the lost diffusion restored
    set fix [missing_terminals $rcn $nets $sd]
    set devs [dict get $rcn devs]
    set nfix 0; set kinds {}
    foreach f $fix {
        lassign $f i kind
        set d [lindex $devs $i]
        set ad ""; set pd ""
        foreach t $d { regexp {^ad=(\S+)$} $t -> ad; regexp {^pd=(\S+)$} $t -> pd }
        set d [lmap t $d {
            if {[string match as=* $t]} { set t as=$ad } elseif {[string match ps=* $t]} { set t ps=$pd } else { set t }
        }]
        lset devs $i $d
        incr nfix; dict incr kinds $kind
    }
    set o "* $cell: RC extraction (Magic, flattened): resistor network and devices from extresist,\n"
    append o "* every capacitance from its C netlist (tcl/extract.tcl says how it is placed)\n"
    append o ".subckt $cell [join [dict get $rcn pins]]\n"
    foreach d $devs { append o [join $d] \n }
    set i 0
    foreach r [dict get $rcn res] {
        lassign $r a b v
        append o [format "R%d %s %s %.6g\n" $i $a $b $v]
        incr i
    }
    set i 0
    foreach pk [lsort [dict keys $acc]] {
        lassign $pk a b
        if {$a eq $b} continue
        append o [format "C%d %s %s %.6gf\n" $i $a $b [expr {[dict get $acc $pk] * 1e15}]]
        incr i
    }
    append o ".ends $cell\n"
    return [list $o [dict create caps $i resistors [llength [dict get $rcn res]] devices [llength $devs] \
        dropped [dict keys $dropped] dropped_f $dropped_f restored $nfix restored_kinds $kinds fixes $fix]]
}

# Hold a netlist's capacitances against the plain C extraction and the .ext. Returns a dict:
#   nets {net {ref got dev%}} over the nets of the C netlist, worst {net dev%} (the largest
#   deviation either way), coupling {ref got dev%} against the .ext's coupling capacitors (neither
#   side the substrate), skip (the nets left out: those of which the view has no node that a
#   device, resistor or pin touches, i.e. poly resistor bodies), bad: the failures (a net more than
#   netlim % off, the coupling total more than couplim % off).
proc dineg::extract::check_caps {netlist cc ext {netlim 5.0} {couplim 10.0}} {
    variable substrate
    set ccn [read_spice $cc]
    set view [read_spice $netlist]
    set nets {}
    foreach c [dict get $ccn caps] { dict set nets [lindex $c 0] 1; dict set nets [lindex $c 1] 1 }
    set live {}
    foreach n [dict keys [dc_nodes $view]] { dict set live [net_of $n $nets] 1 }
    set skip [lmap n [dict keys $nets] {expr {[dict exists $live $n] ? [continue] : $n}}]
    # the nets the view leaves out (skip) take their capacitors with them on both sides
    set kept [lmap c [dict get $ccn caps] {expr {[lindex $c 0] in $skip || [lindex $c 1] in $skip ? [continue] : $c}}]
    set ref [totals $kept $nets]
    set got [totals [dict get $view caps] $nets]
    set e [read_ext $ext]
    set sub [dict get $e substrate]
    if {$sub ne $substrate} { error "$ext: substrate node '$sub', the flow expects '$substrate'" }
    set ecoup 0.0
    dict for {k v} [dict get $e couplings] {
        lassign $k a b
        if {$a ne $sub && $b ne $sub && $a ne $b && $a ni $skip && $b ni $skip} { set ecoup [expr {$ecoup + $v * 1e-18}] }
    }
    set rows {}; set bad {}; set worst ""
    dict for {n r} [dict get $ref totals] {
        if {$n in $skip || $r == 0} continue
        set g [expr {[dict exists [dict get $got totals] $n] ? [dict get $got totals $n] : 0.0}]
        set dev [expr {($g / $r - 1) * 100}]
        dict set rows $n [list $r $g $dev]
        if {$worst eq "" || abs($dev) > abs([lindex $worst 1])} { set worst [list $n $dev] }
        if {!(abs($dev) <= $netlim)} { lappend bad [format "net %s %.3f fF against %.3f fF (%+.1f %%, limit %g %%)" $n [expr {$g * 1e15}] [expr {$r * 1e15}] $dev $netlim] }
    }
    if {![dict size $rows]} { error "$cc: no net with capacitance to compare" }
    set gc [dict get $got coupling]
    if {$ecoup <= 0} { error "$ext: no coupling capacitance between two nets" }
    set cdev [expr {($gc / $ecoup - 1) * 100}]
    if {!(abs($cdev) <= $couplim)} { lappend bad [format "coupling total %.3f fF against %.3f fF in the .ext (%+.1f %%, limit %g %%)" [expr {$gc * 1e15}] [expr {$ecoup * 1e15}] $cdev $couplim] }
    return [dict create nets $rows worst $worst coupling [list $ecoup $gc $cdev] skip $skip bad $bad]
}

# Magic's extraction warnings from the pex log (signoff/pex.tcl prints each between markers):
# a list of {index text}; the count Magic reported is checked against the markers.
proc dineg::extract::warnings {log} {
    set out {}
    set n ""
    foreach {- i body} [regexp -all -inline {PEX-WARNING-BEGIN (\d+)\n(.*?)PEX-WARNING-END \1 } $log] {
        regsub {^Feedback #\d+:\s*} [string trim $body] {} body
        lappend out [list $i [regsub -all {\s+} $body " "]]
    }
    if {![regexp {PEX-WARNINGS (\d+)} $log -> n]} { error "pex log: no warning count (the extraction did not finish)" }
    if {$n != [llength $out]} { error "pex log: Magic counted $n warnings, [llength $out] were read" }
    return $out
}

# Every warning explained: each must be a "device missing 1 terminal" whose device the netlist
# shows with one diffusion net (missing_terminals: a dummy, or a MOS capacitor the schematic has).
# Returns the explanation, a dict {dummy n capacitor n}; an unexplained warning is an error.
proc dineg::extract::explain_warnings {warnings fixes} {
    set missing 0
    foreach w $warnings {
        lassign $w i text
        if {[regexp {^device missing 1 terminal; connecting remainder to node \S+$} $text]} { incr missing; continue }
        error "extraction warning $i is not explained: '$text'"
    }
    if {$missing != [llength $fixes]} {
        error "Magic reported $missing device(s) missing a terminal, the netlist shows [llength $fixes] (dummies and MOS capacitors with source = drain): [expr {$missing - [llength $fixes]}] unexplained"
    }
    set k {dummy 0 capacitor 0}
    foreach f $fixes { dict incr k [lindex $f 1] }
    return $k
}

# The stamp of an extracted view: the SHA-256 of the layout it was extracted from (the GDS beside
# the .mag) and of what drew that layout (layout.tcl and the CDL, layout/sources.sha256).
proc dineg::extract::sha {file} {
    package require sha256
    return [sha2::sha256 -hex -file $file]
}
proc dineg::extract::sources_sha {layout_tcl cdl_text} {
    package require sha256
    set fh [open $layout_tcl]; set x [read $fh]; close $fh
    return [sha2::sha256 -hex "$x\n----\n$cdl_text"]
}

# Refuse an extracted view whose layout changed since it was extracted, or whose layout was drawn
# from another schematic or generator than the current ones. stamp: the view's .stamp file.
proc dineg::extract::check_stamp {stamp} {
    if {![file readable $stamp]} { error "no stamp $stamp: the extracted view does not say which layout it came from (run 'make pex')" }
    set fh [open $stamp]; set x [read $fh]; close $fh
    if {![regexp -line {^layout (\S+) (\S+)$} $x -> gds sha] || ![regexp -line {^sources (\S+)$} $x -> src]} {
        error "stamp $stamp is malformed"
    }
    if {![file readable $gds]} { error "the layout $gds that [file dirname $stamp] was extracted from is gone (run 'make pex')" }
    if {[sha $gds] ne $sha} { error "the layout $gds changed after [file dirname $stamp] was extracted from it (run 'make pex')" }
    set cur [sources_sha [dineg::path cells negres_core layout.tcl] \
        [dineg::netlist::cdl [dineg::netlist::read [dineg::path cells negres_core negres_core.spice] negres_core]]]
    if {$cur ne $src} { error "the layout $gds was drawn from another schematic or layout generator than the current ones (run 'make pex')" }
    return 1
}

# Hold an extracted view against the plain C extraction of its layout (check_caps) and write the
# per-net table to <dir>/caps.tsv. dir: the pex folder (negres_core.c.spice and
# negres_core_flat_c.ext, the run without resistance). Returns the check's dict.
# The table has a last column for Magic's own RC netlist (<dir>/negres_core.rc.spice, extresist's
# capacitors) held the same way: what the view would be without the rebuild.
proc dineg::extract::hold {view dir} {
    set cc [file join $dir negres_core.c.spice]
    set ext [file join $dir negres_core_flat_c.ext]
    set chk [check_caps $view $cc $ext]
    set rc [check_caps [file join $dir negres_core.rc.spice] $cc $ext]
    set fh [open [file join $dir caps.tsv] w]
    puts $fh "# net\tC extraction (fF)\textracted view (fF)\tdeviation (%)\tMagic's extresist netlist (fF)\tits deviation (%)"
    foreach n [lsort -dictionary [dict keys [dict get $chk nets]]] {
        lassign [dict get $chk nets $n] r g d
        lassign [expr {[dict exists $rc nets $n] ? [dict get $rc nets $n] : {0 0 -100}}] - rg rd
        puts $fh [format "%s\t%.4f\t%.4f\t%+.3f\t%.4f\t%+.2f" $n [expr {$r * 1e15}] [expr {$g * 1e15}] $d [expr {$rg * 1e15}] $rd]
    }
    lassign [dict get $chk coupling] cr cg cd
    lassign [dict get $rc coupling] - rg rd
    puts $fh [format "coupling-total\t%.4f\t%.4f\t%+.3f\t%.4f\t%+.2f" [expr {$cr * 1e15}] [expr {$cg * 1e15}] $cd [expr {$rg * 1e15}] $rd]
    close $fh
    return $chk
}
