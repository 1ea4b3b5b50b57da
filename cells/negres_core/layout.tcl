#------------------------------------------------------------------------------
# negres_core layout generator (Magic, IHP SG13G2): the threshold-cancelling quad
#
#   DINEG_CDL=<cdl> DINEG_OUT=<dir> magic -dnull -noconsole \
#       -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#       cells/negres_core/layout.tcl
#
# Writes $DINEG_OUT/negres_core.gds and negres_core.mag (plus the generated device
# cells, so the .mag can be reloaded for RC extraction and LEF).
#
# Sizes (w, l, ng) and terminal nets are read from the CDL at run time; only the
# floorplan below (which device sits in which row, which devices are mirror
# images) is fixed to the topology of negres_core.spice.  Every transistor is a
# kit generator cell (sg13g2::sg13_lv_nmos / sg13_lv_pmos, doports 0) of ONE
# finger: a device of n fingers is n unit cells, so fingers of matched devices
# can be interleaved freely and every unit of a row sees the same surroundings.
#
# FLOORPLAN (bottom to top; x is mirror-symmetric about x = 0 with the names
# swapped V1<->V2, NA<->NB, SA<->SB, FA<->FB, GA<->GB, C1<->C3, C4<->C2, ...):
#
#   region PB  (nwell, n+ tie ring on VDD)      PMOS bias, 2-D common centroid
#     chan pbg_lo   gate tracks of row PBb
#     row  PBb      D <row PBa with M14 <-> M15> D     (gates down)
#     chan pbb_sd   drain tracks of row PBb
#     --- ring ---  (the rows cannot share one drain channel: their columns
#                   line up, and M14/M15 swap places between the rows)
#     chan pba_sd
#     row  PBa      D <L> <axis> <L mirrored, M14<->M15> D   (gates up)
#     chan pbg_hi   e.g. ng 4/4/4/2:  D 14 13 15 27 14 13 15 D
#   region N   (p+ substrate tie ring on VSS, one ring strip between bands)
#     chan f2_g
#     row  F2       D M20 x n/2 | M21 x n/2 D        (gates down; FVF sinks,
#     chan f2_sd                                     the other half of them)
#     --- ring ---
#     chan f_g
#     row  F        D M24 M22 M20.. M26 ..M21 M23 M25 D  (gates down)
#     chan f_sd
#     --- ring ---
#     chan k_sd
#     row  K        MC1 MB1 RZ1 | RZ2 MB2 MC2        (gates up; loop compensation
#     chan k_g                                       C and rhigh, port bootstrap C)
#     --- ring ---
#     chan cf_sd
#     row  CF       D <CF1/CF2 left half> D <mirror, CF1<->CF2> D  (gates up)
#     chan cf_g
#     --- ring ---
#     chan n1_sd
#     row  N1       D <C1/C4 ABBA> D <C3/C2 = mirror image> D      (gates up)
#     chan n1_g
#   region P1  (nwell, n+ tie ring on VDD)
#     chan p1_sd
#     row  P1       D M9 M10 M10 M9 D M11 M12 M12 M11 D          (gates up)
#     chan p1_g
#   pins: V1 | V2 on metal3 at the top edge, mirror images; VDD top on the
#   axis (its trunk runs between V1 and V2 and shields one from the other);
#   IBIAS and VSS at the bottom edge.
#
# Dummies (D: one-finger copies of the neighbouring device, every terminal on
# the ring: VSS for nmos, VDD for pmos) close both ends of every matched row.
# KLayout's LVS drops a device whose terminals all sit on one net, so the
# schematic needs no dummy lines.
#
# The interleaving of each matched group is not written out: it is searched
# (cc_abba, cc_mswap) from the finger counts and widths in the CDL, so a change
# of wb, lsc, a or ng keeps the groups common-centroid.  Composite rows hold
# every top (T) and bottom (b) finger of the pair A/B; with ng 2/1 the search
# gives  A_T B_T A_b B_b B_T A_T  (tops exact, composites 1/3 pitch apart, an
# odd finger count leaves no exact 1-D answer).  The CF row straddles the
# axis, so it is searched as a left half plus its swapped mirror image with a
# dummy on the axis, which puts both follower centroids exactly on the axis
# and keeps the cell mirror-symmetric (plain ABBA is taken if it is closer).
# The rows and blocks that are not matched (F, F2, K) are mirror-symmetric
# only.
#
# Routing discipline (DRC-safe by construction):
#   metal1 : unit-internal, plus vertical stubs from each gate contact and
#            vertical extensions of each source/drain column into the row's
#            channels; the tie rings.  Dummies' stubs/columns run into a ring.
#   metal2 : horizontal tracks only, inside the channels (one net per track
#            segment); landing patches on ring strips.  In matched rows every
#            track spans the whole block it serves, so all fingers of the block
#            see the same wiring and any two fingers are interchangeable.
#   metal3 : vertical trunks only, one per net, mirror images for mirror nets
#            (two mirror-image trunks for a self-symmetric net that cannot sit
#            on the axis); the pins.
#   via1   : stub/column <-> track, ring <-> patch.  via2: track/patch <-> trunk.
#   metal4 : straps over the trunks of the low-resistance nets only (below),
#            via3 arrays between them; the VSS join at the pin edge.
# Gate stubs all reach the outermost track of their channel, and V1 and V2
# take turns at the inner level where they share a channel, so the two inputs
# see the same wiring (their extracted wiring capacitances agree within 0.2 %).
#
# Low-resistance nets (plan_lowr): the sources of the quad, SA and SB (the
# drains of the FVF sinks M20/M21, each carrying about 3 I0), and VSS (the
# sinks' return).  The sinks work in triode at 15..150 mV, so IR drop on these
# nets is taken from their headroom and shows in R12 (at tt 125 C, code 15:
# about 2 % per mV; 22 ohm on SA/SB and 26 ohm on the sinks' VSS return cost
# 6.6 %).  They get: trunks WKW wide (via rows across the width wherever a
# track or ring strip joins), a metal4 strap of the same width over each
# trunk stitched by a via3 array, tracks WTW wide with two via1 rows on every
# column (in channels where DC current enters the net; a MOS capacitor's
# channel alone does not widen it), VSS trunks that land on the ring strips
# the sink sources run into, and the two VSS trunks joined on metal4 at the
# pin edge.  SA and SB take turns at the inner level like V1 and V2.
#------------------------------------------------------------------------------

namespace eval nr {
    # geometry (um).  Kit minimums: M1 w 0.16 s 0.18, M2/M3 w 0.20 s 0.21,
    # Via1/Via2 0.19 (enclosure 0.005, 0.05 on two opposite sides), Activ s 0.21.
    variable GRID 0.005
    variable GX   0.25   ;# active-to-active gap between neighbouring units
    variable RX   0.75   ;# outermost active edge to vertical ring-strip centre
    variable RW   0.40   ;# ring diffusion width
    variable RCW  0.16   ;# ring contact strip width
    variable RMW  0.30   ;# ring metal1 width
    variable RC   0.70   ;# ring-strip centre to nearest track centre
    variable RM   0.45   ;# row feature (poly end) to nearest track centre
    variable R0   0.65   ;# row feature to ring-strip centre when a channel is empty
    variable TP   0.50   ;# track pitch
    variable WT   0.26   ;# track (metal2) width
    variable WTW  0.67   ;# track width of a low-resistance net (two via rows)
    variable WS   0.26   ;# stub / column (metal1) width
    variable WK   0.30   ;# trunk (metal3) width
    variable SEP  0.60   ;# minimum centre distance of two trunks (of width WK)
    variable WKW  1.70   ;# trunk width of the low-resistance nets (see plan_lowr)
    variable VP   0.41   ;# via pitch in a row or array (0.19 cut, 0.22 space)
    variable VPA  0.48   ;# row pitch of a via array over 3 x 3 (0.29 space, V3.b1)
    variable TGAP 0.35   ;# minimum gap between two track segments on one level
    variable VIA  0.20   ;# Magic via box (one 0.19 cut, 5 nm border)
    variable RGAP 1.60   ;# ring centre to ring centre between an n and a p region
    variable NWE  0.45   ;# nwell beyond the n+ tie ring diffusion
    # the isolated p-well of region NI (nBuLay = Magic dnwell under an nwell ring), measured
    # from the outer edge of its p+ tie-ring diffusion (the well's own net, VBW): nwell ring
    # from +IWN to +IWN+IWW (nmosi.c wants 0.39 from the well's active; the ring's overlap with
    # the nBuLay 0.62, nmosi.d), nBuLay to +IBL (1.24 beyond the well's active, nmosi.b); the
    # next substrate ring 0.5 beyond the nBuLay (NBL.f) and 0.24 beyond the nwell (NW.f)
    variable IWN  0.50
    variable IWW  1.00
    variable IBL  1.30
    variable RGI  2.30   ;# ring centre to ring centre, substrate ring to isolated-well ring
    variable RGP  1.70   ;# ring centre to ring centre, isolated-well ring to an nwell region's ring

    variable cdl          ;# dict: CDL device -> {d g s b model w l ng}
    variable units {}     ;# list of unit dicts
    variable rows         ;# array: row -> dict
    variable chans        ;# array: channel -> dict
    variable stack {}     ;# bottom-to-top list of {kind name region}
    variable trunks {}    ;# list of {net x lo hi} (lo/hi: stack indices)
    variable nmirror      ;# array: net -> mirror net
    variable dmirror      ;# array: device -> mirror device
    variable cells        ;# array: generator parameter key -> cell name
    variable lowr {}      ;# nets routed for low resistance (wide trunks, via rows, metal4)
    # regions: row -> region, region -> type (n: substrate, ring VSS; p: nwell, ring VDD;
    # i: isolated p-well, ring VBW, the composites' forward-biased well)
    variable rowreg {PBb PB PBa PB F2 N F N K N CF NI N1 NI P1 P1}
    variable regtype {PB p N n NI i P1 p}
}

