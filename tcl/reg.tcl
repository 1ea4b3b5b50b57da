# reg.tcl: the tuning register tune_reg (cells/tune_reg) as the flow uses it: its serial words,
# its stand-alone Icarus test (`make reg-test`), the Verilator build of its RTL for ngspice's
# d_cosim (into a run folder, never committed), the checks that stop a co-simulation that would
# run silently wrong, and the serial stimulus the benches drive it with.
#
# Silent failures of d_cosim (../shared/notes/sg13g2-flow.md, C), each stopped here:
#   - a library that does not load only warns, and ngspice runs on with the outputs stuck at 0:
#     the library must exist before the run (model_line), and the log must not hold the loader's
#     message after it (check_log);
#   - Verilator reorders the ports (clocks first): the d_cosim line of the co-simulation view
#     names each net d_<port>, and check_ports holds its order against the built model's
#     inputs.h and outputs.h;
#   - outputs that never move over a run of loads that asks them to (stuck): check_stuck.

namespace eval dineg::reg {
    variable cell tune_reg
    # the ports of tune_reg.v, in the module's order
    variable inputs {SDI SCLK LOAD RSTN}
    variable outputs {B0 B1 B2 B3}
    variable nbits 4
    # the code the register resets to (tune_reg.v RESET_CODE; cells/tune_reg/design.md)
    variable reset_code 8
    # Serial timing the benches drive (s): SCLK period tclk (10 MHz); SDI changes on SCLK's
    # falling edge, so it is set up tclk/2 before the rising edge and held tclk/2 after it;
    # LOAD rises tlead after the last SCLK falling edge and stays high tload; RSTN is low for trst
    # from trst0; every edge takes tedge. The RTL has no timing of its own: these are the
    # assumed minimum setup, hold and pulse widths of the interface (design.md).
    variable timing {tclk 100e-9 tlead 50e-9 tload 100e-9 trst0 20e-9 trst 100e-9 tedge 1e-9}
}

proc dineg::reg::rtl {} { return [dineg::path cells tune_reg tune_reg.v] }
proc dineg::reg::tb {} { return [dineg::path cells tune_reg tune_reg_tb.v] }
proc dineg::reg::view {} { return [dineg::path cells tune_reg tune_reg_cosim.spice] }
proc dineg::reg::t {k} { variable timing; return [dict get $timing $k] }

# A serial word: exactly nbits characters, each 0 or 1, most significant bit first (the order
# it is shifted in). Returns its code, or an error naming the word.
proc dineg::reg::word_code {w} {
    variable nbits
    set how "a word for tune_reg is $nbits bits of 0 and 1, most significant first (1000 is code 8)"
    if {[regexp {[^01]} $w ch]} { error "serial word '$w' has the character '$ch', which is not 0 or 1: $how" }
    if {[string length $w] != $nbits} { error "serial word '$w' has [string length $w] bits: $how" }
    set c 0
    foreach b [split $w ""] { set c [expr {2 * $c + $b}] }
    return $c
}

proc dineg::reg::code_word {c} {
    variable nbits
    return [format %0${nbits}b [dineg::kit::code $c]]
}

# A list of words, each checked; returns their codes.
proc dineg::reg::codes {words} {
    if {![llength $words]} { error "no serial word given" }
    return [lmap w $words {word_code $w}]
}

# The register's level parameters from the co-simulation view's bridge models (the datasheet's
# interface table and the benches' levels come from the one file): dict in_low in_high out_low
# out_high t_rise t_fall rise_delay fall_delay. out_high must be the supply.
proc dineg::reg::levels {{file ""}} {
    if {$file eq ""} { set file [view] }
    if {![file readable $file]} { error "co-simulation view '$file' is missing" }
    set fh [open $file]; set x [read $fh]; close $fh
    set out {}
    foreach {model keys} {adc_bridge {in_low in_high rise_delay fall_delay} dac_bridge {out_low out_high t_rise t_fall}} {
        if {![regexp -line "^\\.model\\s+\\S+\\s+$model\\s*\\((.*)\\)\\s*$" $x -> args]} {
            error "co-simulation view '$file': no .model line of an $model"
        }
        foreach k $keys {
            if {![regexp "(?:^|\\s)$k=(\\S+)" $args -> v] || ![string is double -strict $v]} {
                error "co-simulation view '$file': the $model has no numeric $k (explicit levels and edges, never the 3.3 V defaults)"
            }
            dict set out $k $v
        }
    }
    set vdd [dineg::kit::design vdd]
    if {abs([dict get $out out_high] - $vdd) > 1e-9 || [dict get $out out_low] != 0} {
        error "co-simulation view '$file': outputs swing [dict get $out out_low]..[dict get $out out_high] V, not 0..$vdd V (the supply of dineg_top)"
    }
    if {!([dict get $out in_low] < [dict get $out in_high] && [dict get $out in_high] < $vdd && [dict get $out in_low] > 0)} {
        error "co-simulation view '$file': input thresholds [dict get $out in_low]/[dict get $out in_high] V are not inside 0..$vdd V"
    }
    return $out
}

