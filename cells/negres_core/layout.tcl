#------------------------------------------------------------------------------
# negres_core layout generator (Magic, IHP SG13G2)
#
#   DINEG_CDL=<cdl> DINEG_OUT=<dir> magic -dnull -noconsole \
#       -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#       cells/negres_core/layout.tcl
#
# Writes $DINEG_OUT/negres_core.gds and $DINEG_OUT/negres_core.mag (plus the
# generated device cells, so the .mag can be reloaded and extracted).
#
# Device sizes (w, l, ng) and terminal nets come from the CDL at run time; the
# floorplan (which device sits in which row, which ones form a composite) is
# fixed to the topology of negres_core.spice.  Every transistor is made by the
# kit generator (sg13g2::sg13_lv_nmos / sg13_lv_pmos) with doports 0.
#
# Floorplan, bottom to top:
#   VSS rail (metal2)                               <- VSS pin (left end)
#   row B : M14 | M13 | M15            bias, gates on top
#   channel C_NB : trunks IBIAS, SB, SA (metal2)    <- IBIAS pin (left end)
#   row N : M1 M5 M8 M4 | M2 M6 M7 M3  composite pairs (pair A | pair B)
#   channel C_PN : trunks NA, V1, V2, NB (metal2)
#   row P : M9 M10 | M12 M11           pmos mirrors, gates at the bottom
#   VDD rail (metal2)                               <- VDD pin (left end)
#   V1 / V2 pins: metal3, top edge, either side of the centre line
#
# Routing discipline (why it is DRC-safe by construction):
#   metal1 : device-internal only (S/D columns, gate pads, guard rings), plus
#            short vertical straps that tie guard rings to rails.
#   metal2 : horizontal only. Inside a device: the gate bar over the gate pads
#            and two S/D straps (levels L1/L2) spanning the device interior;
#            outside: channel trunks and rails.  The generator is called with
#            viasrc/viadrn 0 so the S/D columns carry no metal2 of their own.
#   metal3 : vertical only, one wire per device terminal from its strap/gate
#            bar to its trunk; x positions come from a small track allocator
#            that keeps every pair of wires >= 0.25 um apart.
#   via1   : strap <-> S/D column, rail <-> ring strap.  via2: metal3 ends.
#------------------------------------------------------------------------------

namespace eval nr {
    # routing rules used (um).  Kit minimums: M1 w 0.16 s 0.18, M2/M3 w 0.20
    # s 0.21, Via1/Via2 0.19 with 0.22 spacing.  Everything here is wider.
    variable WR    0.30   ;# width of every metal2/metal3 route
    variable TP    0.60   ;# trunk pitch in channels
    variable SEP   0.55   ;# min centre distance of two metal3 verticals (0.25 gap)
    variable VIA   0.20   ;# Magic via box (one 0.19 cut, 5 nm border)
    variable GRID  0.005
    variable feats {}     ;# metal2 features: list of dicts
    variable verts {}     ;# allocated metal3 verticals: {x ylo yhi net}
    variable dev          ;# array: device name -> dict
    variable trunkY       ;# array: net -> trunk centre y
    variable trunkX       ;# array: net -> {xmin xmax} of verticals landing on it
}

# ---------------------------------------------------------------- helpers ---
proc nr::snap {v} {
    variable GRID
    return [format %.3f [expr {round($v / $GRID) * $GRID}]]
}