# ---------------------------------------------------------------- helpers ---
proc nr::snap {v} {
    variable GRID
    return [format %.3f [expr {round($v / $GRID) * $GRID}]]
}

proc nr::rect {layer x1 y1 x2 y2} {
    foreach v {x1 y1 x2 y2} { set $v [snap [set $v]] }
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# one via cut (Magic type via1/via2) centred at x,y; metals are painted by callers
proc nr::via {type x y} {
    variable VIA
    set h [expr {$VIA / 2.0}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc nr::vbar {layer x w ya yb} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] $ya [expr {$x + $h}] $yb
}

proc nr::hbar {layer y w xa xb} {
    set h [expr {$w / 2.0}]
    rect $layer $xa [expr {$y - $h}] $xb [expr {$y + $h}]
}

# ------------------------------------------------------------- CDL reader ---
proc nr::spice_num {s} {
    set s [string tolower $s]
    array set mult {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp {^([-+0-9.e]+)(meg|[tgkmunpf])?} $s -> num suf]} { error "cannot parse number '$s'" }
    if {$suf ne ""} { set num [expr {$num * $mult($suf)}] }
    return [expr {double($num)}]
}

# dict name -> {d g s b model w l ng}, w = TOTAL width in um.  A resistor
# (R a b body model) is stored with d = a, s = b, g = "-".
proc nr::read_cdl {file} {
    set fh [open $file r]; set text [read $fh]; close $fh
    regsub -all {\n\+} $text " " text
    set devs [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![regexp -nocase {^[mr]} $line]} continue
        set tok [regexp -all -inline {\S+} $line]
        set name [string toupper [lindex $tok 0]]
        if {[string match R* $name]} {
            lassign [lrange $tok 1 4] d s b model
            set tok [linsert $tok 2 -]
            set g -
        } else {
            lassign [lrange $tok 1 5] d g s b model
        }
        set p [dict create w 0 l 0 ng 1 m 1]
        foreach t [lrange $tok 6 end] {
            if {[regexp {^(\w+)=(\S+)$} $t -> k v]} { dict set p [string tolower $k] $v }
        }
        set m [expr {int([spice_num [dict get $p m]])}]
        dict set devs $name [dict create d $d g $g s $s b $b model $model \
            w [expr {[spice_num [dict get $p w]] * 1e6 * $m}] \
            l [expr {[spice_num [dict get $p l]] * 1e6}] \
            ng [expr {int([dict get $p ng]) * $m}]]
    }
    return $devs
}

proc nr::dev {name key} {
    variable cdl
    if {![dict exists $cdl $name]} { error "device $name missing from the CDL" }
    return [dict get $cdl $name $key]
}

proc nr::devtype {name} {
    switch -- [dev $name model] {
        sg13_lv_nmos { return n }
        sg13_lv_pmos { return p }
        rhigh { return r }
        default { error "$name: unexpected model [dev $name model]" }
    }
}

# finger width of a device cut into n units (kept on the 5 nm grid of w/2)
proc nr::unit_w {name n} {
    set w [dev $name w]
    set wf [format %.3f [expr {round($w / $n / 0.01) * 0.01}]]
    if {abs($wf * $n - $w) > 1e-6} { error "$name: w=$w um cannot be cut into $n units on the 10 nm grid" }
    return $wf
}

# --------------------------------------------------- common-centroid search ---
# Symbols are A_T A_b B_T B_b (top / bottom fingers of the pair A, B).  The
# score is (composite centroid offset, top offset + bottom offset), both in
# finger pitches, centroids weighted by finger width (wT top, wb bottom); ties
# go to the lexicographically first arrangement.
proc nr::cc_score {pos {wT 1.0} {wb 1.0}} {
    # pos: dict symbol -> list of positions
    set c {}
    foreach g {A B} {
        set sw 0.0; set sx 0.0
        foreach k {T b} w [list $wT $wb] {
            set p [dict get $pos ${g}_$k]
            dict set c ${g}_$k [expr {[llength $p] ? [::tcl::mathop::+ 0.0 {*}$p] / [llength $p] : 0.0}]
            set sx [expr {$sx + $w * [::tcl::mathop::+ 0.0 {*}$p]}]
            set sw [expr {$sw + $w * [llength $p]}]
        }
        dict set c $g [expr {$sx / $sw}]
    }
    set dc [expr {abs([dict get $c A] - [dict get $c B])}]
    set dk [expr {abs([dict get $c A_T] - [dict get $c B_T]) + abs([dict get $c A_b] - [dict get $c B_b])}]
    return [list [format %.6f $dc] [format %.6f $dk]]
}

proc nr::better {s1 q1 s2 q2} {
    # is score s1 (sequence q1) better than s2 (q2)?
    if {$s2 eq ""} { return 1 }
    foreach a $s1 b $s2 { if {$a < $b} { return 1 } elseif {$a > $b} { return 0 } }
    return [expr {[string compare $q1 $q2] < 0}]
}

# ABBA style: one row of 2(t+b) fingers, positions 0..n-1.  Returns {score seq}.
proc nr::cc_abba {t b {wT 1.0} {wb 1.0}} {
    set counts [dict create A_T $t B_T $t A_b $b B_b $b]
    set best {}; set bestq {}
    cc_abba_rec $counts {} best bestq $wT $wb
    return [list $best $bestq]
}
proc nr::cc_abba_rec {counts seq bestv bestqv wT wb} {
    upvar $bestv best $bestqv bestq
    set left 0
    dict for {k v} $counts { incr left $v }
    if {$left == 0} {
        set pos [dict create A_T {} A_b {} B_T {} B_b {}]
        set i 0
        foreach s $seq { dict lappend pos $s $i; incr i }
        set sc [cc_score $pos $wT $wb]
        if {[better $sc $seq $best $bestq]} { set best $sc; set bestq $seq }
        return
    }
    foreach k {A_T A_b B_T B_b} {
        if {[dict get $counts $k] == 0} continue
        dict incr counts $k -1
        cc_abba_rec $counts [concat $seq $k] best bestq $wT $wb
        dict incr counts $k
    }
}

# Mirror-swap style: a left half L of t+b fingers at positions -h..-1, a dummy
# at 0, and the mirror image of L with A and B swapped at 1..h.  Returns
# {score L}.
proc nr::cc_mswap {t b {wT 1.0} {wb 1.0}} {
    set h [expr {$t + $b}]
    set best {}; set bestq {}
    set n [expr {int(pow(4, $h))}]
    set syms {A_T A_b B_T B_b}
    for {set code 0} {$code < $n} {incr code} {
        set seq {}; set c $code
        for {set i 0} {$i < $h} {incr i} { lappend seq [lindex $syms [expr {$c % 4}]]; set c [expr {$c / 4}] }
        set nt 0; set nb 0
        foreach s $seq { if {[string index $s end] eq "T"} { incr nt } else { incr nb } }
        if {$nt != $t || $nb != $b} continue
        set pos [dict create A_T {} A_b {} B_T {} B_b {}]
        set i [expr {-$h}]
        foreach s $seq {
            dict lappend pos $s $i
            set sw [string map {A_ B_ B_ A_} $s]
            dict lappend pos $sw [expr {-$i}]
            incr i
        }
        set sc [cc_score $pos $wT $wb]
        if {[better $sc $seq $best $bestq]} { set best $sc; set bestq $seq }
    }
    return [list $best $bestq]
}

