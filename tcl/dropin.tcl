# dropin.tcl: the hand-over files a user includes in a deck, one per view, written by the flow from
# the cells and the fitted tables (`make dropin`, tclsh tcl/flow.tcl dropin) into
# cells/dineg_top/dropin/ and committed:
#   dineg_top.spice     the transistor view: every subcircuit of dineg_top (negres_core, ref_dvbe,
#                       idac4, dineg_top) copied from the cells' netlists, with a header naming what
#                       a deck must load beside it (the kit's .spiceinit, PDK, four corner libraries)
#   dineg_top_va.va     the Verilog-A source of both models (negres_core_va, dineg_bias_va) in one
#                       file, for one OpenVAF run
#   dineg_top_va.spice  the Verilog-A view's wrapper: subckt dineg_top_va with the same pins and
#                       the parameters corner (0..44, every corner triple: 0..4 the named ones
#                       tt ss ff sf fs, 5..44 the other 40 in tcl/kit.tcl's order) and dtemp (C,
#                       against the circuit's temperature); the fitted parameters are in its two
#                       .model cards, chosen by corner, so nothing is assembled by hand: the
#                       bias's (cells/dineg_top/bias_params.tsv) of the triple itself, the core's
#                       (cells/negres_core/va_params.tsv, fitted at the named corners) of the
#                       named corner with the triple's MOS section (tcl/va_top.tcl core_corner)
# The files are a function of their sources only (no date, no path of this machine), so `make`
# writes them byte for byte again; the tests hold the committed ones to a fresh write. The two
# netlists hold no double quote: xschem reads an included file's lines as Tcl lists (to order a
# symbol's pins by its .subckt line), and a quoted word there breaks that (a check below).

namespace eval dineg::dropin {
    # the blocks in the order the transistor file holds them (leaves first, the top last)
    variable blocks {negres_core ref_dvbe idac4 dineg_top}
}

proc dineg::dropin::dir {} { return [dineg::path cells dineg_top dropin] }

# The netlist of a block of the top (the top itself: cells/dineg_top/dineg_top.spice); files, a
# dict block -> path, stands in for the cells' own (the tests' mutants).
proc dineg::dropin::block_netlist {b {files {}}} {
    if {[dict exists $files $b]} { return [dict get $files $b] }
    if {$b eq "dineg_top"} { return [dineg::top::file] }
    return [dineg::top::block_file $b]
}

proc dineg::dropin::slurp {f} {
    if {![file readable $f]} { error "dropin: $f is missing" }
    set fh [open $f]; set x [read $fh]; close $fh
    return $x
}

# Path of a repository file as the headers name it (relative to the repository).
proc dineg::dropin::rel {f} {
    set r [file normalize [dineg::path]]
    set f [file normalize $f]
    if {[string first $r/ $f] == 0} { return [string range $f [string length $r/] end] }
    return $f
}

# The corner triples in the order of the wrapper's index: the named ones first, in their order
# (0..4, the indices the wrapper had before it covered every triple, so a deck written then
# keeps its corner), then the other 40 in tcl/kit.tcl's order.
proc dineg::dropin::corner_order {} {
    set named [dineg::kit::corner_names]
    return [concat $named [lmap c [dineg::kit::all_corners] {expr {$c in $named ? [continue] : $c}}]]
}

# The corner table of the headers: index, name and kit sections of every triple.
proc dineg::dropin::corner_lines {pfx} {
    set o ""
    set i 0
    foreach c [corner_order] {
        set s [dineg::kit::corner_sections $c]
        append o [format "%s %2d  %-10s %-7s %-8s %s\n" $pfx $i $c [dict get $s mos] [dict get $s res] [dict get $s hbt]]
        incr i
    }
    return $o
}

# A netlist xschem reads holds no double quote (see the head of this file).
proc dineg::dropin::no_quote {what text} {
    set q [string first "\"" $text]
    if {$q >= 0} {
        error "dropin: the $what holds a double quote (line [llength [split [string range $text 0 $q] \n]]), which breaks xschem's reading of it"
    }
}