# ---- the stand-alone test in Icarus Verilog ----

# Run the testbench against an RTL file in dir; returns {checks names} or an error that names
# the failed checks. The testbench prints "CHECK <name> ok|FAIL ..." per check and
# "TB DONE <n> checks, <f> failures"; every check it prints must be ok, the count must be its
# own, and each kind of check the issue asks for must be there (a testbench that ran nothing,
# or stopped early, never passes).
proc dineg::reg::icarus {rtlfile dir {tbfile ""}} {
    if {$tbfile eq ""} { set tbfile [tb] }
    foreach f [list $rtlfile $tbfile] { if {![file readable $f]} { error "reg-test: '$f' is missing" } }
    set iv [dineg::kit::tool iverilog]; set vvp [dineg::kit::tool vvp]
    file delete -force $dir; file mkdir $dir
    set bin [file join $dir tune_reg_tb.vvp]
    if {[catch {exec $iv -g2012 -o $bin $tbfile $rtlfile 2>@1} out]} { error "reg-test: iverilog failed on $rtlfile: [string trim $out]" }
    # vvp's exit status says nothing of the checks: its output does (tb_result)
    catch {exec $vvp -n $bin 2>@1} out
    set fh [open [file join $dir tb.log] w]; puts $fh $out; close $fh
    return [tb_result $out $rtlfile]
}

# The testbench's output -> {checks names}, or an error naming what failed.
proc dineg::reg::tb_result {out what} {
    set names {}; set fails {}
    foreach {- name res} [regexp -all -inline -line {^CHECK (.+?) (ok|FAIL)\M.*$} $out] {
        lappend names $name
        if {$res eq "FAIL"} { lappend fails $name }
    }
    if {![regexp -line {^TB DONE (\d+) checks, (\d+) failures$} $out -> n nf]} {
        error "reg-test: the testbench did not finish on $what (no 'TB DONE' line)"
    }
    if {[llength $fails] || $nf} {
        set lines [lmap l [split $out \n] {expr {[string match "CHECK * FAIL*" $l] ? $l : [continue]}}]
        error "reg-test: $nf of $n checks failed on $what:\n  [join [lrange $lines 0 9] "\n  "]"
    }
    if {$n != [llength $names]} { error "reg-test: the testbench counts $n checks but printed [llength $names]" }
    set ncode [llength [lsearch -all -exact $names "code readback"]]
    if {$ncode < 16} { error "reg-test: $ncode codes read back, not all 16" }
    foreach k {"power-up reset" "SCLK with LOAD low" "short word" "reset mid-word"} {
        if {$k ni $names} { error "reg-test: the testbench has no '$k' check" }
    }
    return [list $n [lsort -unique $names]]
}

namespace eval dineg::step {}

# tclsh tcl/flow.tcl regtest ?-rtl cells/tune_reg/tune_reg.v?   (make reg-test)
proc dineg::step::regtest {argv} {
    set o [dineg::flow::opts $argv [dict create rtl [dineg::reg::rtl] dir ""]]
    set rtl [file normalize [dict get $o rtl]]
    set dir [expr {[dict get $o dir] eq "" ? [dineg::runs regtest] : [file normalize [dict get $o dir]]}]
    set t0 [clock milliseconds]
    lassign [dineg::reg::icarus $rtl $dir] n names
    puts [format "reg-test: %d checks pass on %s (%s) in %.2f s, Icarus Verilog" $n [file tail $rtl] [join $names {, }] \
        [expr {([clock milliseconds] - $t0) / 1000.0}]]
}

# ---- the Verilator build for d_cosim ----

# A digest of a file's contents (tcllib's sha256): the build folder's name, so an edited or
# mutant RTL is never simulated with another's library.
proc dineg::reg::digest {f} {
    package require sha256
    return [string range [sha2::sha256 -hex -filename $f] 0 11]
}

# The ports of a built model: {inputs outputs}, each a list of port names in the order of
# <objdir>/inputs.h and outputs.h (VL_DATA(size,NAME,msb,lsb) lines), bit by bit for a vector.
proc dineg::reg::built_ports {objdir} {
    set out {}
    foreach h {inputs.h outputs.h} {
        set f [file join $objdir $h]
        if {![file readable $f]} { error "co-simulation build: $f is missing" }
        set fh [open $f]; set x [read $fh]; close $fh
        set ports {}
        foreach {- name msb lsb} [regexp -all -inline {VL_DATA\(\s*\d+\s*,\s*(\w+)\s*,\s*(\d+)\s*,\s*(\d+)\s*\)} $x] {
            if {$msb == 0 && $lsb == 0} { lappend ports $name; continue }
            for {set i $msb} {$i >= $lsb} {incr i -1} { lappend ports $name\[$i\] }
        }
        lappend out $ports
    }
    return $out
}