# ------------------------------------------------------------ floorplan ----
# Composite = {top bottom}; matched pairs and mirror images of the topology.
proc nr::floorplan {} {
    variable rows
    variable dmirror
    variable nmirror
    variable cdl

    set comp {C1 {M1 M5} C2 {M2 M6} C3 {M3 M7} C4 {M4 M8} CF1 {M16 M17} CF2 {M18 M19}}
    # device mirror images (V1 <-> V2); the net map is derived from it below
    array set dmirror {M1 M3 M5 M7 M4 M2 M8 M6 M16 M18 M17 M19 M9 M11 M10 M12
                       M20 M21 M22 M23 M24 M25 M14 M15 M13 M13 M26 M26 M27 M27
                       M28 M28 MDW MDW MC1 MC2 MB1 MB2 RRZ1 RRZ2}
    foreach k [array names dmirror] { set dmirror($dmirror($k)) $k }
    # every CDL device must have a place (dummies are drawn, not read)
    dict for {n d} $cdl {
        if {[dict get $d d] eq [dict get $d s] && [dict get $d d] eq [dict get $d g]} continue
        if {![info exists dmirror($n)]} { error "CDL device $n has no place in the floorplan" }
    }
    # net mirror map from the device map (an involution, or the floorplan is wrong)
    foreach {a b} [array get dmirror] {
        foreach t {d g s b} {
            set na [dev $a $t]; set nb [dev $b $t]
            if {$na eq "-"} continue
            if {[info exists nmirror($na)] && $nmirror($na) ne $nb} {
                error "mirror map inconsistent: net $na maps to $nmirror($na) and $nb"
            }
            set nmirror($na) $nb
        }
    }
    foreach n [array names nmirror] {
        if {$nmirror($nmirror($n)) ne $n} { error "mirror map of net $n is not an involution" }
    }
    if {$nmirror(V1) ne "V2"} { error "floorplan: V1 does not mirror to V2" }
    # composites: checked against the CDL (top source = bottom drain, one gate)
    dict for {c tb} $comp {
        lassign $tb t b
        if {[dev $t s] ne [dev $b d] || [dev $t g] ne [dev $b g]} {
            error "composite $c ($t over $b) does not match the CDL topology"
        }
        if {[dev $t l] != [dev $b l]} { error "composite $c: top and bottom L differ" }
    }
    # finger counts of the composites: from the CDL (all six are one size)
    set nt [dev M1 ng]; set nb [dev M5 ng]
    dict for {c tb} $comp {
        lassign $tb t b
        if {[dev $t ng] != $nt || [dev $b ng] != $nb} { error "composite $c: ng differs from C1" }
    }

    set wT [expr {[dev M1 w] / $nt}]; set wB [expr {[dev M5 w] / $nb}]
    # ---- N1: C1/C4 (left, A/B), C3/C2 = mirror image (right)
    lassign [cc_abba $nt $nb $wT $wB] score seq
    puts "nr: N1 block $seq: composite offset, top+bottom offsets (pitches) $score"
    set map [dict create A_T M1 A_b M5 B_T M4 B_b M8]
    set left [lmap s $seq {dict get $map $s}]
    set right [lmap d [lreverse $left] {set dmirror($d)}]
    set rows(N1) [dict create type n dir up matched 1 units [concat DUMMY $left DUMMY $right DUMMY]]
    # ---- CF: CF1 = A, CF2 = B, left half + swapped mirror image, dummy on the
    # axis (mirror-symmetric like the rest); plain ABBA if that is closer
    set map [dict create A_T M16 A_b M17 B_T M18 B_b M19]
    lassign [cc_mswap $nt $nb $wT $wB] ms half
    lassign [cc_abba $nt $nb $wT $wB] as seq
    if {![better $as "" $ms ""]} {
        puts "nr: CF row $half | D | swapped mirror: offsets $ms (ABBA would give $as)"
        set left [lmap s $half {dict get $map $s}]
        set right [lmap d [lreverse $left] {set dmirror($d)}]
        set cfu [concat DUMMY $left DUMMY $right DUMMY]
    } else {
        puts "nr: CF row $seq (ABBA): offsets $as (mirror-swap would give $ms)"
        set cfu [concat DUMMY [lmap s $seq {dict get $map $s}] DUMMY]
    }
    set rows(CF) [dict create type n dir up matched 1 units $cfu]
    # ---- P1: M9/M10 ABBA (an even number of units each), M11/M12 mirror image.
    # Each unit is one finger of the schematic device: an odd ng has no ABBA and is refused
    # (the layout never draws another finger count than the schematic's, signoff/devices.tcl)
    set n [dev M9 ng]
    if {$n % 2} { error "M9/M10: ng=$n is odd; the ABBA row of the mirror loads needs an even finger count" }
    if {[dev M10 ng] != [dev M9 ng]} { error "M9/M10: ng differs" }
    lassign [cc_abba $n 0] - seq
    set map [dict create A_T M9 B_T M10]
    set left [lmap s $seq {dict get $map $s}]
    set right [lmap d [lreverse $left] {set dmirror($d)}]
    set rows(P1) [dict create type p dir up matched 1 units [concat DUMMY $left DUMMY $right DUMMY]]
    # ---- PB: M13 M14 M15 M27 M28, each with half its fingers in each of two
    # rows.  Row a is a left half L (taken round-robin) plus its mirror image
    # with M14 <-> M15, and a self-symmetric device with an odd count per row
    # on the axis; row b is row a with M14 <-> M15, i.e. row a's mirror image.
    # So M13 and M27 are symmetric in each row, M14 in row b sits where M15 sat
    # in row a, and every centroid falls on the centre of the two rows.
    if {[dev M14 ng] != [dev M15 ng]} { error "bias devices: M14 and M15 differ in ng" }
    set per {}
    foreach d {M13 M14 M27 M28} {
        if {[dev $d ng] % 2} { error "bias device $d: ng=[dev $d ng] cannot be split over two rows" }
        dict set per $d [expr {[dev $d ng] / 2}]
    }
    set axis {}
    set left {}
    foreach d {M13 M27 M28} {
        if {[dict get $per $d] % 2} { lappend axis $d }
        dict set per $d [expr {[dict get $per $d] / 2}]
    }
    if {[llength $axis] > 1} { error "bias devices: [join $axis { and }] have an odd count per row" }
    # M14 and M15 alternate in L (M14 first), the self-symmetric ones between
    set queue [dict create M14 [dict get $per M14] M13 [dict get $per M13] M27 [dict get $per M27] M28 [dict get $per M28]]
    set pairturn M14
    while {[tcl::mathop::+ {*}[dict values $queue]] > 0} {
        foreach d {M14 M13 M27 M28} {
            if {[dict get $queue $d] == 0} continue
            dict incr queue $d -1
            if {$d eq "M14"} { lappend left $pairturn; set pairturn $dmirror($pairturn) } else { lappend left $d }
        }
    }
    set rowa [concat $left $axis [lmap d [lreverse $left] {set dmirror($d)}]]
    set rowb [lmap d $rowa {expr {$d in {M14 M15} ? $dmirror($d) : $d}}]
    set rows(PBa) [dict create type p dir up matched 1 units [concat DUMMY $rowa DUMMY]]
    set rows(PBb) [dict create type p dir down matched 1 units [concat DUMMY $rowb DUMMY]]
    # ---- F: FVF sinks, level shifters and their bias, mirror-symmetric, M26 on
    # the axis.  Half of each sink's fingers go to a second row F2 right below,
    # so the sinks do not set the width of the cell.
    set n20 [dev M20 ng]
    set n2 [expr {$n20 / 2}]
    set l {}
    foreach d {M24 M22} { lappend l {*}[lrepeat [dev $d ng] $d] }
    lappend l {*}[lrepeat [expr {$n20 - $n2}] M20]
    # the well-bias diode MDW either side of M26 on the axis
    if {[dev MDW ng] % 2} { error "well-bias diode MDW: ng=[dev MDW ng] cannot straddle the axis" }
    set hd [lrepeat [expr {[dev MDW ng] / 2}] MDW]
    set mid [concat $hd [lrepeat [dev M26 ng] M26] $hd]
    set rows(F) [dict create type n dir down matched 0 \
        units [concat DUMMY $l $mid [lmap d [lreverse $l] {set dmirror($d)}] DUMMY]]
    if {$n2 > 0} {
        set rows(F2) [dict create type n dir down matched 0 \
            units [concat DUMMY [lrepeat $n2 M20] [lrepeat $n2 M21] DUMMY]]
    }
    # ---- K: FVF loop compensation (MOS capacitor MC1, rhigh RZ1: FA -> ZA)
    # and the port-to-source bootstrap capacitor MB1 (gate V1, channel SA);
    # their mirror images on the right.  The resistor's FA end faces the gate
    # channel, its ZA end the drain channel.
    set l {}
    foreach d {MC1 MB1 RRZ1} { lappend l {*}[lrepeat [expr {[devtype $d] eq "r" ? 1 : [dev $d ng]}] $d] }
    set rows(K) [dict create type n dir up matched 0 units [concat $l [lmap d [lreverse $l] {set dmirror($d)}]]]

    foreach r {N1 CF P1 PBa PBb F F2 K} {
        if {![info exists rows($r)]} continue
        puts "nr: row $r: [dict get $rows($r) units]"
    }
}

# ------------------------------------------------------- units, x placement ---
# Unit size: composites, bias and FVF devices ng units of w/ng; the PMOS mirror
# loads as many units as their ABBA needs.  A dummy copies its neighbour.
proc nr::make_units {} {
    variable rows
    variable units
    variable GX
    foreach r {PBb PBa F2 F K CF N1 P1} {
        if {![info exists rows($r)]} continue
        set names [dict get $rows($r) units]
        set list {}
        set i 0
        foreach d $names {
            if {$d eq "DUMMY"} {
                # size of the nearest real device in the row (the inner one)
                set ref ""
                for {set k 1} {$ref eq ""} {incr k} {
                    foreach j [list [expr {$i + $k}] [expr {$i - $k}]] {
                        set n [lindex $names $j]
                        if {$ref eq "" && $n ne "" && $n ne "DUMMY"} { set ref $n }
                    }
                    if {$k > [llength $names]} { error "row $r has no device" }
                }
                set u [dict create dev DUMMY ref $ref]
            } else {
                set u [dict create dev $d ref $d]
            }
            set ref [dict get $u ref]
            set n [dev $ref ng]
            if {[devtype $ref] eq "r"} {
                # a resistor is one unit, its body vertical: w across, l along
                dict set u kind res
                dict set u type [dict get $rows($r) type]
                dict set u wf [format %.3f [dev $ref w]]
            } else {
                dict set u kind mos
                dict set u type [devtype $ref]
                dict set u wf [unit_w $ref $n]
            }
            dict set u l [format %.3f [dev $ref l]]
            dict set u row $r
            lappend list $u
            incr i
        }
        # x: centred, palindromic in size so positions are mirror images
        set total [expr {-$GX}]
        foreach u $list { set total [expr {$total + [uwidth $u] + $GX}] }
        set x [expr {-$total / 2.0}]
        set out {}
        foreach u $list {
            set hw [expr {[uwidth $u] / 2.0}]
            set xc [snap [expr {$x + $hw}]]
            dict set u x $xc
            set x [expr {$x + 2 * $hw + $GX}]
            # nets of the gate and of the left / right column; drains face outwards
            set d [dict get $u dev]
            if {[dict get $u kind] eq "res"} {
                # end a towards the gate channel, end b towards the drain channel
                dict set u g [dev $d d]; dict set u lc [dev $d s]; dict set u rc ""
            } elseif {$d eq "DUMMY"} {
                set rn [regnet [dict get $u row]]
                dict set u g $rn; dict set u lc $rn; dict set u rc $rn
            } else {
                dict set u g [dev $d g]
                if {$xc <= 0} {
                    dict set u lc [dev $d d]; dict set u rc [dev $d s]
                } else {
                    dict set u lc [dev $d s]; dict set u rc [dev $d d]
                }
            }
            lappend out $u
        }
        # mirror check: unit at x and unit at -x are mirror images
        foreach u $out v [lreverse $out] {
            if {abs([dict get $u x] + [dict get $v x]) > 0.006} { error "row $r: positions are not mirror images" }
        }
        dict set rows($r) ulist $out
        lappend units {*}$out
        set xs [lmap u $out {dict get $u x}]
        set u0 [lindex $out 0]
        dict set rows($r) xmin [expr {[dict get $u0 x] - [uwidth $u0] / 2.0}]
        dict set rows($r) xmax [expr {-[dict get $rows($r) xmin]}]
        dict set rows($r) wf [tcl::mathfunc::max {*}[lmap u $out {expr {[dict get $u kind] eq "mos" ? [dict get $u wf] : 0}}]]
        # row height between its outermost features (see plan_y)
        dict set rows($r) H [tcl::mathfunc::max {*}[lmap u $out {uheight $u}]]
    }
}