# The transistor view: header, then each block's netlist as it stands, each under a line naming
# its file. Every subckt the top instantiates must be in the file (the kit's devices aside).
proc dineg::dropin::transistor {{files {}}} {
    variable blocks
    set vdd [dineg::kit::design vdd]; set vcm [dineg::kit::design vcm]
    set o "* dineg_top: tunable floating negative resistor with its bias, IHP SG13G2, $vdd V. Transistor view,\n"
    append o "* drop-in: every subcircuit of the cell in one file. Written by `make dropin` (tcl/dropin.tcl) from\n"
    append o "* [join [lmap b $blocks {rel [block_netlist $b $files]}] {, }]; do not edit.\n*\n"
    append o "* In a deck (ngspice 45 with the IHP SG13G2 kit 0.3.0):\n"
    append o "*   .include <this folder>/dineg_top.spice\n"
    append o "*   .lib cornerMOSlv.lib <mos>\n*   .lib cornerRES.lib <res>\n*   .lib cornerHBT.lib <hbt>\n*   .lib cornerCAP.lib cap_typ\n"
    append o "*   X1 V1 V2 VDD VSS B0 B1 B2 B3 dineg_top\n"
    append o "* with the kit's .spiceinit (\$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit) in the deck's folder\n"
    append o "* (it loads the PSP, r3_cmc and varactor models and puts the kit's model folder on the source path,\n"
    append o "* so the .lib lines need no path) and PDK=ihp-sg13g2 in the environment. The corners: every MOS x RES\n"
    append o "* x HBT triple of those files, 0..4 the named ones (the datasheet's), each with its index as the\n"
    append o "* Verilog-A twin's parameter corner:\n"
    append o "* index corner     mos     res      hbt\n"
    append o [corner_lines "*  "]
    append o "*\n"
    append o "* Conditions of use (datasheet/negres_core.md, section Conditions of use): VDD $vdd V; the common mode of\n"
    append o "* V1/V2 held at $vcm V by the circuit around the cell (it has no common-mode path: a centre-tapped tank\n"
    append o "* or a bias network that can sink each port's common-mode current); B0..B3 at $vdd V logic, code = B0 + 2 B1\n"
    append o "* + 4 B2 + 8 B3, code 0 turns the negative resistance off; R12 is the slope at the origin of the\n"
    append o "* differential current (i1 - i2)/2 into V1 against V1 - V2.\n"
    foreach b $blocks {
        set f [block_netlist $b $files]
        append o "\n*-------------------------------------------------------------------------------------------\n"
        append o "* $b: [rel $f]\n"
        append o "*-------------------------------------------------------------------------------------------\n"
        append o [string trimright [slurp $f]]\n
    }
    no_quote "transistor view" $o
    # every subckt the file instantiates is defined in it, or is a kit device
    set defined {}
    foreach {- n} [regexp -all -inline -nocase -line {^\.subckt\s+(\S+)} $o] { lappend defined [string tolower $n] }
    foreach b $blocks { if {$b ni $defined} { error "dropin: $b has no subckt in [block_netlist $b $files]" } }
    foreach {- m} [regexp -all -inline -nocase -line {^X\S*\s.*?\s([A-Za-z_]\w*)(?:\s+\w+=\S+)*\s*$} $o] {
        set m [string tolower $m]
        if {$m in $defined || [regexp {^(sg13_|npn13g2|rppd|rsil|rhigh|cap_cmim)} $m]} continue
        error "dropin: the transistor view instantiates '$m', which neither its blocks nor the kit define"
    }
    return $o
}

