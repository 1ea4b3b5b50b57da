# lefcheck.tcl: a LEF abstract held against the GDS it stands for (flow step `lefcheck`; `lef`
# runs the same check before it replaces the committed view).
#
# The LEF is parsed strictly: every statement of the file, its MACRO, PINs, PORTs and OBS must
# be one this check reads (an unknown or unevaluated one, a POLYGON say, is an error naming its
# line), and every layer it names must be a layer of the kit's tech LEF. The GDS is read by
# signoff/lefcheck.py (KLayout), which writes the facts only. The terms:
#   size    SIZE equals the GDS top cell's extent over all layers (implants too), within one
#           database unit; ORIGIN puts that extent's lower-left corner at the macro's origin
#   foreign MACRO and FOREIGN name the GDS top cell
#   inside  every pin and OBS rectangle lies inside the SIZE box
#   pin P   for each label of the GDS (text on a metal's text layer in the kit map): a LEF PIN of
#           that name with DIRECTION and USE (the intended ones below, where the macro has them),
#           a shape on the label's layer that covers the label's point and the GDS pin shape
#           under it, every shape on GDS metal of that label's polygon, none under an OBS of its
#           layer, and one that a router reaches: along a straight corridor from a cell edge
#           that no OBS of its layer crosses, or from the layer above where that is not blocked
#   pins    no LEF PIN the GDS has no label for
#   obs L   for each metal the GDS draws, and the metal right above the highest one drawn:
#           OBS on L covers the GDS's whole extent but for gaps around L's pin shapes no wider
#           than L's minimum spacing in the kit's tech LEF (the clearance a wire to the pin needs)
# Coordinates are compared in the GDS's database units (LEF microns rounded to them).

namespace eval dineg::lefcheck {
    # Intended DIRECTION and USE per macro and pin; lef.tcl writes them through Magic's port
    # class and use, and the check holds the LEF to them.
    # V1 and V2 are the two ports of a floating resistor: current flows either way, nothing
    # drives or receives a logic level, hence INOUT. IBIAS is a node whose voltage the core
    # sets while the DAC draws the bias current out of it: INOUT as well. All three are ANALOG,
    # not SIGNAL: a digital flow buffers, resizes and times SIGNAL nets, and a buffer on one of
    # them would cut the resistor or its bias off; ANALOG nets are left as drawn.
    variable pins {
        negres_core {V1 {INOUT ANALOG} V2 {INOUT ANALOG} IBIAS {INOUT ANALOG} VDD {INOUT POWER} VSS {INOUT GROUND}}
    }
    variable directions {INPUT OUTPUT INOUT FEEDTHRU}
    variable uses {SIGNAL ANALOG POWER GROUND CLOCK}
    variable classes {COVER RING BLOCK PAD CORE ENDCAP}
}

# ---- the kit ------------------------------------------------------------------------------

# The routing metals, bottom up, from the kit's KLayout layer map: {name layer pindt textdt} each.
proc dineg::lefcheck::metals {} {
    set f [dineg::kit::path libs.tech/klayout/tech/sg13g2.map]
    if {![file readable $f]} { error "lefcheck: the kit's layer map '$f' is missing" }
    set fh [open $f]; set x [read $fh]; close $fh
    set order {}; set layer {}; set pin {}; set text {}
    foreach l [split $x \n] {
        set t [regexp -all -inline {\S+} $l]
        if {[llength $t] != 4 || [string index [lindex $t 0] 0] eq "#"} continue
        lassign $t name purpose ln dt
        if {[string match NET,* $purpose] && [regexp {^(Top)?Metal\d$} $name]} {
            lappend order $name; dict set layer $name $ln
        } elseif {$purpose eq "PIN,LEFPIN"} {
            dict set pin $name $dt
        } elseif {$name eq "NAME" && [regexp {^(.*)/PIN$} $purpose -> m]} {
            dict set text $m $dt
        }
    }
    if {![llength $order]} { error "lefcheck: no routing metal in the kit's layer map '$f'" }
    set out {}
    foreach m $order {
        if {![dict exists $pin $m] || ![dict exists $text $m]} {
            error "lefcheck: the kit's layer map '$f' gives $m no pin or text layer"
        }
        lappend out [list $m [dict get $layer $m] [dict get $pin $m] [dict get $text $m]]
    }
    return $out
}