# x extent of a unit: a transistor's active (l + 2 x 0.34); a resistor's
# salicide block (w + 0.4) with 0.55 of clearance to the next active
proc nr::uwidth {u} {
    if {[dict get $u kind] eq "res"} { return [expr {[dict get $u wf] + 0.4 + 1.1}] }
    return [expr {[dict get $u l] + 0.68}]
}

# y extent: a transistor from its poly end (0.18 beyond the active) to the
# poly over its gate contact (0.37 beyond); a resistor between its p+ implant
# ends (l/2 + 0.61 either side of the centre)
proc nr::uheight {u} {
    if {[dict get $u kind] eq "res"} { return [expr {[dict get $u l] + 1.22}] }
    return [expr {[dict get $u wf] + 0.55}]
}

# --------------------------------------------------------- vertical stack ---
# stack entries: {ring <region> <type>} {chan <name> <region>} {row <name> <region>}
proc nr::build_stack {} {
    variable stack
    variable chans
    variable rows
    set nband {{chan f_g} {row F} {chan f_sd} ring {chan k_sd} {row K} {chan k_g}}
    if {[info exists rows(F2)]} { set nband [concat {{chan f2_g} {row F2} {chan f2_sd} ring} $nband] }
    set plan [list \
        PB p {{chan pbg_lo} {row PBb} {chan pbb_sd} ring {chan pba_sd} {row PBa} {chan pbg_hi}} \
        N  n $nband \
        NI i {{chan cf_sd} {row CF} {chan cf_g} ring {chan n1_sd} {row N1} {chan n1_g}} \
        P1 p {{chan p1_sd} {row P1} {chan p1_g}}]
    foreach {reg type items} $plan {
        lappend stack [list ring $reg $type]
        foreach it $items {
            if {$it eq "ring"} { lappend stack [list ring $reg $type]; continue }
            lassign $it kind name
            lappend stack [list $kind $name $reg]
        }
        lappend stack [list ring $reg $type]
    }
    # channel / row relations
    set i 0
    foreach e $stack {
        lassign $e kind name reg
        if {$kind eq "chan"} {
            set below [lindex $stack [expr {$i - 1}]]
            set above [lindex $stack [expr {$i + 1}]]
            set chans($name) [dict create idx $i region $reg below $below above $above \
                ring [expr {[lindex $below 0] eq "ring" || [lindex $above 0] eq "ring"}]]
        } elseif {$kind eq "row"} {
            dict set rows($name) idx $i
            dict set rows($name) region $reg
            set dir [dict get $rows($name) dir]
            set b [lindex [lindex $stack [expr {$i - 1}]] 1]
            set a [lindex [lindex $stack [expr {$i + 1}]] 1]
            dict set rows($name) gchan [expr {$dir eq "up" ? $a : $b}]
            dict set rows($name) schan [expr {$dir eq "up" ? $b : $a}]
        }
        incr i
    }
}

# the net of the tie ring of a region type (n: substrate ties, p: nwell ties, i: the isolated
# p-well's ties), of a row's region, of a region
proc nr::ringnet {type} { return [dict get {n VSS p VDD i VBW} $type] }
proc nr::regnet {row} {
    variable rowreg
    variable regtype
    return [ringnet [dict get $regtype [dict get $rowreg $row]]]
}
proc nr::regionnet {reg} {
    variable regtype
    return [ringnet [dict get $regtype $reg]]
}

# ----------------------------------------------------------- connections ---
# pts(chan) : list of {net x kind dc} ; kind gate|col; dc 1 for a column that
# carries DC current (a transistor whose drain and source differ, a resistor
# end), 0 for a gate or a MOS capacitor's channel.  Ring connections are not
# points: stubs and columns of the ring net run into the adjacent ring strip.
proc nr::collect {} {
    variable units
    variable rows
    variable chans
    foreach c [array names chans] { dict set chans($c) pts {} }
    set uu {}
    foreach u $units {
        set r [dict get $u row]
        set rn [regnet $r]
        set gc [dict get $rows($r) gchan]
        set sc [dict get $rows($r) schan]
        set x [dict get $u x]
        set dx [expr {[dict get $u l] / 2.0 + 0.19}]
        # a resistor has one "column", its far end, on the axis of the unit
        if {[dict get $u kind] eq "res"} { set dx 0.0 }
        # gate
        set g [dict get $u g]
        if {$g eq $rn && [dict get $chans($gc) ring]} {
            dict set u gto ring
        } else {
            dict set u gto $gc
            dict lappend chans($gc) pts [list $g $x gate 0]
        }
        set d [dict get $u dev]
        set dc [expr {[dict get $u kind] eq "res" || ($d ne "DUMMY" && [dev $d d] ne [dev $d s])}]
        foreach side {lc rc} sx [list [expr {$x - $dx}] [expr {$x + $dx}]] {
            set net [dict get $u $side]
            dict set u ${side}x $sx
            if {$net eq ""} { dict set u ${side}to none; continue }
            if {$net eq $rn && [dict get $chans($sc) ring]} {
                dict set u ${side}to ring
            } else {
                dict set u ${side}to $sc
                dict lappend chans($sc) pts [list $net $sx col $dc]
            }
        }
        lappend uu $u
    }
    set units $uu
    foreach r [array names rows] {
        dict set rows($r) ulist [lmap u $units {expr {[dict get $u row] eq $r ? $u : [continue]}}]
    }
}

# ------------------------------------------------------- low-resistance nets ---
# The drains of the FVF sinks M20/M21 (SA, SB) and VSS (see the header), and
# the ring strips the sinks' sources run into, where the VSS trunks land too.
proc nr::plan_lowr {} {
    variable rows
    variable chans
    variable stack
    variable lowr
    variable sinkrings {}
    set lowr [list VSS]
    foreach d {M20 M21} { lappend lowr [dev $d d] }
    foreach r [array names rows] {
        set sink 0
        foreach u [dict get $rows($r) ulist] { if {[dict get $u dev] in {M20 M21}} { set sink 1 } }
        if {!$sink} continue
        set sc [dict get $rows($r) schan]
        if {![dict get $chans($sc) ring]} continue
        set ci [dict get $chans($sc) idx]
        foreach j [list [expr {$ci - 1}] [expr {$ci + 1}]] {
            if {[lindex $stack $j 0] eq "ring"} { lappend sinkrings $j }
        }
    }
    set sinkrings [lsort -integer -unique $sinkrings]
    puts "nr: low-resistance nets [join $lowr {, }]; VSS lands on the sink rings $sinkrings"
}