# The Verilog-A source of the top: the core's model, then the bias model without its own
# `include lines (the first file's stand for both), under a header.
proc dineg::dropin::va_source {{core ""} {bias ""}} {
    if {$core eq ""} { set core [dineg::path cells negres_core negres_core.va] }
    if {$bias eq ""} { set bias [dineg::path cells dineg_top dineg_bias.va] }
    set o "// dineg_top, Verilog-A view, drop-in: both models of the cell in one source, for one OpenVAF run:\n"
    append o "//   openvaf dineg_top_va.va -o dineg_top_va.osdi\n"
    append o "// then `pre_osdi <path>/dineg_top_va.osdi` in the deck's .control (or `osdi` in .spiceinit) and\n"
    append o "// .include dineg_top_va.spice (the wrapper subckt dineg_top_va and the fitted parameters).\n"
    append o "// Written by `make dropin` (tcl/dropin.tcl) from [rel $core] and [rel $bias]; do not edit.\n\n"
    append o [string trimright [slurp $core]]\n\n
    set b [slurp $bias]
    set n 0
    set kept {}
    foreach l [split [string trimright $b] \n] {
        if {[regexp {^\s*`include\s} $l]} { incr n; continue }
        lappend kept $l
    }
    if {!$n} { error "dropin: [rel $bias] has no `include line where one was expected (the two sources changed shape)" }
    append o [join $kept \n]\n
    foreach m {negres_core_va dineg_bias_va} {
        if {![regexp -line "^module $m\\(" $o]} { error "dropin: the Verilog-A source has no module $m" }
    }
    return $o
}

# The parameters of a .model card written by the flow (tcl/va.tcl, tcl/va_top.tcl): an ordered dict.
proc dineg::dropin::card_params {card} {
    set o {}
    foreach l [lrange [split [string trim $card] \n] 1 end] {
        if {![regexp {^\+ ([A-Za-z_]\w*)=(\S+)$} $l -> k v]} { error "dropin: card line '$l' is not '+ name=value'" }
        dict set o $k $v
    }
    return $o
}

# The value of one parameter over the indices 0..n-1 of the parameter var (vals, one per index):
# the number itself when every index has the same, else a ternary on var (the last index's value
# for any other, which the guard corner_ok stops before it is used: ngspice evaluates every
# branch of a ternary, so an invalid value in one would stop every corner, and the models' range
# checks crash ngspice 45 after their message instead of stopping it).
proc dineg::dropin::select {vals {var corner}} {
    if {[llength [lsort -unique $vals]] == 1} { return [lindex $vals 0] }
    set e [lindex $vals end]
    for {set i [expr {[llength $vals] - 2}]} {$i >= 0} {incr i -1} { set e "$var==$i ? [lindex $vals $i] : $e" }
    return "{$e}"
}

# The guard: 1 at every index 0..n-1, 0 elsewhere (dineg_bias_va stops on 0, naming the index).
proc dineg::dropin::guard {n} {
    set e 0
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} { set e "corner==$i ? 1 : $e" }
    return "{$e}"
}

# The wrapper: subckt dineg_top_va, its two models chosen by corner. The bias card takes the
# triple's own row (a ternary over the 45 indices); the core's parameters exist at the named
# corners only, so a subckt parameter core_index maps each index to the named corner with its MOS
# section and the core card's ternaries run over those five.
proc dineg::dropin::va_wrapper {} {
    set named [dineg::kit::corner_names]
    set cs [corner_order]
    set nr {}; set nb {}
    foreach c $named { dict set nr $c [card_params [dineg::va::card $c]] }
    foreach c $cs { dict set nb $c [card_params [dineg::va::bias::card $c]] }
    set cix [lmap c $cs {lsearch -exact $named [dineg::va::core_corner $c]}]
    set vdd [dineg::kit::design vdd]; set vcm [dineg::kit::design vcm]
    set last [expr {[llength $cs] - 1}]
    set o "* dineg_top_va: the Verilog-A view of dineg_top (IHP SG13G2, $vdd V), drop-in wrapper. Written by\n"
    append o "* `make dropin` (tcl/dropin.tcl) from [rel [dineg::va::paramfile]] and [rel [dineg::va::bias::paramfile]]; do not edit.\n*\n"
    append o "* In a deck (no kit library is needed):\n"
    append o "*   .include <this folder>/dineg_top_va.spice\n"
    append o "*   X1 V1 V2 VDD VSS B0 B1 B2 B3 dineg_top_va corner=0 dtemp=0\n"
    append o "*   .control\n*   pre_osdi <this folder>/dineg_top_va.osdi\n*   ...\n"
    append o "* dineg_top_va.osdi: `openvaf dineg_top_va.va -o dineg_top_va.osdi` in this folder.\n"
    append o "* corner: the index of a corner triple, 0..$last below (0..[expr {[llength $named] - 1}] the named corners, [llength $named]..$last the other\n"
    append o "* triples); any other value stops the run with a message naming it. The bias (reference and DAC)\n"
    append o "* takes the parameters fitted at the triple's kit sections, the core those fitted at the named\n"
    append o "* corner with the triple's MOS section (the core's figures follow the MOS corner; its I0 comes\n"
    append o "* from the bias):\n"
    append o "* index corner     mos     res      hbt      core\n"
    set i 0
    foreach l [split [string trimright [corner_lines "*  "] \n] \n] {
        append o "$l  [lindex $named [lindex $cix $i]]\n"
        incr i
    }
    append o "* Temperature: the circuit's (.temp) plus dtemp (C); the parameters were fitted at\n"
    append o "* [join $dineg::va::temps {, }] C and are interpolated between them and held outside.\n"
    append o "* I0, the current the bias sinks out of the core (A): print @n.x1.nbias\[isink\] for an instance X1.\n"
    append o "* Pins, code and common mode as the transistor view (dineg_top.spice): the common mode of V1/V2 is\n"
    append o "* the circuit's to hold at $vcm V. The model has the core's port and internal capacitances, not the\n"
    append o "* decoupling capacitor or the bias's dynamics.\n"
    append o ".subckt dineg_top_va V1 V2 VDD VSS B0 B1 B2 B3 corner=0 dtemp=0\n"
    append o ".param core_index=[select $cix]\n"
    foreach {name module d over var} [list nrva negres_core_va $nr $named core_index nbva dineg_bias_va $nb $cs corner] {
        append o ".model $name $module"
        foreach k [dict keys [dict get $d [lindex $over 0]]] {
            set vals {}
            foreach c $over {
                if {![dict exists $d $c $k]} { error "dropin: corner $c of $module has no parameter $k" }
                lappend vals [dict get $d $c $k]
            }
            append o "\n+ $k=[select $vals $var]"
        }
        if {$module eq "dineg_bias_va"} { append o "\n+ corner_ok=[guard [llength $cs]]\n+ corner_index={corner}" }
        append o \n
    }
    append o "Ncore V1 V2 IBIAS VDD VSS nrva dtemp={dtemp}\n"
    append o "Nbias IBIAS B0 B1 B2 B3 VDD VSS nbva dtemp={dtemp}\n"
    append o ".ends dineg_top_va\n"
    no_quote "Verilog-A wrapper" $o
    return $o
}

# The three files as they would be written: a dict file name -> text.
proc dineg::dropin::texts {} {
    return [dict create dineg_top.spice [transistor] dineg_top_va.va [va_source] dineg_top_va.spice [va_wrapper]]
}

# Write them (each whole or not at all: a temporary file renamed over the old one, after all
# three were made).
proc dineg::dropin::write {{dir ""}} {
    if {$dir eq ""} { set dir [dir] }
    set t [texts]
    file mkdir $dir
    dict for {n x} $t {
        set fh [open [file join $dir $n.tmp[pid]] w]; puts -nonewline $fh $x; close $fh
    }
    dict for {n x} $t { file rename -force [file join $dir $n.tmp[pid]] [file join $dir $n] }
    return [lmap n [dict keys $t] {file join $dir $n}]
}

namespace eval dineg::step {}

# tclsh tcl/flow.tcl dropin ?-dir cells/dineg_top/dropin?
proc dineg::step::dropin {argv} {
    set o [dineg::flow::opts $argv [dict create dir [dineg::dropin::dir]]]
    foreach f [dineg::dropin::write [dict get $o dir]] { puts "dropin: [dineg::dropin::rel $f]" }
}