# The layers of the kit's tech LEF: name -> minimum spacing in microns ("" for a layer without
# one), the smallest of its SPACING statements and of its SPACINGTABLE's narrowest row.
proc dineg::lefcheck::techlayers {} {
    set f [dineg::kit::path libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef]
    if {![file readable $f]} { error "lefcheck: the kit's tech LEF '$f' is missing" }
    set fh [open $f]; set x [read $fh]; close $fh
    set out {}; set cur ""; set table 0
    foreach l [split $x \n] {
        if {$cur eq ""} {
            if {[regexp {^LAYER\s+(\S+)\s*$} $l -> cur]} { set sp {}; set table 0 }
            continue
        }
        if {[regexp {^END\s+(\S+)} $l -> e] && $e eq $cur} {
            dict set out $cur [expr {[llength $sp] ? [tcl::mathfunc::min {*}$sp] : ""}]
            set cur ""
            continue
        }
        if {[regexp {^\s*SPACING\s+([0-9.]+)\s*;} $l -> v]} { lappend sp $v }
        if {[regexp {^\s*SPACINGTABLE} $l]} { set table 1 }
        # the table's first WIDTH row: the spacing of the narrowest wires at any run length
        if {$table && [regexp {^\s*WIDTH\s+[0-9.]+\s+([0-9.]+)} $l -> v]} { lappend sp $v; set table 0 }
    }
    if {![dict size $out]} { error "lefcheck: no LAYER in the kit's tech LEF '$f'" }
    return $out
}

# ---- the GDS ------------------------------------------------------------------------------

# Facts of the GDS (signoff/lefcheck.py) into dir/gds_facts.txt; returns them as a dict:
# top dbu bbox {l b r t} layers {{layer dt l b r t} ...} labels {{metal text x y} ...}
# pinbox/netrect: "metal text" -> list of {l b r t}. Coordinates in database units.
proc dineg::lefcheck::gds_facts {gds dir} {
    if {![file readable $gds]} { error "lefcheck: GDS '$gds' not found (run 'make layout' first)" }
    file mkdir $dir
    set facts [file join [file normalize $dir] gds_facts.txt]
    file delete -force $facts
    set specs [lmap m [metals] {join $m :}]
    set py [dineg::kit::tool python]
    if {[catch {exec $py [dineg::path signoff lefcheck.py] [file normalize $gds] $facts {*}$specs 2>@1} out]} {
        set why [lsearch -all -inline -not [split [string trim $out] \n] {child process exited abnormally}]
        error "lefcheck: reading the GDS failed: [lindex $why end]"
    }
    if {![file readable $facts]} { error "lefcheck: lefcheck.py wrote no facts for '$gds'" }
    set fh [open $facts]; set x [read $fh]; close $fh
    set f [dict create layers {} labels {} pinbox {} netrect {}]
    foreach l [split [string trim $x] \n] {
        set t [split $l]
        switch -- [lindex $t 0] {
            top     { dict set f top [lindex $t 1] }
            dbu     { dict set f dbu [lindex $t 1] }
            bbox    { dict set f bbox [lrange $t 1 4] }
            layer   { dict lappend f layers [lrange $t 1 6] }
            label   { dict lappend f labels [lrange $t 1 4] }
            pinbox - netrect {
                set k [lrange $t 1 2]
                set cur [expr {[dict exists $f [lindex $t 0] $k] ? [dict get $f [lindex $t 0] $k] : {}}]
                dict set f [lindex $t 0] $k [concat $cur [list [lrange $t 3 6]]]
            }
            default { error "lefcheck: unreadable line in $facts: '$l'" }
        }
    }
    foreach k {top dbu bbox} { if {![dict exists $f $k]} { error "lefcheck: $facts has no '$k'" } }
    return $f
}