# ------------------------------------------------------------------ trunks ---
# A net needs a trunk when it has tracks in more than one channel, ring
# connections, or a pin.  Pair nets get mirror-image trunks; a self-symmetric
# net gets one trunk on the axis or two mirror-image trunks.
proc nr::plan_trunks {} {
    variable chans
    variable stack
    variable nmirror
    variable trunks
    variable SEP
    variable rows

    # levels (stack indices) per net
    array set lev {}
    array set xs {}
    foreach c [array names chans] {
        foreach p [dict get $chans($c) pts] {
            lassign $p net x
            set i [dict get $chans($c) idx]
            if {![info exists lev($net)] || $i ni $lev($net)} { lappend lev($net) $i }
            lappend xs($net) $x
        }
    }
    # ring strips where the VDD / VSS trunks land (via1 + via2 stack), one
    # per region, the one facing the other regions: N its bottom strip, PB
    # its top strip, P1 its bottom strip
    set top [llength $stack]
    set i 0
    set regions {}
    foreach e $stack {
        if {[lindex $e 0] eq "ring"} {
            dict lappend regions [lindex $e 1] $i
        }
        incr i
    }
    set rN [lindex [dict get $regions N] 0]
    set rPB [lindex [dict get $regions PB] end]
    set rP1 [lindex [dict get $regions P1] 0]
    set rNI [lindex [dict get $regions NI] 0]
    # the VSS trunks also land on the ring strips that take the sources of
    # the FVF sinks (plan_lowr), so the sinks' return current has a short path
    variable sinkrings
    lappend lev(VSS) $rN {*}$sinkrings
    lappend lev(VDD) $rPB $rP1
    lappend lev(VBW) $rNI
    variable ringland [list VSS [lsort -integer -unique [concat $rN $sinkrings]] VDD [list $rPB $rP1] VBW [list $rNI]]
    # pins: V1 V2 VDD at the top edge, IBIAS VSS at the bottom edge
    variable pinedge [dict create V1 top V2 top VDD top IBIAS bottom VSS bottom]
    dict for {net e} $pinedge {
        lappend lev($net) [expr {$e eq "top" ? $top : -1}]
    }
    # nets that need trunks
    set need {}
    foreach net [array names lev] {
        if {[llength [lsort -unique $lev($net)]] > 1} { lappend need $net }
    }
    # order: pins first (V1/V2 first of all), then by span
    set order {}
    foreach net {V1 V2} { if {$net in $need} { lappend order $net } }
    set rest [lsort -command [list apply {{lv a b} {
        set sa [expr {[tcl::mathfunc::max {*}[dict get $lv $a]] - [tcl::mathfunc::min {*}[dict get $lv $a]]}]
        set sb [expr {[tcl::mathfunc::max {*}[dict get $lv $b]] - [tcl::mathfunc::min {*}[dict get $lv $b]]}]
        if {$sa != $sb} { return [expr {$sb - $sa}] }
        return [string compare $a $b]
    }} [array get lev]] [lsearch -all -inline -not -regexp $need {^V[12]$}]]
    lappend order {*}$rest
    # x limits: inside the widest region's outer ring strips
    set xlim 0
    foreach r [array names rows] { set xlim [expr {max($xlim, [dict get $rows($r) xmax])}] }
    set xlim [expr {$xlim + 0.2}]
    set done {}
    foreach net $order {
        if {$net in $done} continue
        set lo [tcl::mathfunc::min {*}$lev($net)]
        set hi [tcl::mathfunc::max {*}$lev($net)]
        set m $net
        if {[info exists nmirror($net)]} { set m $nmirror($net) }
        set px 0.0
        if {[info exists xs($net)]} {
            set px [expr {[tcl::mathop::+ 0.0 {*}$xs($net)] / [llength $xs($net)]}]
        }
        if {$m eq $net} {
            # self-symmetric: the axis, else a mirror-image pair
            if {[tfree 0.0 $lo $hi [twidth $net]]} {
                lappend trunks [list $net 0.000 $lo $hi]
            } else {
                set x [tfind [expr {-abs($px)}] $lo $hi $xlim 1 [twidth $net]]
                lappend trunks [list $net $x $lo $hi] [list $net [snap [expr {-$x}]] $lo $hi]
            }
            lappend done $net
        } else {
            # the net whose connections lie more to the left takes the left trunk
            set mlo [tcl::mathfunc::min {*}$lev($m)]
            set mhi [tcl::mathfunc::max {*}$lev($m)]
            set lo2 [expr {min($lo, $mlo)}]; set hi2 [expr {max($hi, $mhi)}]
            set x [tfind [expr {-abs($px)}] $lo2 $hi2 $xlim 1 [twidth $net]]
            if {$px > 0} { set x [snap [expr {-$x}]] }
            lappend trunks [list $net $x $lo $hi] [list $m [snap [expr {-$x}]] $mlo $mhi]
            lappend done $net $m
        }
    }
    foreach t $trunks { puts "nr: trunk [lindex $t 0] x=[lindex $t 1] levels [lindex $t 2]..[lindex $t 3]" }
}

# track (metal2) width of a net in channel c, and the y offsets of its via
# rows on it: a low-resistance net is wide (two via rows) in the channels
# where DC current enters it (not where only a MOS capacitor touches it)
proc nr::widetrack {c net} {
    variable lowr
    variable chans
    if {$net ni $lowr} { return 0 }
    foreach p [dict get $chans($c) pts] {
        lassign $p n - - dc
        if {$n eq $net && $dc} { return 1 }
    }
    return 0
}
proc nr::trackw {c net} {
    variable WT
    variable WTW
    return [expr {[widetrack $c $net] ? $WTW : $WT}]
}
proc nr::trackrows {c net} {
    variable VP
    return [expr {[widetrack $c $net] ? [list [expr {-$VP / 2.0}] [expr {$VP / 2.0}]] : {0.0}}]
}

# trunk (metal3) width of a net: WKW for the low-resistance nets, else WK
proc nr::twidth {net} {
    variable lowr
    variable WK
    variable WKW
    return [expr {$net in $lowr ? $WKW : $WK}]
}

# is a trunk of width w at x over levels lo..hi clear of every planned trunk?
# (edge to edge at least SEP - WK, the gap of two plain trunks)
proc nr::tfree {x lo hi {w ""}} {
    variable trunks
    variable SEP
    variable WK
    if {$w eq ""} { set w $WK }
    foreach t $trunks {
        lassign $t net tx tlo thi
        set d [expr {($w + [twidth $net]) / 2.0 + $SEP - $WK}]
        if {abs($tx - $x) < $d - 1e-6 && $lo <= $thi && $hi >= $tlo} { return 0 }
    }
    return 1
}

# nearest free x to px (px <= 0) whose mirror image is free too (pair = 1)
proc nr::tfind {px lo hi xlim pair {w ""}} {
    variable SEP
    variable WK
    if {$w eq ""} { set w $WK }
    for {set k 0} {$k < 4000} {incr k} {
        foreach s {1 -1} {
            set x [snap [expr {$px + $s * $k * 0.05}]]
            if {$x > -($w + $SEP - $WK) / 2.0 || $x < -$xlim + ($w - $WK) / 2.0} continue
            if {[tfree $x $lo $hi $w] && (!$pair || [tfree [expr {-$x}] $lo $hi $w])} { return $x }
        }
    }
    error "no free trunk position near $px for levels $lo..$hi"
}

# ------------------------------------------------------------------ tracks ---
# Per channel, one interval per net (its points, its trunks, for matched rows
# the whole block); intervals are packed onto levels, mirror pairs together.
proc nr::plan_tracks {} {
    variable chans
    variable rows
    variable trunks
    variable nmirror
    variable TGAP
    variable stack
    variable WK
    variable WT
    foreach c [lsort [array names chans]] {
        set idx [dict get $chans($c) idx]
        set iv [dict create]
        foreach p [dict get $chans($c) pts] {
            lassign $p net x
            if {[dict exists $iv $net]} {
                lassign [dict get $iv $net] a b
                dict set iv $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
            } else {
                dict set iv $net [list $x $x]
            }
        }
        # matched rows: a net's track spans every block (dummy-bounded run of
        # units) it serves
        foreach r [array names rows] {
            if {![dict get $rows($r) matched]} continue
            if {$c ni [list [dict get $rows($r) gchan] [dict get $rows($r) schan]]} continue
            set blocks {}; set cur {}
            foreach u [dict get $rows($r) ulist] {
                if {[dict get $u dev] eq "DUMMY"} {
                    if {[llength $cur]} { lappend blocks $cur; set cur {} }
                } else { lappend cur $u }
            }
            foreach bl $blocks {
                set bx1 [expr {[dict get [lindex $bl 0] x] - [dict get [lindex $bl 0] l] / 2.0 - 0.19}]
                set bx2 [expr {[dict get [lindex $bl end] x] + [dict get [lindex $bl end] l] / 2.0 + 0.19}]
                foreach u $bl {
                    foreach k {g lc rc} {
                        set net [dict get $u $k]
                        if {![dict exists $iv $net]} continue
                        set to [dict get $u [expr {$k eq "g" ? "gto" : "${k}to"}]]
                        if {$to ne $c} continue
                        lassign [dict get $iv $net] a b
                        dict set iv $net [list [expr {min($a, $bx1)}] [expr {max($b, $bx2)}]]
                    }
                }
            }
        }
        # trunks landing here
        foreach t $trunks {
            lassign $t net x lo hi
            if {![dict exists $iv $net]} continue
            lassign [dict get $iv $net] a b
            # a wide trunk: the track runs across all of it (its via row)
            set hw [expr {([twidth $net] - $WK) / 2.0}]
            dict set iv $net [list [expr {min($a, $x - $hw)}] [expr {max($b, $x + $hw)}]]
        }
        # a ring-net track in a channel with no ring strip lands on the
        # region's vertical ring strips
        set reg [dict get $chans($c) region]
        set rn [regionnet $reg]
        if {[dict exists $iv $rn] && ![dict get $chans($c) ring]} {
            variable regx
            lassign [dict get $regx $reg] rx1 rx2
            lassign [dict get $iv $rn] a b
            dict set iv $rn [list [expr {min($a, $rx1)}] [expr {max($b, $rx2)}]]
            dict set chans($c) ringtrack $rn
        }
        # pack onto levels, lowest first, in order of the left ends; a net and
        # its mirror image go onto one level together when they do not overlap
        # (so the two halves of the channel stay mirror images), else each onto
        # the lowest level it fits
        set levels {}
        set tracks {}
        set order [lsort -real -index 1 [lmap net [dict keys $iv] {list $net [lindex [dict get $iv $net] 0]}]]
        foreach k $order {
            set net [lindex $k 0]
            if {[dict exists $tracks $net]} continue
            set m [expr {[info exists nmirror($net)] && [dict exists $iv $nmirror($net)] ? $nmirror($net) : ""}]
            if {$m eq $net} { set m "" }
            set ivs [list [padded [dict get $iv $net]]]
            if {$m ne "" && ![overlap [lindex $ivs 0] [padded [dict get $iv $m]]]} {
                lappend ivs [padded [dict get $iv $m]]
                set lv [fitlevel $levels $ivs]
                foreach n [list $net $m] ab $ivs {
                    set levels [putlevel $levels $lv $ab]
                    dict set tracks $n [list $lv {*}$ab]
                }
                continue
            }
            foreach n [concat $net $m] {
                set ab [padded [dict get $iv $n]]
                set lv [fitlevel $levels [list $ab]]
                set levels [putlevel $levels $lv $ab]
                dict set tracks $n [list $lv {*}$ab]
            }
        }
        dict set chans($c) tracks $tracks
        dict set chans($c) nlev [llength $levels]
    }
    # V1 and V2 run side by side in every channel that carries both across the
    # whole width: take turns at the level next to the row, so neither input
    # always has the track nearer the gates (or nearer the ring).  The sink
    # drains SA / SB (the sources of the quad) take turns the same way.
    foreach {p q} [list V1 V2 [dev M20 d] [dev M21 d]] {
        set turn 0
        foreach e $stack {
            lassign $e kind c
            if {$kind ne "chan"} continue
            set t [dict get $chans($c) tracks]
            if {![dict exists $t $p] || ![dict exists $t $q]} continue
            lassign [dict get $t $p] l1 a1 b1
            lassign [dict get $t $q] l2 a2 b2
            if {$l1 == $l2} continue
            # only when nothing else shares either level
            set alone 1
            dict for {n tt} $t {
                if {$n ni [list $p $q] && [lindex $tt 0] in [list $l1 $l2]} { set alone 0 }
            }
            if {!$alone} continue
            if {($turn % 2 == 1) == ($l1 < $l2)} {
                dict set t $p [list $l2 $a1 $b1]
                dict set t $q [list $l1 $a2 $b2]
                dict set chans($c) tracks $t
            }
            incr turn
        }
    }
    # level widths: WTW where a low-resistance net runs, else WT
    foreach c [array names chans] {
        set lw [lrepeat [dict get $chans($c) nlev] $WT]
        dict for {net t} [dict get $chans($c) tracks] {
            lset lw [lindex $t 0] [expr {max([lindex $lw [lindex $t 0]], [trackw $c $net])}]
        }
        dict set chans($c) lw $lw
    }
    foreach c [lsort [array names chans]] {
        set tracks [dict get $chans($c) tracks]
        puts "nr: channel $c: [dict get $chans($c) nlev] levels: [join [lmap {n t} $tracks {format %s@%d $n [lindex $t 0]}] { }]"
    }
}