# Build an RTL file for d_cosim with ngspice's vlnggen (Verilator) into runs/cosim/tune_reg-<digest>
# once; later calls find it. The build runs in a folder of its own and is renamed into place
# whole, so points that build at once never read half a build. Returns dict so (absolute path
# of the library), dir, inputs, outputs, seconds (0 when found built).
proc dineg::reg::build {{rtlfile ""}} {
    variable cell
    if {$rtlfile eq ""} { set rtlfile [rtl] }
    set rtlfile [file normalize $rtlfile]
    if {![file readable $rtlfile]} { error "co-simulation: RTL '$rtlfile' is missing" }
    set dir [dineg::runs cosim $cell-[digest $rtlfile]]
    set so [file join $dir $cell.so]
    set t0 [clock milliseconds]
    if {![file exists $so]} {
        set ng [dineg::kit::tool ngspice]
        dineg::kit::tool verilator
        set tmp $dir.tmp[pid]
        file delete -force $tmp; file mkdir $tmp
        file copy $rtlfile [file join $tmp $cell.v]
        set here [pwd]
        cd $tmp
        # vlnggen ends with status 0 whether or not it built: the library is the judge
        catch {exec $ng vlnggen $cell.v >& build.log}
        cd $here
        if {![file exists [file join $tmp $cell.so]]} {
            set fh [open [file join $tmp build.log]]; set log [string trim [read $fh]]; close $fh
            error "co-simulation build: vlnggen (Verilator) made no library from $rtlfile (log: $tmp/build.log):\n  [join [lrange [split $log \n] end-5 end] "\n  "]"
        }
        if {[catch {file rename $tmp $dir}]} {
            # another point built it first: keep that one
            file delete -force $tmp
        }
    }
    lassign [built_ports [file join $dir ${cell}_obj_dir]] ins outs
    return [dict create so [file normalize $so] dir $dir inputs $ins outputs $outs \
        seconds [expr {([clock milliseconds] - $t0) / 1000.0}]]
}

# The d_cosim instance of a co-simulation view: {inputs outputs model}, each port named by its
# net d_<port>. Errors name the file.
proc dineg::reg::view_ports {file} {
    if {![file readable $file]} { error "co-simulation view '$file' is missing" }
    set fh [open $file]; set x [read $fh]; close $fh
    set found {}
    foreach l [dineg::netlist::lines $x] {
        if {[regexp -nocase {^a\S*\s*\[([^\]]*)\]\s*\[([^\]]*)\]\s*(\S+)\s*$} $l -> ins outs model] && $model eq "tune_reg_dig"} {
            lappend found [list $ins $outs]
        }
    }
    if {[llength $found] != 1} { error "co-simulation view '$file': [llength $found] d_cosim instances of tune_reg_dig, expected one" }
    lassign [lindex $found 0] ins outs
    set out {}
    foreach nets [list $ins $outs] what {inputs outputs} {
        set ports {}
        foreach n $nets {
            if {![regexp {^d_(.+)$} $n -> p]} { error "co-simulation view '$file': d_cosim $what net '$n' is not named d_<port>" }
            lappend ports $p
        }
        lappend out $ports
    }
    return $out
}

# The view's d_cosim line against the built model: the same ports in the same order, inputs and
# outputs, and every port of the module there. A difference stops the run: d_cosim would feed
# each pin to another port without a word.
proc dineg::reg::check_ports {file b} {
    variable inputs; variable outputs
    lassign [view_ports $file] vin vout
    foreach what {inputs outputs} v [list $vin $vout] h {inputs.h outputs.h} decl [list $inputs $outputs] {
        set built [dict get $b $what]
        if {[lsort $built] ne [lsort $decl]} {
            error "co-simulation: the built model's $what are '[join $built]' ([dict get $b dir]/tune_reg_obj_dir/$h), tune_reg declares '[join $decl]'"
        }
        if {$v ne $built} {
            error "co-simulation: port order: '$file' wires the d_cosim $what as '[join $v]', but Verilator built them as '[join $built]' ([dict get $b dir]/tune_reg_obj_dir/$h): each pin would drive another port"
        }
    }
    return [list $vin $vout]
}

# The model line of the built library; the library must exist (ngspice would only warn).
proc dineg::reg::model_line {so} {
    if {[file pathtype $so] ne "absolute"} { error "co-simulation library '$so' is not an absolute path (ngspice looks a relative one up in its own folder)" }
    if {![file readable $so]} { error "co-simulation library '$so' is missing: build it first (dineg::reg::build)" }
    return ".model tune_reg_dig d_cosim simulation=\"$so\""
}