# paint a rectangle (um)
proc nr::rect {layer x1 y1 x2 y2} {
    foreach v {x1 y1 x2 y2} { set $v [snap [set $v]] }
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# one via cut (Magic contact type via1/via2) centred at x,y; metals are
# painted by the callers (always >= 0.05 um enclosure on every side)
proc nr::via {type x y} {
    variable VIA
    set h [expr {$VIA / 2.0}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# horizontal metal2 wire of width WR centred on y
proc nr::hwire {layer xa xb y} {
    variable WR
    set h [expr {$WR / 2.0}]
    rect $layer $xa [expr {$y - $h}] $xb [expr {$y + $h}]
}

# vertical wire of width WR centred on x
proc nr::vwire {layer x ya yb} {
    variable WR
    set h [expr {$WR / 2.0}]
    rect $layer [expr {$x - $h}] $ya [expr {$x + $h}] $yb
}

# ------------------------------------------------------------- CDL reader ---
proc nr::spice_num {s} {
    set s [string tolower $s]
    array set mult {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp {^([-+0-9.e]+)(meg|[tgkmunpf])?} $s -> num suf]} {
        error "cannot parse number '$s'"
    }
    if {$suf ne ""} { set num [expr {$num * $mult($suf)}] }
    return [expr {double($num)}]
}

# returns dict name -> {d g s b model w l ng} with w,l in um, w = TOTAL width
proc nr::read_cdl {file} {
    set fh [open $file r]
    set text [read $fh]
    close $fh
    # join continuation lines
    regsub -all {\n\+} $text " " text
    set devs [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![regexp -nocase {^m} $line]} continue
        set tok [regexp -all -inline {\S+} $line]
        set name [string toupper [lindex $tok 0]]
        lassign [lrange $tok 1 5] d g s b model
        set p [dict create w 0 l 0 ng 1 m 1]
        foreach t [lrange $tok 6 end] {
            if {[regexp {^(\w+)=(\S+)$} $t -> k v]} {
                dict set p [string tolower $k] $v
            }
        }
        set m [expr {int([spice_num [dict get $p m]])}]
        if {$m != 1} { error "$name: m=$m not supported (use ng)" }
        dict set devs $name [dict create d $d g $g s $s b $b model $model \
            w [expr {[spice_num [dict get $p w]] * 1e6}] \
            l [expr {[spice_num [dict get $p l]] * 1e6}] \
            ng [expr {int([dict get $p ng])}]]
    }
    return $devs
}

# ------------------------------------------------------ device placement ---
# Geometry of the kit generator for l >= 0.42, ccols 1, guard 1 (measured from
# its output and checked against the instance bbox after placement):
#   finger pitch      p   = l + 2*0.19       S/D column k at x0 + (k - nf/2) p
#   S/D metal1 column     = 0.30 wide, y within +-(w/2 - 0.07)
#   gate pads (metal2)    = y in [w/2 + 0.075, w/2 + 0.365] (and mirrored)
#   guard ring centreline = x +-(nf p/2 + 0.51), y +-(w/2 + 0.59)
# Column k=0 is the drain side ("even" columns), odd columns are the source.
proc nr::place {name row x y} {
    variable dev
    set d $dev($name)
    set wf [dict get $d wf]
    set l  [dict get $d l]
    set nf [dict get $d ng]
    set args [list w $wf l $l nf $nf m 1 guard 1 topc 1 botc 1 \
                  viasrc 0 viadrn 0 viagate 100 doports 0]
    # neighbours share one guard-ring strip: only the left-most device of a
    # row draws contacts on its left strip, so the shared strip carries one
    # set of contacts (two overlapping sets would violate Cnt.b).
    if {![dict get $d first]} { lappend args glc 0 }
    if {[dict get $d type] eq "p"} {
        set c [magic::gencell_makecell sg13g2::sg13_lv_pmos {*}$args]
    } else {
        set c [magic::gencell_makecell sg13g2::sg13_lv_nmos {*}$args]
    }
    select clear
    getcell $c child 0 0 parent ${x}um ${y}um
    identify X$name
    # sanity check of the geometry model against what the generator drew
    select cell X$name
    lassign [box values] bx1 by1 bx2 by2
    set gxh [dict get $d gxh]
    # Magic's bbox is the guard-ring centreline + 0.46 for both types (nwell,
    # or the psub marker that is not written to GDS)
    set extra 0.46
    if {abs(($bx2 - $bx1) / 2.0 - ($gxh + $extra)) > 0.006} {
        error "$name: generator bbox [box values] does not match model (gxh $gxh)"
    }
    select clear
    dict set d x $x
    dict set d y $y
    set dev($name) $d
}

proc nr::colx {name k} {
    variable dev
    set d $dev($name)
    return [expr {[dict get $d x] + ($k - [dict get $d ng] / 2.0) * [dict get $d p]}]
}

# place one row left to right; devices share guard-ring strips
#   yref/align: the active-area edge on the gate-bar side is at yref
proc nr::place_row {names row yref side} {
    variable dev
    set total 0.0
    foreach n $names { set total [expr {$total + 2.0 * [dict get $dev($n) gxh]}] }
    set x [expr {-$total / 2.0}]
    set first 1
    foreach n $names {
        set d $dev($n)
        dict set d first $first
        dict set d row $row
        dict set d side $side
        set dev($n) $d
        set first 0
        set x [expr {$x + [dict get $d gxh]}]
        set hw [expr {[dict get $d wf] / 2.0}]
        set y [expr {$side eq "top" ? $yref - $hw : $yref + $hw}]
        place $n $row [snap $x] [snap $y]
        set x [expr {$x + [dict get $d gxh]}]
    }
}

# ---------------------------------------------------- device-level metal ---
# Per device: gate bar (metal2 over the gate pads on the channel side), strap
# L1 (0.45 um inside the active edge on that side) and strap L2 (0.6 um further
# in).  Each strap gets via1 onto every S/D column of its net.
proc nr::device_metal {name l1net l2net} {
    variable dev
    variable feats
    set d $dev($name)
    set x [dict get $d x]; set y [dict get $d y]
    set hw [expr {[dict get $d wf] / 2.0}]
    set nf [dict get $d ng]
    set gxh [dict get $d gxh]
    set s [expr {[dict get $d side] eq "top" ? 1.0 : -1.0}]
    set edge [expr {$y + $s * $hw}]
    # interior x span for metal2 (0.3 um short of the ring centreline, so the
    # straps of two neighbours sharing a ring strip stay 0.6 um apart)
    set xl [expr {$x - $gxh + 0.30}]
    set xr [expr {$x + $gxh - 0.30}]
    set gy  [expr {$edge + $s * 0.22}]
    set y1  [expr {$edge - $s * 0.45}]
    set y2  [expr {$edge - $s * 1.05}]
    if {[dict get $d wf] < 1.25} { error "$name: finger width < 1.25 um, straps do not fit" }
    lappend feats [dict create net [dict get $d g] y $gy h 0.29 xl $xl xr $xr dev $name kind gate]
    lappend feats [dict create net $l1net y $y1 h 0.30 xl $xl xr $xr dev $name kind L1]
    lappend feats [dict create net $l2net y $y2 h 0.30 xl $xl xr $xr dev $name kind L2]
    # via1 from straps to columns
    for {set k 0} {$k <= $nf} {incr k} {
        set net [expr {$k % 2 == 0 ? [dict get $d d] : [dict get $d s]}]
        set cx [colx $name $k]
        if {$net eq $l1net} { lappend ::nr::via1s [list $cx $y1] }
        if {$net eq $l2net} { lappend ::nr::via1s [list $cx $y2] }
    }
}

# merge two features of the same net (composite pair: shared gate bar and the
# X-node strap become one metal2 line across the shared ring strip)
proc nr::merge_feats {a b kind} {
    variable feats
    set ia -1; set ib -1
    set i 0
    foreach f $feats {
        if {[dict get $f dev] eq $a && [dict get $f kind] eq $kind} { set ia $i }
        if {[dict get $f dev] eq $b && [dict get $f kind] eq $kind} { set ib $i }
        incr i
    }
    set fa [lindex $feats $ia]; set fb [lindex $feats $ib]
    if {[dict get $fa net] ne [dict get $fb net]} {
        error "merge $a/$b $kind: nets differ ([dict get $fa net] vs [dict get $fb net])"
    }
    if {abs([dict get $fa y] - [dict get $fb y]) > 0.001} {
        error "merge $a/$b $kind: not at the same height"
    }
    dict set fa xl [expr {min([dict get $fa xl], [dict get $fb xl])}]
    dict set fa xr [expr {max([dict get $fa xr], [dict get $fb xr])}]
    dict set fa dev "$a+$b"
    set feats [lreplace $feats $ib $ib]
    set ia [expr {$ib < $ia ? $ia - 1 : $ia}]
    set feats [lreplace $feats $ia $ia $fa]
}

# -------------------------------------------------- metal3 track allocator ---
proc nr::free {x ylo yhi} {
    variable verts
    variable SEP
    foreach v $verts {
        lassign $v vx vlo vhi
        if {abs($vx - $x) < $SEP && $ylo < $vhi + 0.25 && $yhi > $vlo - 0.25} { return 0 }
    }
    return 1
}

# allocate a vertical for net from y0 to y1 somewhere in [xl, xr], nearest xp
proc nr::alloc {net xl xr xp y0 y1} {
    variable verts
    set ylo [expr {min($y0, $y1) - 0.15}]
    set yhi [expr {max($y0, $y1) + 0.15}]
    set cands {}
    for {set x [expr {$xl + 0.15}]} {$x <= $xr - 0.15 + 1e-6} {set x [expr {$x + 0.05}]} {
        lappend cands [list [snap $x] [expr {abs($x - $xp)}]]
    }
    foreach c [lsort -real -index 1 $cands] {
        set x [lindex $c 0]
        if {[free $x $ylo $yhi]} {
            lappend verts [list $x $ylo $yhi $net]
            return $x
        }
    }
    error "no free metal3 track for $net in \[$xl,$xr\] from $y0 to $y1"
}

# ------------------------------------------------------------------- main ---
proc nr::main {} {
    variable dev
    variable feats
    variable verts
    variable trunkY
    variable trunkX
    variable TP
    variable WR
    set ::nr::via1s {}

    foreach v {DINEG_CDL DINEG_OUT} {
        if {![info exists ::env($v)]} { error "environment variable $v not set" }
    }
    set out [file normalize $::env(DINEG_OUT)]
    file mkdir $out
    set cdl [read_cdl [file normalize $::env(DINEG_CDL)]]

    # fixed floorplan (topology of negres_core.spice)
    set rowP {M9 M10 M12 M11}
    set rowN {M1 M5 M8 M4 M2 M6 M7 M3}
    set rowB {M14 M13 M15}
    # composite pairs in row order; the pair shares its gate bar and its
    # X-node strap (level L2).  Top devices are those whose drain goes up.
    set pairs {{M1 M5} {M8 M4} {M2 M6} {M7 M3}}
    set tops  {M1 M2 M3 M4}

    foreach n [concat $rowP $rowN $rowB] {
        if {![dict exists $cdl $n]} { error "device $n missing from CDL" }
        set d [dict get $cdl $n]
        set model [dict get $d model]
        if {$model eq "sg13_lv_pmos"} { set t p } elseif {$model eq "sg13_lv_nmos"} { set t n } \
            else { error "$n: unexpected model $model" }
        set ng [dict get $d ng]
        set l  [snap [dict get $d l]]
        # generator width is per finger; keep w/2 on the 5 nm grid
        set wf [format %.3f [expr {round([dict get $d w] / $ng / 0.01) * 0.01}]]
        if {$l < 0.42} { error "$n: l=$l < 0.42 not supported by this geometry model" }
        set p [expr {$l + 0.38}]
        dict set d type $t
        dict set d wf $wf
        dict set d l $l
        dict set d p $p
        dict set d gxh [expr {$ng * $p / 2.0 + 0.51}]
        set dev($n) $d
        puts "nr: $n $t w=[dict get $d w] ng=$ng -> finger w=$wf l=$l  d=[dict get $d d] g=[dict get $d g] s=[dict get $d s]"
    }
    dict for {n d} $cdl {
        if {[lsearch [concat $rowP $rowN $rowB] $n] < 0} { error "CDL device $n has no place in the floorplan" }
    }

    # vertical budget (all relative to the B-row active top at y = 0)
    set maxw {}
    foreach r {rowP rowN rowB} {
        set m 0
        foreach n [set $r] { set m [expr {max($m, [dict get $dev($n) wf])}] }
        dict set maxw $r $m
    }
    # ring outer edge: 0.59 (ring centre) + 0.18 (pSD) beyond the active edge;
    # pmos: + 0.46 of nwell instead of 0.18
    set yB  0.0
    set cNB [list IBIAS SB SA]
    set yT0 [expr {$yB + 0.77 + 0.50}]
    set i 0
    foreach net $cNB { set trunkY($net) [snap [expr {$yT0 + $i * $TP}]]; incr i }
    set yNbot [expr {$yT0 + ($i - 1) * $TP + 0.50 + 0.77}]
    set yN [snap [expr {$yNbot + [dict get $maxw rowN]}]]
    set cPN [list NA V1 V2 NB]
    set yT1 [expr {$yN + 0.77 + 0.50}]
    set i 0
    foreach net $cPN { set trunkY($net) [snap [expr {$yT1 + $i * $TP}]]; incr i }
    set yP [snap [expr {$yT1 + ($i - 1) * $TP + 0.50 + 1.05}]]
    set yPtop [expr {$yP + [dict get $maxw rowP]}]
    set trunkY(VDD) [snap [expr {$yPtop + 0.59 + 0.08 + 0.50}]]
    set yBbot [expr {$yB - [dict get $maxw rowB]}]
    set trunkY(VSS) [snap [expr {$yBbot - 0.59 - 0.08 - 0.50}]]
    set yTop [snap [expr {$trunkY(VDD) + 0.15 + 0.60}]]

    # ---- cell and devices
    cd $out
    # stale copies would be picked up by "load"; remove only our own cells
    foreach f [glob -nocomplain -directory $out negres_core.mag sg13_lv_*.mag] { file delete $f }
    load negres_core
    box values 0 0 0 0
    place_row $rowB B $yB top
    place_row $rowN N $yN top
    place_row $rowP P $yP bot

    # ---- device straps: which net sits on L1 (next to the gate bar) and L2
    foreach n $rowN {
        set d $dev($n)
        # top devices (drain to the PMOS side) put the drain on L1, the X node
        # on L2; bottom devices the tail (source) on L1, the X node on L2
        if {$n in $tops} {
            device_metal $n [dict get $d d] [dict get $d s]
        } else {
            device_metal $n [dict get $d s] [dict get $d d]
        }
    }
    foreach n $rowP { device_metal $n [dict get $dev($n) d] [dict get $dev($n) s] }
    foreach n $rowB { device_metal $n [dict get $dev($n) d] [dict get $dev($n) s] }
    foreach pr $pairs {
        merge_feats {*}$pr gate
        merge_feats {*}$pr L2
    }

    # ---- port verticals first: V1 / V2 on metal3 at the top edge, one each
    # side of the centre line, nothing else of metal3 between them
    set xc 0.0
    set pinx(V1) [snap [expr {$xc - 0.45}]]
    set pinx(V2) [snap [expr {$xc + 0.45}]]
    foreach net {V1 V2} {
        lappend verts [list $pinx($net) [expr {$trunkY($net) - 0.15}] $yTop $net]
        set trunkX($net) [list $pinx($net) $pinx($net)]
    }

    # ---- one metal3 vertical per feature, from the feature to its trunk
    set routed {}
    foreach f $feats {
        set net [dict get $f net]
        if {![info exists trunkY($net)]} {
            # local nets (X1..X4) are complete once merged across the pair
            if {[string match *+* [dict get $f dev]]} continue
            error "net $net of [dict get $f dev] has no trunk"
        }
        set xl [dict get $f xl]; set xr [dict get $f xr]
        set x [alloc $net $xl $xr [expr {($xl + $xr) / 2.0}] [dict get $f y] $trunkY($net)]
        lappend routed [list $net $x [dict get $f y]]
        if {[info exists trunkX($net)]} {
            lassign $trunkX($net) a b
            set trunkX($net) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        } else {
            set trunkX($net) [list $x $x]
        }
    }

    # ---- cell outline in x
    set xmin 1e9; set xmax -1e9
    foreach n [array names dev] {
        set d $dev($n)
        set e [expr {[dict get $d gxh] + ([dict get $d type] eq "p" ? 0.46 : 0.18)}]
        set xmin [expr {min($xmin, [dict get $d x] - $e)}]
        set xmax [expr {max($xmax, [dict get $d x] + $e)}]
    }
    set xL [snap [expr {$xmin - 0.30}]]
    set xR [snap [expr {$xmax + 0.30}]]

    # ---- metal2: device features, trunks, rails
    foreach f $feats {
        set h [expr {[dict get $f h] / 2.0}]
        rect metal2 [dict get $f xl] [expr {[dict get $f y] - $h}] \
                    [dict get $f xr] [expr {[dict get $f y] + $h}]
    }
    foreach net [array names trunkX] {
        lassign $trunkX($net) a b
        set a [expr {$a - 0.15}]; set b [expr {$b + 0.15}]
        if {$net in {IBIAS VDD VSS}} { set a $xL }     ;# pin at the left edge
        if {$net in {VDD VSS}} { set b $xR }           ;# rails run full width
        hwire metal2 $a $b $trunkY($net)
    }

    # ---- metal1 ring ties: P rings up to the VDD rail, B rings down to the
    # VSS rail, N rings down onto the B rings (channel C_NB has no metal1)
    set bxl 1e9; set bxr -1e9
    foreach n $rowB {
        set d $dev($n)
        set bxl [expr {min($bxl, [dict get $d x] - [dict get $d gxh])}]
        set bxr [expr {max($bxr, [dict get $d x] + [dict get $d gxh])}]
    }
    foreach n $rowP {
        set d $dev($n)
        set rt [expr {[dict get $d y] + [dict get $d wf] / 2.0 + 0.59}]
        vwire metal1 [dict get $d x] $rt [expr {$trunkY(VDD) + 0.15}]
        lappend ::nr::via1s [list [dict get $d x] $trunkY(VDD)]
    }
    foreach n $rowB {
        set d $dev($n)
        set rb [expr {[dict get $d y] - [dict get $d wf] / 2.0 - 0.59}]
        vwire metal1 [dict get $d x] $rb [expr {$trunkY(VSS) - 0.15}]
        lappend ::nr::via1s [list [dict get $d x] $trunkY(VSS)]
    }
    set ties 0
    set rbt [expr {$yB + 0.59}]
    foreach n $rowN {
        set d $dev($n)
        set x [dict get $d x]
        if {$x < $bxl + 0.3 || $x > $bxr - 0.3} continue
        set rb [expr {[dict get $d y] - [dict get $d wf] / 2.0 - 0.59}]
        vwire metal1 $x $rbt $rb
        incr ties
    }
    if {$ties == 0} { error "no place for an N-row to B-row substrate tie" }

    # ---- metal3 verticals and their via2 ends
    foreach v $verts {
        lassign $v x ylo yhi net
        vwire metal3 $x $ylo $yhi
    }
    foreach r $routed {
        lassign $r net x y
        via via2 $x $y
        via via2 $x $trunkY($net)
    }
    foreach net {V1 V2} { via via2 $pinx($net) $trunkY($net) }
    foreach v $::nr::via1s { via via1 {*}$v }

    # ---- ports (index order V1 V2 IBIAS VDD VSS)
    set pins [list \
        V1    metal3 [expr {$pinx(V1) - 0.15}] [expr {$yTop - 0.50}] [expr {$pinx(V1) + 0.15}] $yTop \
        V2    metal3 [expr {$pinx(V2) - 0.15}] [expr {$yTop - 0.50}] [expr {$pinx(V2) + 0.15}] $yTop \
        IBIAS metal2 $xL [expr {$trunkY(IBIAS) - 0.15}] [expr {$xL + 0.50}] [expr {$trunkY(IBIAS) + 0.15}] \
        VDD   metal2 $xL [expr {$trunkY(VDD) - 0.15}] [expr {$xL + 0.50}] [expr {$trunkY(VDD) + 0.15}] \
        VSS   metal2 $xL [expr {$trunkY(VSS) - 0.15}] [expr {$xL + 0.50}] [expr {$trunkY(VSS) + 0.15}]]
    set idx 1
    foreach {name layer x1 y1 x2 y2} $pins {
        rect $layer $x1 $y1 $x2 $y2
        label $name c $layer
        port make $idx
        puts [format "nr: PIN %-5s %s (%.3f %.3f) (%.3f %.3f)" $name $layer $x1 $y1 $x2 $y2]
        incr idx
    }

    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "nr: BBOX (%.3f %.3f) (%.3f %.3f) = %.3f x %.3f um = %.1f um^2" \
        $x1 $y1 $x2 $y2 [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}]]

    # ---- outputs (same session: GDS first, then all .mag cells)
    gds write [file join $out negres_core.gds]
    # write the top cell and the generated device cells only (writeall alone
    # also tries the startup "(UNNAMED)" cell and complains)
    set cells [list negres_core]
    foreach c [cellname list children negres_core] { lappend cells $c }
    writeall force {*}$cells
    puts "nr: wrote [file join $out negres_core.gds] and negres_core.mag"
}

if {[catch {nr::main} err]} {
    puts stderr "layout.tcl ERROR: $err"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