# track interval with the via enclosure either side
proc nr::padded {iv} {
    lassign $iv a b
    return [list [expr {$a - 0.25}] [expr {$b + 0.25}]]
}
proc nr::overlap {p q} {
    variable TGAP
    lassign $p a b; lassign $q sa sb
    return [expr {$a < $sb + $TGAP && $b > $sa - $TGAP}]
}
# lowest level of levels (a list of lists of intervals) where all ivs fit
proc nr::fitlevel {levels ivs} {
    for {set lv 0} 1 {incr lv} {
        set ok 1
        foreach s [lindex $levels $lv] {
            foreach iv $ivs { if {[overlap $iv $s]} { set ok 0 } }
        }
        if {$ok} { return $lv }
    }
}
proc nr::putlevel {levels lv iv} {
    while {[llength $levels] <= $lv} { lappend levels {} }
    lset levels $lv [concat [lindex $levels $lv] [list $iv]]
    return $levels
}

# region x extents (ring-strip centres), from the rows in them
proc nr::plan_regions {} {
    variable rows
    variable RX
    variable regx [dict create]
    foreach r [array names rows] {
        set reg [dict get $rows($r) region]
        set x [expr {[dict get $rows($r) xmax] + $RX}]
        if {![dict exists $regx $reg] || [lindex [dict get $regx $reg] 1] < $x} {
            dict set regx $reg [list [snap [expr {-$x}]] [snap $x]]
        }
    }
}

# ---------------------------------------------------------------- y stack ---
# Row features: gates up: active bottom - 0.18 (poly) .. active top + 0.37
# (poly over the gate contact); gates down: mirrored.
proc nr::plan_y {} {
    variable stack
    variable chans
    variable rows
    variable RC
    variable RM
    variable R0
    variable TP
    variable WT
    variable RGAP
    variable RGI
    variable RGP
    variable ringy {}
    set y 0.0
    set prev ""
    set i 0
    foreach e $stack {
        lassign $e kind name reg
        switch $kind {
            ring {
                if {$prev eq ""} {
                    set y 0.0
                } elseif {[lindex $prev 0] eq "ring"} {
                    # between two regions; the isolated well needs room for its nwell ring
                    set ts [lsort [list [lindex $prev 2] [lindex $e 2]]]
                    set gap [dict get [list {n p} $RGAP {i n} $RGI {i p} $RGP] $ts]
                    set y [expr {$y + $gap}]
                } elseif {[lindex $prev 0] eq "row"} {
                    set y [expr {$y + $R0}]
                }
                # after a channel y is already the ring centre
                dict set ringy $i [snap $y]
            }
            chan {
                set n [dict get $chans($name) nlev]
                set below [lindex $stack [expr {$i - 1}] 0]
                set above [lindex $stack [expr {$i + 1}] 0]
                # levels bottom to top; level 0 next to the row, so from the
                # top down when the row is above and a ring below.  A wide
                # level (a low-resistance net on it) moves its neighbours
                # away by its extra width, so every gap stays TP - WT.
                set lw [dict get $chans($name) lw]
                set order {}
                for {set k 0} {$k < $n} {incr k} { lappend order $k }
                if {$below eq "ring"} { set order [lreverse $order] }
                set yy [expr {$y + ($below eq "ring" ? $RC : $RM)}]
                set pw ""
                foreach k $order {
                    set w [lindex $lw $k]
                    if {$pw eq ""} {
                        set yy [expr {$yy + ($w - $WT) / 2.0}]
                    } else {
                        set yy [expr {$yy + $TP + ($pw - $WT) / 2.0 + ($w - $WT) / 2.0}]
                    }
                    set yk($k) $yy
                    set pw $w
                }
                set ys {}
                for {set k 0} {$k < $n} {incr k} { lappend ys [snap $yk($k)] }
                dict set chans($name) ys $ys
                if {$n == 0} {
                    set y [expr {$y + ($below eq "ring" || $above eq "ring" ? $R0 : 2 * $RM)}]
                } else {
                    set y [expr {$yy + ($pw - $WT) / 2.0 + ($above eq "ring" ? $RC : $RM)}]
                }
                if {$n == 0 && $below ne "ring" && $above ne "ring"} {}
            }
            row {
                set wf [dict get $rows($name) wf]
                set H [dict get $rows($name) H]
                set dir [dict get $rows($name) dir]
                # a row directly on a ring strip (never in this floorplan)
                if {[lindex $prev 0] eq "ring"} { set y [expr {$y + $R0}] }
                # ab / at: the active edges of the widest transistor, aligned
                # on the gate side; the row is H tall between its features
                if {$dir eq "up"} {
                    set at [expr {$y + $H - 0.37}]
                    set ab [expr {$at - $wf}]
                } else {
                    set ab [expr {$y + 0.37}]
                    set at [expr {$ab + $wf}]
                }
                dict set rows($name) ab [snap $ab]
                dict set rows($name) at [snap $at]
                dict set rows($name) ytop [snap [expr {$y + $H}]]
                dict set rows($name) ybot [snap $y]
                set y [expr {$y + $H}]
            }
        }
        set prev $e
        incr i
    }
}

# ------------------------------------------------------------------ drawing ---
proc nr::cell_for {u dir} {
    variable cells
    set t [dict get $u type]
    set key "$t [dict get $u wf] [dict get $u l] $dir"
    if {![info exists cells($key)]} {
        set args [list w [dict get $u wf] l [dict get $u l] nf 1 m 1 guard 0 \
            topc [expr {$dir eq "up"}] botc [expr {$dir ne "up"}] \
            viasrc 0 viadrn 0 viagate 0 doports 0]
        set c [magic::gencell_makecell sg13g2::sg13_lv_[expr {$t eq "n" ? "nmos" : "pmos"}] {*}$args]
        # geometry model check (see the probe numbers in the header of place_units)
        load $c
        select top cell
        lassign [box values] bx1 by1 bx2 by2
        set hw [expr {($bx2 - $bx1) / 2.0}]
        set exp [expr {[dict get $u l] / 2.0 + 0.34 + ($t eq "p" ? 0.31 : 0.0)}]
        if {abs($hw - $exp) > 0.006} { error "generator cell $c: half width $hw, model says $exp" }
        load negres_core
        set cells($key) $c
    }
    return $cells($key)
}

# rhigh from the kit generator (guard 0, vias 0): body vertical, centred on
# the origin, end contacts (metal1 0.46 x 0.16) centred l/2 + 0.28 from it.
# This Magic tech writes pSD and SalBlock for rhigh but not the nSD (7/0) and
# EXTBlock (111/0) its cifoutput rules describe, and without them the kit's
# KLayout decks do not see an rhigh; they are added to the GDS after writing
# (add_marks), over the area Magic's own rules would give: poly + 0.18.
proc nr::res_cell {u} {
    variable cells
    set key "r [dict get $u wf] [dict get $u l]"
    if {![info exists cells($key)]} {
        set c [magic::gencell_makecell sg13g2::rhigh w [dict get $u wf] l [dict get $u l] m 1 nx 1 \
            guard 0 doports 0 vias 0]
        load $c
        select top cell
        lassign [box values] bx1 by1 bx2 by2
        set exp [expr {[dict get $u l] / 2.0 + 0.43}]
        if {abs($by2 - $exp) > 0.006 || abs($bx2 - [dict get $u wf] / 2.0) > 0.006} {
            error "generator cell $c: bbox [box values], model says +-[expr {[dict get $u wf] / 2.0}] x +-$exp"
        }
        load negres_core
        set cells($key) $c
    }
    return $cells($key)
}

