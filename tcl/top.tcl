# top.tcl: the top cell dineg_top (cells/dineg_top/dineg_top.spice) as the benches simulate it:
# the core (schematic, RC-extracted or a mutant), the reference ref_dvbe and the DAC idac4 under
# the top's own netlist, with the code on B0..B3.
#
# A bench never edits the top cell. It simulates a probed copy written into its run folder: the
# same instances, each block's VDD pin moved onto a net of its own behind a 0 V source
# (vp<instance>: that block's supply current, VDD into the block) and the core's IBIAS behind
# vpi0 (I0, out of the core's IBIAS into the DAC). The copy is a bench part: 0 V sources are
# ideal elements, and they stay out of the signed-off cell. The core instance is rewired by pin
# name onto whichever netlist the view includes (the extractor may write the pins in another
# order).

namespace eval dineg::top {
    variable cell dineg_top
    # the blocks of the top: model -> its schematic netlist (cells/<block>/<block>.spice)
    variable blocks {negres_core negres_core ref_dvbe ref_dvbe idac4 idac4}
    # the pins the top must have
    variable pins {V1 V2 VDD VSS B0 B1 B2 B3}
}

proc dineg::top::file {} { return [dineg::path cells dineg_top dineg_top.spice] }

proc dineg::top::block_file {model} {
    variable blocks
    set f [dineg::path cells [dict get $blocks $model] $model.spice]
    if {![::file readable $f]} { error "top cell: block netlist $f is missing" }
    return $f
}

# The instance lines of the top subckt: a list of {name nodes model params}; X-lines only.
proc dineg::top::instances {file} {
    variable cell
    if {![::file readable $file]} { error "top netlist '$file' is not readable" }
    set fh [open $file]; set text [read $fh]; close $fh
    set in 0; set out {}; set pins ""
    foreach l [dineg::netlist::lines $text] {
        set t [regexp -all -inline {\S+} $l]
        set k [string tolower [lindex $t 0]]
        if {$k eq ".subckt" && [lindex $t 1] eq $cell} {
            set in 1
            set pins [lmap p [lrange $t 2 end] {expr {[string match *=* $p] ? [continue] : $p}}]
            continue
        }
        if {!$in} continue
        if {$k eq ".ends"} { set in 0; continue }
        if {![string match x* $k]} { error "top netlist '$file': unexpected line in $cell: '$l'" }
        set nodes {}; set params {}
        foreach tok [lrange $t 1 end] {
            if {[string match *=* $tok]} { lappend params $tok } else { lappend nodes $tok }
        }
        lappend out [list [lindex $t 0] [lrange $nodes 0 end-1] [lindex $nodes end] $params]
    }
    if {$pins eq ""} { error "top netlist '$file': no subckt $cell" }
    return [list $pins $out]
}

# Check a top netlist before any deck is written: the pins the benches wire, every block
# instance with as many nodes as its block has pins, and every pin of the top used by some
# instance (a code bit left open would leave a gate floating: a silent wrong code).
proc dineg::top::lint {file} {
    variable pins; variable blocks
    lassign [instances $file] tpins insts
    if {[lsort [string toupper $tpins]] ne [lsort $pins]} {
        error "top netlist '$file': pins '$tpins' are not [join $pins { }]"
    }
    set used {}
    foreach i $insts {
        lassign $i name nodes model
        if {[dict exists $blocks $model]} {
            set bp [dineg::subckt_pins [block_file $model] $model]
            if {[llength $bp] != [llength $nodes]} {
                error "top netlist '$file': instance $name of $model has [llength $nodes] nodes, $model has [llength $bp] pins ($bp)"
            }
        }
        foreach n $nodes { dict set used [string toupper $n] 1 }
    }
    foreach p $tpins {
        if {![dict exists $used [string toupper $p]]} {
            error "top netlist '$file': pin $p is left open (no instance connects to it)"
        }
    }
    foreach m {negres_core ref_dvbe idac4} {
        if {![llength [lmap i $insts {expr {[lindex $i 2] eq $m ? 1 : [continue]}}]]} {
            error "top netlist '$file': no instance of $m"
        }
    }
    return $insts
}

# The probed copy of a top netlist (see above). files: model -> the netlist file the deck
# includes for that block (its pin order is the one the instance line is rewritten to).
# Returns the subckt text.
proc dineg::top::probed {file files} {
    variable cell
    set insts [lint $file]
    lassign [instances $file] tpins
    set o "* probed copy of [::file tail $file] for one bench run (tcl/top.tcl): 0 V sources on each\n"
    append o "* block's VDD (vp<instance>) and on the core's IBIAS (vpi0, I0 into the DAC)\n"
    append o ".subckt $cell [join $tpins]\n"
    foreach i $insts {
        lassign $i name nodes model params
        if {![dict exists $files $model]} {
            append o "$name [join $nodes] $model [join $params]\n"
            continue
        }
        # pin -> net by the block's schematic pin order, re-emitted in the included file's order
        set map {}
        foreach p [dineg::subckt_pins [block_file $model] $model] n $nodes { dict set map [string toupper $p] $n }
        set inst [string tolower $name]
        if {[dict exists $map VDD]} {
            append o "vp$inst [dict get $map VDD] VDD_$inst 0\n"
            dict set map VDD VDD_$inst
        }
        if {$model eq "negres_core"} {
            append o "vpi0 IBIAS_$inst [dict get $map IBIAS] 0\n"
            dict set map IBIAS IBIAS_$inst
        }
        set inc [dict get $files $model]
        set out {}
        foreach p [dineg::subckt_pins $inc $model] {
            set k [string toupper $p]
            if {![dict exists $map $k]} { error "$inc: pin $p of $model is not a pin of the schematic $model" }
            lappend out [dict get $map $k]
        }
        append o "$name [join $out] $model [join $params]\n"
    }
    append o ".ends $cell\n"
    return $o
}