# ---- the LEF parser -----------------------------------------------------------------------

# Tokens of a LEF file, each {text line}; ';' is a token of its own, '#' starts a comment.
proc dineg::lefcheck::tokens {file} {
    set fh [open $file]; set x [read $fh]; close $fh
    set out {}; set n 0
    foreach l [split $x \n] {
        incr n
        foreach {- tok} [regexp -all -inline {("[^"]*"|#.*$|;|[^\s;]+)} $l] {
            if {[string index $tok 0] eq "#"} break
            lappend out [list $tok $n]
        }
    }
    return $out
}

# Parse a LEF file into a dict: macro class foreign origin size pins obs.
# pins: name -> dict {direction use rects}; rects and obs: lists of {layer x1 y1 x2 y2}.
# Any statement this check does not read is an error naming its line.
proc dineg::lefcheck::parse {file} {
    if {![file readable $file]} { error "lefcheck: LEF '$file' not found (run 'make lef' first)" }
    variable T [tokens $file]
    variable P 0
    variable F $file
    variable open {}
    set lef [dict create macro "" endlib 0]
    while {$P < [llength $T]} {
        set k [next]
        switch -- $k {
            VERSION - NOWIREEXTENSIONATPIN - DIVIDERCHAR - BUSBITCHARS - NAMESCASESENSITIVE {
                if {[llength [stmt]] != 1} { perr "$k takes one value" }
            }
            MACRO {
                if {[dict get $lef macro] ne ""} { perr "a second MACRO: this check reads one" }
                set lef [dict merge $lef [macro [next]]]
            }
            END {
                if {[next] ne "LIBRARY"} { perr "END of nothing open" }
                dict set lef endlib 1
                if {$P < [llength $T]} { perr "statement after END LIBRARY" 0 }
            }
            default { perr "unparsed statement '$k' at library level" }
        }
    }
    if {[dict get $lef macro] eq ""} { error "lefcheck: $file: no MACRO" }
    if {![dict get $lef endlib]} { error "lefcheck: $file: no END LIBRARY (the file is cut short)" }
    return $lef
}

proc dineg::lefcheck::perr {msg {back 1}} {
    variable T; variable P; variable F
    set i [expr {min(max($P - $back, 0), [llength $T] - 1)}]
    error "lefcheck: $F line [lindex $T $i 1]: $msg"
}
proc dineg::lefcheck::next {} {
    variable T; variable P; variable F; variable open
    if {$P >= [llength $T]} {
        error "lefcheck: $F: the file ends inside [expr {[llength $open] ? [join [lreverse $open] { of }] : {a statement}}] (cut short)"
    }
    set t [lindex $T $P 0]
    incr P
    return $t
}
# the rest of a statement up to its ';'
proc dineg::lefcheck::stmt {} {
    set out {}
    while {[set t [next]] ne ";"} {
        if {$t in {PIN PORT OBS MACRO}} { perr "'$t' inside a statement: a ';' is missing" }
        lappend out $t
    }
    return $out
}
proc dineg::lefcheck::num {v what} {
    if {![string is double -strict $v]} { perr "$what: '$v' is not a number" }
    return $v
}

proc dineg::lefcheck::macro {name} {
    variable classes; variable open
    lappend open "MACRO $name"
    set m [dict create macro $name class "" foreign "" origin {0 0} size "" pins {} obs {}]
    while 1 {
        set k [next]
        switch -- $k {
            CLASS {
                set v [stmt]
                if {[lindex $v 0] ni $classes} { perr "CLASS '[join $v]' is not a LEF macro class" }
                dict set m class [join $v]
            }
            FOREIGN {
                set v [stmt]
                if {[llength $v] ni {1 3 4}} { perr "FOREIGN takes a name and an optional point" }
                if {[llength $v] >= 3 && ([num [lindex $v 1] FOREIGN] != 0 || [num [lindex $v 2] FOREIGN] != 0)} {
                    perr "FOREIGN with an offset: this check compares the GDS in place"
                }
                dict set m foreign [lindex $v 0]
            }
            ORIGIN {
                set v [stmt]
                if {[llength $v] != 2} { perr "ORIGIN takes two numbers" }
                dict set m origin [lmap a $v {num $a ORIGIN}]
            }
            SIZE {
                set v [stmt]
                if {[llength $v] != 3 || [lindex $v 1] ne "BY"} { perr "SIZE takes 'w BY h'" }
                dict set m size [list [num [lindex $v 0] SIZE] [num [lindex $v 2] SIZE]]
            }
            SYMMETRY {
                set v [stmt]
                foreach s $v { if {$s ni {X Y R90}} { perr "SYMMETRY '$s' is not X, Y or R90" } }
            }
            SITE { if {[llength [stmt]] != 1} { perr "SITE takes one name" } }
            PIN {
                set p [next]
                if {[dict exists $m pins $p]} { perr "PIN $p a second time" }
                dict set m pins $p [pin $p]
            }
            OBS { dict set m obs [geometry OBS] }
            END {
                set e [next]
                if {$e ne $name} { perr "END $e closes MACRO $name" }
                if {[dict get $m size] eq ""} { perr "MACRO $name has no SIZE" }
                set open [lrange $open 0 end-1]
                return $m
            }
            default { perr "unparsed statement '$k' in MACRO $name" }
        }
    }
}

proc dineg::lefcheck::pin {name} {
    variable directions; variable uses; variable open
    lappend open "PIN $name"
    set p [dict create direction "" use "" rects {}]
    while 1 {
        set k [next]
        switch -- $k {
            DIRECTION {
                if {[dict get $p direction] ne ""} { perr "DIRECTION of PIN $name a second time" }
                set v [stmt]
                if {[lindex $v 0] ni $directions || [llength $v] > 2 || ([llength $v] == 2 && $v ne "OUTPUT TRISTATE")} {
                    perr "DIRECTION '[join $v]' of PIN $name is not a LEF direction"
                }
                dict set p direction [join $v]
            }
            USE {
                if {[dict get $p use] ne ""} { perr "USE of PIN $name a second time" }
                set v [stmt]
                if {[llength $v] != 1 || $v ni $uses} { perr "USE '[join $v]' of PIN $name is not a LEF use" }
                dict set p use $v
            }
            SHAPE {
                set v [stmt]
                if {$v ni {ABUTMENT RING FEEDTHRU}} { perr "SHAPE '[join $v]' of PIN $name is not a LEF shape" }
            }
            ANTENNAGATEAREA - ANTENNADIFFAREA - ANTENNAPARTIALMETALAREA {
                set v [stmt]
                num [lindex $v 0] $k
                if {[llength $v] != 1 && ([llength $v] != 3 || [lindex $v 1] ne "LAYER")} { perr "$k takes a value and an optional LAYER" }
            }
            PORT { dict set p rects [concat [dict get $p rects] [geometry PORT]] }
            END {
                set e [next]
                if {$e ne $name} { perr "END $e closes PIN $name" }
                set open [lrange $open 0 end-1]
                return $p
            }
            default { perr "unparsed statement '$k' in PIN $name" }
        }
    }
}

# LAYER and RECT statements up to END (a PORT or the OBS); returns {layer x1 y1 x2 y2} each
proc dineg::lefcheck::geometry {what} {
    variable open
    lappend open $what
    set layer ""; set out {}
    while 1 {
        set k [next]
        switch -- $k {
            LAYER {
                set v [stmt]
                if {[llength $v] != 1 && !([llength $v] == 3 && [lindex $v 1] in {SPACING DESIGNRULEWIDTH})} {
                    perr "LAYER in $what takes a name and an optional SPACING or DESIGNRULEWIDTH"
                }
                set layer [lindex $v 0]
            }
            RECT {
                set v [stmt]
                if {[lindex $v 0] eq "MASK"} { set v [lrange $v 2 end] }
                if {[llength $v] != 4} { perr "RECT in $what takes four numbers" }
                if {$layer eq ""} { perr "RECT in $what before any LAYER" }
                lassign [lmap a $v {num $a RECT}] x1 y1 x2 y2
                lappend out [list $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
            }
            CLASS {
                if {$what ne "PORT" || [stmt] ni {NONE CORE BUMP}} { perr "CLASS in $what" }
            }
            END { set open [lrange $open 0 end-1]; return $out }
            default { perr "unparsed statement '$k' in $what (this check reads LAYER and RECT)" }
        }
    }
}

# ---- geometry (integers: database units) --------------------------------------------------

proc dineg::lefcheck::dbu {um d} { return [expr {round($um / $d)}] }

# The cells of the grid that the edges of rs and cuts make inside box a that no box of rs
# covers, each {l b r t}. A cell lies wholly inside or wholly outside each box of rs and cuts.
proc dineg::lefcheck::uncovered {a rs {cuts {}}} {
    lassign $a l b r t
    # only the boxes that reach into a matter (a net's metal can be thousands of them)
    set rs [lmap q $rs {expr {[overlaps $a $q] ? $q : [continue]}}]
    set cuts [lmap q $cuts {expr {[overlaps $a $q] ? $q : [continue]}}]
    set xs [list $l $r]; set ys [list $b $t]
    foreach q [concat $rs $cuts] {
        lassign $q ql qb qr qt
        foreach x [list $ql $qr] { if {$x > $l && $x < $r} { lappend xs $x } }
        foreach y [list $qb $qt] { if {$y > $b && $y < $t} { lappend ys $y } }
    }
    set xs [lsort -integer -unique $xs]; set ys [lsort -integer -unique $ys]
    set out {}
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set cl [lindex $xs $i]; set cr [lindex $xs $i+1]
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            set cb [lindex $ys $j]; set ct [lindex $ys $j+1]
            set hit 0
            foreach q $rs {
                lassign $q ql qb qr qt
                if {$ql <= $cl && $qr >= $cr && $qb <= $cb && $qt >= $ct} { set hit 1; break }
            }
            if {!$hit} { lappend out [list $cl $cb $cr $ct] }
        }
    }
    return $out
}
proc dineg::lefcheck::inside {c rs} {
    lassign $c cl cb cr ct
    foreach q $rs {
        lassign $q ql qb qr qt
        if {$ql <= $cl && $qr >= $cr && $qb <= $cb && $qt >= $ct} { return 1 }
    }
    return 0
}
proc dineg::lefcheck::overlaps {a q} {
    lassign $a al ab ar at; lassign $q ql qb qr qt
    return [expr {min($ar, $qr) > max($al, $ql) && min($at, $qt) > max($ab, $qb)}]
}
proc dineg::lefcheck::grow {q g} {
    lassign $q l b r t
    return [list [expr {$l - $g}] [expr {$b - $g}] [expr {$r + $g}] [expr {$t + $g}]]
}
# "<area> um2 within x l..r, y b..t" of a list of cells, in microns
proc dineg::lefcheck::where {cells d} {
    set area 0; set l Inf; set b Inf; set r -Inf; set t -Inf
    foreach c $cells {
        lassign $c cl cb cr ct
        set area [expr {$area + ($cr - $cl) * ($ct - $cb)}]
        set l [expr {min($l, $cl)}]; set b [expr {min($b, $cb)}]; set r [expr {max($r, $cr)}]; set t [expr {max($t, $ct)}]
    }
    return [format "%.4g um2 within x %.3f..%.3f, y %.3f..%.3f" [expr {$area * $d * $d}] \
        [expr {$l * $d}] [expr {$r * $d}] [expr {$b * $d}] [expr {$t * $d}]]
}
proc dineg::lefcheck::um {q d} { return [join [lmap v $q {format %.3f [expr {$v * $d}]}]] }