# Add rectangles {layer datatype x1 y1 x2 y2} to the top cell of a GDS file
# (KLayout's Python, $PYTHON_EXE).
proc nr::add_marks {gds top rects} {
    if {![llength $rects]} return
    if {![info exists ::env(PYTHON_EXE)]} { error "PYTHON_EXE not set: cannot add the rhigh marker layers" }
    set py {
import sys, klayout.db as db
f, name = sys.argv[1], sys.argv[2]
ly = db.Layout(); ly.read(f); top = ly.cell(name)
v = sys.argv[3:]
for i in range(0, len(v), 6):
    top.shapes(ly.layer(int(v[i]), int(v[i + 1]))).insert(db.DBox(*[float(t) for t in v[i + 2:i + 6]]))
ly.write(f)
}
    exec $::env(PYTHON_EXE) -c $py $gds $top {*}[concat {*}$rects]
}

# Generator geometry (one finger, guard 0, measured): active x +-(l/2 + 0.34),
# columns at +-(l/2 + 0.19), 0.26 wide, from 0.07 inside the active ends; the
# active centre sits 0.095 away from the origin, away from the gate contact;
# the gate contact metal1 spans 0.14 .. 0.30 beyond the active edge.
proc nr::draw_units {} {
    variable units
    variable rows
    variable chans
    variable WS
    variable ringy
    set uu {}
    set k 0
    variable resmarks {}
    foreach u $units {
        set r [dict get $u row]
        set dir [dict get $rows($r) dir]
        set ab [dict get $rows($r) ab]
        set at [expr {$ab + [dict get $u wf]}]
        if {[dict get $u kind] eq "res"} {
            # the resistor's implant end on the row's gate-side feature line;
            # ab / at are set so that "0.20 beyond" them (where stubs and
            # columns start, see draw_wiring) is the centre of an end contact
            set hl [expr {[dict get $u l] / 2.0}]
            if {$dir eq "up"} {
                set yc [expr {[dict get $rows($r) ytop] - $hl - 0.61}]
                set at2 [expr {$yc + $hl + 0.08}]; set ab2 [expr {$yc - $hl - 0.48}]
            } else {
                set yc [expr {[dict get $rows($r) ybot] + $hl + 0.61}]
                set ab2 [expr {$yc - $hl - 0.08}]; set at2 [expr {$yc + $hl + 0.48}]
            }
            set c [res_cell $u]
            select clear
            box values 0 0 0 0
            getcell $c child 0 0 parent [snap [dict get $u x]]um [snap $yc]um
            identify [format "U%s_%02d_%s" $r $k [dict get $u dev]]
            select clear
            # the generator's end metal covers the contact bars (w - 0.14 long,
            # 0.16 wide) only along them: widen it to the 0.05 all round that
            # rule CntB.h1 asks
            set x [dict get $u x]
            set mx [expr {[dict get $u wf] / 2.0 - 0.02}]
            foreach e {1 -1} {
                set py [expr {$yc + $e * ($hl + 0.28)}]
                rect metal1 [expr {$x - $mx}] [expr {$py - 0.13}] [expr {$x + $mx}] [expr {$py + 0.13}]
            }
            # nSD and EXTBlock over the resistor (see res_cell)
            set hx [expr {[dict get $u wf] / 2.0 + 0.18}]
            lappend resmarks [list [expr {$x - $hx}] [expr {$yc - $hl - 0.61}] [expr {$x + $hx}] [expr {$yc + $hl + 0.61}]]
            dict set u ab $ab2
            dict set u at $at2
            lappend uu $u
            incr k
            continue
        }
        # align the active edge on the gate side, so the gate contacts line up
        if {$dir eq "up"} {
            set ab2 [expr {[dict get $rows($r) at] - [dict get $u wf]}]
        } else {
            set ab2 $ab
        }
        set at2 [expr {$ab2 + [dict get $u wf]}]
        set oy [expr {($ab2 + $at2) / 2.0 + ($dir eq "up" ? 0.095 : -0.095)}]
        set c [cell_for $u $dir]
        select clear
        box values 0 0 0 0
        getcell $c child 0 0 parent [snap [dict get $u x]]um [snap $oy]um
        set id [format "U%s_%02d_%s" $r $k [dict get $u dev]]
        identify $id
        select clear
        dict set u ab $ab2
        dict set u at $at2
        lappend uu $u
        incr k
    }
    set units $uu
}

# y of the track of net in channel c
proc nr::tracky {c net} {
    variable chans
    set lv [lindex [dict get [dict get $chans($c) tracks] $net] 0]
    return [lindex [dict get $chans($c) ys] $lv]
}

# y of the ring strip next to channel c
proc nr::ringnext {c} {
    variable chans
    variable ringy
    variable stack
    set i [dict get $chans($c) idx]
    foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
        if {[lindex $stack $j 0] eq "ring"} { return [dict get $ringy $j] }
    }
    error "channel $c has no ring strip"
}

proc nr::draw_wiring {} {
    variable lowr
    variable units
    variable rows
    variable chans
    variable WS
    variable WT
    variable trunks
    variable stack
    variable ringy
    variable WK
    variable regx
    set v1 {}
    # ---- stubs and columns
    foreach u $units {
        set r [dict get $u row]
        set dir [dict get $rows($r) dir]
        set s [expr {$dir eq "up" ? 1 : -1}]
        set ab [dict get $u ab]; set at [dict get $u at]
        set gedge [expr {$dir eq "up" ? $at : $ab}]
        set sedge [expr {$dir eq "up" ? $ab : $at}]
        set x [dict get $u x]
        # gate stub: from inside the gate contact metal to the outermost gate
        # track (every stub of a channel has the same length), or into the ring
        set gc [dict get $rows($r) gchan]
        set y0 [expr {$gedge + $s * 0.20}]
        if {[dict get $u gto] eq "ring"} {
            set y1 [ringnext $gc]
        } else {
            set ys [dict get $chans($gc) ys]
            set far [expr {$s > 0 ? [tcl::mathfunc::max {*}$ys] : [tcl::mathfunc::min {*}$ys]}]
            set y1 [expr {$far + $s * 0.15}]
            set ty [tracky $gc [dict get $u g]]
            foreach dy [trackrows $gc [dict get $u g]] { lappend v1 [list $x [expr {$ty + $dy}]] }
            # a via row off the centre needs the stub 0.05 beyond its cut
            set ye [expr {$ty + $s * ([tcl::mathfunc::max {*}[trackrows $gc [dict get $u g]]] + 0.15)}]
            if {$s * ($ye - $y1) > 0} { set y1 $ye }
        }
        vbar metal1 $x $WS $y0 $y1
        # columns: from inside the generator column to the own track or the ring
        set sc [dict get $rows($r) schan]
        foreach side {lc rc} {
            set cx [dict get $u ${side}x]
            set y0 [expr {$sedge + $s * 0.20}]
            if {[dict get $u ${side}to] eq "none"} continue
            if {[dict get $u ${side}to] eq "ring"} {
                set y1 [ringnext $sc]
            } else {
                set net [dict get $u $side]
                set ty [tracky $sc $net]
                set y1 [expr {$ty - $s * ([tcl::mathfunc::max {*}[trackrows $sc $net]] + 0.15)}]
                foreach dy [trackrows $sc $net] { lappend v1 [list $cx [expr {$ty + $dy}]] }
            }
            vbar metal1 $cx $WS $y0 $y1
        }
    }
    # ---- tracks
    foreach c [array names chans] {
        foreach {net t} [dict get $chans($c) tracks] {
            lassign $t lv a b
            set y [lindex [dict get $chans($c) ys] $lv]
            hbar metal2 $y [trackw $c $net] $a $b
        }
        if {[dict exists $chans($c) ringtrack]} {
            set net [dict get $chans($c) ringtrack]
            set y [tracky $c $net]
            lassign [dict get $regx [dict get $chans($c) region]] rx1 rx2
            lappend v1 [list $rx1 $y] [list $rx2 $y]
        }
    }
    foreach v $v1 { via via1 {*}$v }
    # ---- trunks: metal3 from the lowest to the highest level, via2 on tracks,
    # via stacks on ring strips, to the edge for pins
    variable pinedge
    variable ringland
    variable ytop
    variable ybot
    foreach t $trunks {
        lassign $t net x lo hi
        set w [twidth $net]
        # via rows across the trunk: as many cuts as its width holds
        set vx [viarow $x $w]
        set ys {}
        for {set i [expr {max($lo, 0)}]} {$i <= min($hi, [llength $stack] - 1)} {incr i} {
            set e [lindex $stack $i]
            if {[lindex $e 0] eq "chan"} {
                set c [lindex $e 1]
                if {[lsearch -exact [dict keys [dict get $chans($c) tracks]] $net] >= 0} {
                    set y [tracky $c $net]
                    foreach dy [trackrows $c $net] {
                        foreach xv $vx { via via2 $xv [expr {$y + $dy}] }
                        lappend ys [expr {$y + $dy}]
                    }
                }
            } elseif {[lindex $e 0] eq "ring" && [dict exists $ringland $net] && $i in [dict get $ringland $net]} {
                set y [dict get $ringy $i]
                set hp [expr {max(0.18, ([lindex $vx end] - [lindex $vx 0]) / 2.0 + 0.18)}]
                rect metal2 [expr {$x - $hp}] [expr {$y - 0.25}] [expr {$x + $hp}] [expr {$y + 0.25}]
                foreach xv $vx { via via1 $xv $y; via via2 $xv $y }
                lappend ys $y
            }
        }
        set yv2 $ys
        if {$hi >= [llength $stack]} { lappend ys $ytop }
        if {$lo < 0} { lappend ys $ybot }
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - ($lo < 0 ? 0 : 0.15)}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + ($hi >= [llength $stack] ? 0 : 0.15)}]
        vbar metal3 $x $w $y1 $y2
        if {$net in $lowr} { strap $x $w $y1 $y2 $vx $yv2 }
    }
    # the two VSS trunks (the pin is on the left one) joined on metal4 at the
    # pin edge, so the right sink's return needs no ring strip
    set vt [lsearch -all -inline -index 0 $trunks VSS]
    if {"VSS" in $lowr && [llength $vt] == 2 && [dict get $pinedge VSS] eq "bottom"} {
        set w [twidth VSS]
        set xa [tcl::mathfunc::min {*}[lmap t $vt {lindex $t 1}]]
        set xb [tcl::mathfunc::max {*}[lmap t $vt {lindex $t 1}]]
        rect metal4 [expr {$xa - $w / 2.0}] $ybot [expr {$xb + $w / 2.0}] [expr {$ybot + $w}]
    }
}