# After a run: ngspice's output must not hold d_cosim's loader messages (the run goes on with the
# outputs stuck at 0 and exits 0).
proc dineg::reg::check_log {text deck} {
    if {[regexp -line {^.*(d_cosim failed.*|Cannot open shared library.*)$} $text -> e]} {
        error "co-simulation: the register's library did not load in $deck: [string trim $e]"
    }
}

# The deck lines of the register: the model of the built library b and the co-simulation view
# (default the cell's), its d_cosim ports held against the build and its bridges' levels checked.
proc dineg::reg::include {b {viewfile ""}} {
    if {$viewfile eq ""} { set viewfile [view] }
    set viewfile [file normalize $viewfile]
    check_ports $viewfile $b
    levels $viewfile
    return "[model_line [dict get $b so]]\n.include $viewfile"
}

# ---- the serial stimulus ----

# PWL points of a logic signal: list of {time value} edges, each taking tedge; returns the
# "t v t v ..." text (times strictly rising).
proc dineg::reg::pwl {edges v0} {
    set te [t tedge]
    set o [list 0 $v0]; set v $v0; set tl 0.0
    foreach e $edges {
        lassign $e tt nv
        if {$nv == $v} continue
        if {$tt <= $tl} { error "serial stimulus: an edge at $tt s does not follow the one at $tl s" }
        lappend o $tt $v [expr {$tt + $te}] $nv
        set v $nv; set tl [expr {$tt + $te}]
    }
    return [join [lmap {a b} $o {format "%.9e %.6g" $a $b}] " "]
}

# How long a load takes from its first SDI edge to the rising LOAD edge.
proc dineg::reg::lead_time {} { variable nbits; return [expr {$nbits * [t tclk] + [t tlead]}] }
# The reset pulse's end.
proc dineg::reg::reset_end {} { return [expr {[t trst0] + [t trst] + [t tedge]}] }

# The sources SDI, SCLK, LOAD and RSTN for a list of loads {word tload}: each word shifted MSB
# first, its LOAD rising at tload; RSTN pulsed low at the start (the power-up reset). Returns the
# netlist lines.
proc dineg::reg::stimulus {loads} {
    set vdd [dineg::kit::design vdd]
    set tclk [t tclk]
    set sdi {}; set sclk {}; set load {}
    set tfree [reset_end]
    foreach l $loads {
        lassign $l w tl
        word_code $w
        set ts [expr {$tl - [lead_time]}]
        if {$ts < $tfree} { error "serial stimulus: word $w's load at [format %.3g $tl] s starts before the one before it (or the reset) ends" }
        set k 0
        foreach b [split $w ""] {
            set t0 [expr {$ts + $k * $tclk}]
            lappend sdi [list $t0 [expr {$b * $vdd}]]
            lappend sclk [list [expr {$t0 + $tclk / 2}] $vdd] [list [expr {$t0 + $tclk}] 0]
            incr k
        }
        lappend sdi [list [expr {$ts + $k * $tclk}] 0]
        lappend load [list $tl $vdd] [list [expr {$tl + [t tload]}] 0]
        set tfree [expr {$tl + [t tload] + [t tedge]}]
    }
    set o "* serial stimulus (tcl/reg.tcl): SCLK [format %g [expr {1e-6 / $tclk}]] MHz, SDI set on SCLK's falling edge, MSB first\n"
    foreach {n e v0} [list SDI $sdi 0 SCLK $sclk 0 LOAD $load 0] {
        append o "V$n $n 0 PWL([pwl $e $v0])\n"
    }
    append o "VRSTN RSTN 0 PWL([pwl [list [list [t trst0] 0] [list [expr {[t trst0] + [t trst]}] $vdd]] $vdd])\n"
    return $o
}

# The code the register presents on B0..B3: levels, a list of the four voltages; a level between
# the input thresholds of the DAC (mid-supply) counts as neither and is an error.
proc dineg::reg::readback {levels} {
    set vdd [dineg::kit::design vdd]
    set c 0
    foreach v $levels i {0 1 2 3} {
        if {$v > 0.9 * $vdd} { incr c [expr {1 << $i}] } elseif {$v > 0.1 * $vdd} {
            error "register output B$i sits at [format %.3f $v] V, neither low nor high"
        }
    }
    return $c
}

# Outputs that never moved: reads, the codes read back after each load, against the codes the
# words asked for. When the words asked for more than one code and every read is the same, the
# register did not run (a library that did not load, a model that never advances): an error.
proc dineg::reg::check_stuck {reads want words} {
    if {[llength [lsort -unique $want]] > 1 && [llength [lsort -unique $reads]] == 1} {
        error "co-simulation: the register's outputs stuck at [code_word [lindex $reads 0]] through [llength $words] loads ([join $words {, }]): the Verilog model did not run"
    }
}