# ---- the check ----------------------------------------------------------------------------

# Hold LEF file lef against the GDS facts f (gds_facts). Returns the terms, each
# {name ok detail}; an input that cannot be read is an error instead.
proc dineg::lefcheck::check {lef f} {
    variable pins
    set L [parse $lef]
    set tech [techlayers]
    set d [dict get $f dbu]
    set tol 1
    set terms {}
    set name [dict get $L macro]
    set allrects [concat [dict get $L obs] {*}[lmap {p v} [dict get $L pins] {dict get $v rects}]]
    foreach q $allrects {
        if {![dict exists $tech [lindex $q 0]]} { error "lefcheck: $lef: LAYER '[lindex $q 0]' is not a layer of the kit's tech LEF" }
    }

    # foreign
    set top [dict get $f top]
    set ok [expr {$name eq $top && [dict get $L foreign] eq $top}]
    lappend terms [list foreign $ok "MACRO $name, FOREIGN [dict get $L foreign], GDS top cell $top"]

    # size and origin, within one database unit
    lassign [dict get $f bbox] gl gb gr gt
    lassign [dict get $L size] w h
    lassign [dict get $L origin] ox oy
    set gw [expr {($gr - $gl) * $d}]; set gh [expr {($gt - $gb) * $d}]
    set dw [expr {abs($w - $gw) / $d}]; set dh [expr {abs($h - $gh) / $d}]
    set dox [expr {abs($ox + $gl * $d) / $d}]; set doy [expr {abs($oy + $gb * $d) / $d}]
    set ok [expr {$dw <= $tol * (1 + 1e-9) && $dh <= $tol * (1 + 1e-9)}]
    lappend terms [list size $ok [format "SIZE %s x %s um, GDS extent %.3f x %.3f um (x %.3f..%.3f, y %.3f..%.3f)%s" \
        $w $h $gw $gh [expr {$gl * $d}] [expr {$gr * $d}] [expr {$gb * $d}] [expr {$gt * $d}] \
        [expr {$ok ? "" : [format ": width off by %.3f um, height by %.3f um" [expr {($w - $gw)}] [expr {($h - $gh)}]]}]]]
    set ok [expr {$dox <= $tol * (1 + 1e-9) && $doy <= $tol * (1 + 1e-9)}]
    lappend terms [list origin $ok [format "ORIGIN %s %s, GDS lower-left %.3f %.3f" $ox $oy [expr {$gl * $d}] [expr {$gb * $d}]]]

    # the cell in database units, from the LEF (origin and size)
    set cell [list [dbu [expr {-$ox}] $d] [dbu [expr {-$oy}] $d] [dbu [expr {$w - $ox}] $d] [dbu [expr {$h - $oy}] $d]]
    set out {}
    foreach q $allrects {
        lassign [lmap v [lrange $q 1 4] {dbu $v $d}] l b r t
        if {$l < [lindex $cell 0] - $tol || $b < [lindex $cell 1] - $tol || $r > [lindex $cell 2] + $tol || $t > [lindex $cell 3] + $tol} {
            lappend out "[lindex $q 0] [join [lrange $q 1 4]]"
        }
    }
    set more [expr {[llength $out] > 4 ? " and [expr {[llength $out] - 4}] more" : ""}]
    lappend terms [list inside [expr {![llength $out]}] [expr {[llength $out] ? "outside the SIZE box: [join [lrange $out 0 3] {; }]$more" : "every pin and OBS rectangle inside the SIZE box"}]]

    # rectangles by layer, in database units
    set obs {}
    foreach q [dict get $L obs] { dict lappend obs [lindex $q 0] [lmap v [lrange $q 1 4] {dbu $v $d}] }
    set order [lmap m [metals] {lindex $m 0}]
    set above {}
    foreach a [lrange $order 0 end-1] b [lrange $order 1 end] { dict set above $a $b }

    # pins: every GDS label
    set want [expr {[dict exists $pins $name] ? [dict get $pins $name] : ""}]
    set lpins [dict get $L pins]
    set seen {}
    set lablayers {}
    foreach lab [dict get $f labels] { dict lappend lablayers [lindex $lab 1] [lindex $lab 0] }
    foreach lab [dict get $f labels] {
        lassign $lab layer p x y
        dict set seen $p 1
        set why {}
        if {![dict exists $lpins $p]} {
            lappend terms [list "pin $p" 0 "in the GDS (label on $layer at [um [list $x $y] $d]), no PIN in the LEF"]
            continue
        }
        set P [dict get $lpins $p]
        foreach k {direction use} {
            if {[dict get $P $k] eq ""} { lappend why "no [string toupper $k]" }
        }
        if {$want ne ""} {
            if {![dict exists $want $p]} {
                lappend why "no intended DIRECTION and USE in dineg::lefcheck::pins"
            } else {
                lassign [dict get $want $p] wd wu
                if {[dict get $P direction] ni [list "" $wd]} { lappend why "DIRECTION [dict get $P direction], intended $wd" }
                if {[dict get $P use] ni [list "" $wu]} { lappend why "USE [dict get $P use], intended $wu" }
            }
        }
        set mine {}; set other {}
        foreach q [dict get $P rects] {
            set r [lmap v [lrange $q 1 4] {dbu $v $d}]
            if {[lindex $q 0] eq $layer} {
                lappend mine $r
            } elseif {[lindex $q 0] ni [dict get $lablayers $p]} {
                lappend other "[lindex $q 0] [join [lrange $q 1 4]]"
            }
        }
        if {[llength $other]} { lappend why "shapes on a layer it has no GDS label on: [join $other {; }]" }
        if {![inside [list $x $y $x $y] $mine]} { lappend why "no $layer shape covers the label at [um [list $x $y] $d]" }
        set k [list $layer $p]
        foreach pb [expr {[dict exists $f pinbox $k] ? [dict get $f pinbox $k] : {}}] {
            set u [uncovered $pb $mine]
            if {[llength $u]} { lappend why "GDS pin shape [um $pb $d] not covered: [where $u $d]" }
        }
        set net [expr {[dict exists $f netrect $k] ? [dict get $f netrect $k] : {}}]
        foreach r $mine {
            set u [uncovered $r $net]
            if {[llength $u]} { lappend why "shape [um $r $d] off the GDS $layer under the label: [where $u $d]" }
            foreach o [expr {[dict exists $obs $layer] ? [dict get $obs $layer] : {}}] {
                if {[overlaps $r $o]} { lappend why "shape [um $r $d] under OBS [um $o $d]"; break }
            }
        }
        # reachable: from beside the cell along a straight corridor as wide as the shape that no
        # OBS of its layer crosses, or from the layer above where nothing blocks it
        set reach 0
        set mobs [expr {[dict exists $obs $layer] ? [dict get $obs $layer] : {}}]
        set upobs [expr {[dict exists $above $layer] && [dict exists $obs [dict get $above $layer]] ? [dict get $obs [dict get $above $layer]] : {}}]
        lassign $cell cl cb cr ct
        foreach r $mine {
            lassign $r l b rr t
            foreach c [list [list $l $t $rr [expr {max($t, $ct)}]] [list $l [expr {min($b, $cb)}] $rr $b] \
                            [list [expr {min($l, $cl)}] $b $l $t] [list $rr $b [expr {max($rr, $cr)}] $t]] {
                if {![llength [lmap o $mobs {expr {[overlaps $c $o] ? 1 : [continue]}}]]} { set reach 1; break }
            }
            if {!$reach && [dict exists $above $layer] && ![llength [lmap o $upobs {expr {[overlaps $r $o] ? 1 : [continue]}}]]} { set reach 1 }
            if {$reach} break
        }
        if {[llength $mine] && !$reach} { lappend why "enclosed: OBS of $layer lies between each shape and every cell edge, and the layer above is blocked over it" }
        set desc "[dict get $P direction]/[dict get $P use] on $layer, [llength $mine] shape(s), label at [um [list $x $y] $d]"
        lappend terms [list "pin $p" [expr {![llength $why]}] [expr {[llength $why] ? "[join $why {; }] ($desc)" : $desc}]]
    }
    set extra [lmap p [dict keys $lpins] {expr {[dict exists $seen $p] ? [continue] : $p}}]
    lappend terms [list pins [expr {![llength $extra]}] [expr {[llength $extra] ? "in the LEF, no label in the GDS: [join $extra {, }]" : "[dict size $lpins] LEF pins, each labelled in the GDS"}]]

    # obs: every metal the GDS draws and the one above the highest
    set drawn {}
    foreach m [metals] {
        lassign $m mn ln
        foreach q [dict get $f layers] { if {[lindex $q 0] == $ln} { lappend drawn $mn; break } }
    }
    set need $drawn
    if {[llength $drawn]} {
        set hi [lindex $drawn end]
        if {[dict exists $above $hi]} { lappend need [dict get $above $hi] }
    }
    foreach m $need {
        set why [expr {$m in $drawn ? "drawn in the GDS" : "the layer above the highest drawn, [lindex $drawn end]"}]
        if {![dict exists $obs $m]} {
            lappend terms [list "obs $m" 0 "no OBS on $m ($why)"]
            continue
        }
        set sp [dict get $tech $m]
        if {$sp eq ""} { error "lefcheck: the kit's tech LEF gives $m no spacing" }
        set gap [dbu $sp $d]
        set holes {}
        foreach {p v} $lpins {
            foreach q [dict get $v rects] {
                if {[lindex $q 0] eq $m} { lappend holes [grow [lmap a [lrange $q 1 4] {dbu $a $d}] $gap] }
            }
        }
        set open {}
        # the cell here is the GDS's extent: what must be blocked is what the GDS draws
        foreach c [uncovered [list $gl $gb $gr $gt] [dict get $obs $m] $holes] {
            if {![inside $c $holes]} { lappend open $c }
        }
        set ok [expr {![llength $open]}]
        lappend terms [list "obs $m" $ok [expr {$ok ? "the whole cell but [llength $holes] pin gap(s) of $sp um ($why)" : "[where $open $d] of the cell not blocked ($why)"}]]
    }
    return $terms
}