# x of the cuts of a via row across a trunk of width w centred at x (pitch VP,
# 0.05 of metal beyond the outer cut boxes); one cut on a plain trunk
proc nr::viarow {x w} {
    variable VP
    variable VIA
    set n [expr {max(1, int(($w - $VIA - 0.10) / $VP + 1e-6) + 1)}]
    set x0 [expr {$x - ($n - 1) * $VP / 2.0}]
    set out {}
    for {set k 0} {$k < $n} {incr k} { lappend out [snap [expr {$x0 + $k * $VP}]] }
    return $out
}

# metal4 strap over a wide trunk (x, width w, y1..y2), stitched to it by rows
# of via3 (the cuts of a via row, vx) at pitch VPA all along, clear of the
# via2 rows at the ys in yv2
proc nr::strap {x w y1 y2 vx yv2} {
    variable VPA
    variable VIA
    vbar metal4 $x $w $y1 $y2
    for {set y [expr {$y1 + 0.15}]} {$y <= $y2 - 0.15 + 1e-6} {set y [expr {$y + $VPA}]} {
        set clear 1
        foreach yv $yv2 { if {abs($yv - $y) < $VIA + 0.01} { set clear 0 } }
        if {!$clear} continue
        foreach xv $vx { via via3 $xv $y }
    }
}

# Tie rings: one rectangle per band, neighbours share the strip between them.
# Contacts stop 0.4 short of every crossing so no two contact areas overlap.
proc nr::draw_rings {} {
    variable stack
    variable ringy
    variable regx
    variable RW
    variable RCW
    variable RMW
    variable NWE
    variable IWN
    variable IWW
    variable IBL
    set byreg {}
    dict for {i y} $ringy {
        dict lappend byreg [lindex $stack $i 1] $y
        set rtype([lindex $stack $i 1]) [lindex $stack $i 2]
    }
    dict for {reg ys} $byreg {
        set type $rtype($reg)
        lassign [dict get $regx $reg] x1 x2
        set ys [lsort -real $ys]
        set y1 [lindex $ys 0]; set y2 [lindex $ys end]
        set diff [expr {$type eq "p" ? "nsd" : "psd"}]
        set cont [expr {$type eq "p" ? "nsc" : "psc"}]
        set h [expr {$RW / 2.0}]; set hc [expr {$RCW / 2.0}]; set hm [expr {$RMW / 2.0}]
        if {$type eq "p"} {
            rect nwell [expr {$x1 - $h - $NWE}] [expr {$y1 - $h - $NWE}] [expr {$x2 + $h + $NWE}] [expr {$y2 + $h + $NWE}]
        }
        if {$type eq "i"} {
            # the isolated p-well: nBuLay under the region, ending under an nwell ring (on VDD
            # through the P1 well it joins above)
            set e1x [expr {$x1 - $h}]; set e2x [expr {$x2 + $h}]; set e1y [expr {$y1 - $h}]; set e2y [expr {$y2 + $h}]
            set a $IWN; set b [expr {$IWN + $IWW}]
            # an nwell region right above (P1): its nwell joins the ring's top bar, and the nBuLay
            # the deck generates under it (1.0 inside a wide nwell) must not sit within 1.5 of
            # ours (NBL.b): ours reaches up under it and merges, the ring's side bars with it
            set dtop [expr {$e2y + $IBL}]; set ntop [expr {$e2y + $b}]
            # the stack entry right after this region's last ring strip
            set ia [expr {[tcl::mathfunc::max {*}[lmap {i y} $ringy {expr {[lindex $stack $i 1] eq $reg ? $i : [continue]}}]] + 1}]
            set above [lindex $stack $ia]
            if {[lindex $above 0] eq "ring" && [lindex $above 2] eq "p"} {
                set yn [dict get $ringy $ia]
                set dtop [expr {$yn + 1.2}]; set ntop [expr {$yn + 1.4}]
            }
            rect dnwell [expr {$e1x - $IBL}] [expr {$e1y - $IBL}] [expr {$e2x + $IBL}] $dtop
            rect nwell [expr {$e1x - $b}] [expr {$e1y - $b}] [expr {$e2x + $b}] [expr {$e1y - $a}]
            rect nwell [expr {$e1x - $b}] [expr {$e2y + $a}] [expr {$e2x + $b}] [expr {$e2y + $b}]
            rect nwell [expr {$e1x - $b}] [expr {$e1y - $b}] [expr {$e1x - $a}] $ntop
            rect nwell [expr {$e2x + $a}] [expr {$e1y - $b}] [expr {$e2x + $b}] $ntop
        }
        foreach y $ys {
            hbar $diff $y $RW [expr {$x1 - $h}] [expr {$x2 + $h}]
            hbar metal1 $y $RMW [expr {$x1 - $hm}] [expr {$x2 + $hm}]
            hbar $cont $y $RCW [expr {$x1 + 0.4}] [expr {$x2 - 0.4}]
        }
        foreach x [list $x1 $x2] {
            vbar $diff $x $RW [expr {$y1 - $h}] [expr {$y2 + $h}]
            vbar metal1 $x $RMW [expr {$y1 - $hm}] [expr {$y2 + $hm}]
            foreach ya [lrange $ys 0 end-1] yb [lrange $ys 1 end] {
                vbar $cont $x $RCW [expr {$ya + 0.4}] [expr {$yb - 0.4}]
            }
        }
    }
}

# ------------------------------------------------------------------- main ---
proc nr::main {} {
    variable cdl
    variable trunks
    variable ringy
    variable stack
    variable ytop
    variable ybot
    variable regx
    variable WK
    foreach v {DINEG_CDL DINEG_OUT} {
        if {![info exists ::env($v)]} { error "environment variable $v not set" }
    }
    set out [file normalize $::env(DINEG_OUT)]
    file mkdir $out
    set cdl [read_cdl [file normalize $::env(DINEG_CDL)]]

    floorplan
    make_units
    build_stack
    collect
    plan_lowr
    plan_regions
    plan_trunks
    plan_tracks
    plan_y
    set ys [dict values $ringy]
    set ytop [snap [expr {[tcl::mathfunc::max {*}$ys] + 1.2}]]
    set ybot [snap [expr {[tcl::mathfunc::min {*}$ys] - 1.2}]]

    cd $out
    foreach f [glob -nocomplain -directory $out negres_core.mag sg13_lv_*.mag] { file delete $f }
    load negres_core
    box values 0 0 0 0
    draw_units
    draw_rings
    draw_wiring

    # ---- pins: metal3 at the trunk ends on the cell edge (V1/V2 mirror images)
    variable pinedge
    set idx 1
    foreach net {V1 V2 IBIAS VDD VSS} {
        set t [lsearch -inline -index 0 $trunks $net]
        # of two mirror-image trunks the left one carries the pin
        foreach tt $trunks { if {[lindex $tt 0] eq $net && [lindex $tt 1] < [lindex $t 1]} { set t $tt } }
        set x [lindex $t 1]
        set h [expr {[twidth $net] / 2.0}]
        if {[dict get $pinedge $net] eq "top"} {
            set y1 [expr {$ytop - 0.6}]; set y2 $ytop
        } else {
            set y1 $ybot; set y2 [expr {$ybot + 0.6}]
        }
        rect metal3 [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
        label $net c metal3
        port make $idx
        puts [format "nr: PIN %-5s metal3 (%.3f %.3f) (%.3f %.3f)" $net [expr {$x - $h}] $y1 [expr {$x + $h}] $y2]
        incr idx
    }

    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "nr: BBOX (%.3f %.3f) (%.3f %.3f) = %.3f x %.3f um = %.1f um^2" \
        $x1 $y1 $x2 $y2 [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}]]

    gds write [file join $out negres_core.gds]
    variable resmarks
    set marks {}
    foreach r $resmarks { lappend marks [list 7 0 {*}$r] [list 111 0 {*}$r] }
    add_marks [file join $out negres_core.gds] negres_core $marks
    set cl [list negres_core]
    foreach c [cellname list children negres_core] { lappend cl $c }
    writeall force {*}$cl
    puts "nr: wrote [file join $out negres_core.gds] and negres_core.mag"
}

if {[catch {nr::main} err]} {
    puts stderr "layout.tcl ERROR: $err"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