# One line per term.
proc dineg::lefcheck::report {terms} {
    return [lmap t $terms {format "%-4s %-10s %s" [expr {[lindex $t 1] ? "ok" : "FAIL"}] [lindex $t 0] [lindex $t 2]}]
}

# The check as a flow step: tclsh tcl/flow.tcl lefcheck [-lef X.lef] [-gds X.gds] [-dir D]
proc dineg::step::lefcheck {argv} {
    set o [dineg::flow::opts $argv [dict create lef [dineg::path cells negres_core negres_core.lef] \
        gds [dineg::runs layout negres_core.gds] dir [dineg::runs lefcheck]]]
    set t0 [clock milliseconds]
    set lef [file normalize [dict get $o lef]]
    if {![file readable $lef]} { error "lefcheck: LEF '$lef' not found (run 'make lef' first)" }
    set dir [file normalize [dict get $o dir]]
    file delete -force $dir
    set terms [dineg::lefcheck::check $lef [dineg::lefcheck::gds_facts [dict get $o gds] $dir]]
    set lines [dineg::lefcheck::report $terms]
    set fh [open [file join $dir report.txt] w]; puts $fh [join $lines \n]; close $fh
    puts [join $lines \n]
    set bad [lmap t $terms {expr {[lindex $t 1] ? [continue] : "[lindex $t 0]: [lindex $t 2]"}}]
    # for the datasheet's sign-off table
    dineg::flow::summary $dir [list terms [llength $terms] failed [llength $bad] \
        seconds [expr {([clock milliseconds] - $t0) / 1000.0}]]
    if {[llength $bad]} { error "lefcheck: [file tail $lef] differs from the GDS in [llength $bad] term(s): [join $bad {; }]" }
    puts [format "LEFCHECK: %s matches %s in %d terms (%.1f s)" [file tail $lef] [file tail [dict get $o gds]] \
        [llength $terms] [expr {([clock milliseconds] - $t0) / 1000.0}]]
}
