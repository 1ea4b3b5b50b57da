# lvs.tcl: the kit's KLayout LVS (run_lvs.py) against the cell's CDL, which tcl/netlist.tcl
# expands from the same schematic netlist the simulator reads. The outcome is read from the
# log and the .lvsdb (run_lvs.py exits 0 on a mismatch).

namespace eval dineg::lvs {}

proc dineg::lvs::run {gds cdl topcell dir} {
    if {![file readable $gds]} { error "LVS: layout '$gds' not found (run 'make layout' first)" }
    if {![file readable $cdl]} { error "LVS: netlist '$cdl' not found" }
    set py [dineg::kit::tool python]
    set deck [dineg::kit::path libs.tech/klayout/tech/lvs/run_lvs.py]
    set t0 [clock milliseconds]
    file delete -force $dir; file mkdir $dir
    catch {exec $py $deck --layout=[file normalize $gds] --netlist=[file normalize $cdl] \
               --topcell=$topcell --run_dir=[file normalize $dir] 2>@1} out
    set fh [open [file join $dir lvs.log] w]; puts $fh $out; close $fh
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    set db [glob -nocomplain -directory $dir *.lvsdb]
    if {![llength $db]} { error "LVS: no .lvsdb written in $dir (see lvs.log)" }
    # The summary's outcome must be PASS with no errors, and the extracted layout netlist must
    # carry the cell's pins by name (a lost or merged pin is a mismatch even where the deck is lenient).
    set match [expr {[regexp {Outcome\s*\|\s*Comparison mode: PASS} $out]
                     && [regexp {\|\s*Errors\s*\|\s*0\s*\|} $out]}]
    set why ""
    if {[regexp {Outcome\s*\|\s*([^|]*?)\s*\|} $out -> outcome]} { set why $outcome } else { set why "no outcome line" }
    set cir [glob -nocomplain -directory $dir *_extracted.cir]
    set lpins {}
    if {[llength $cir]} {
        set fh [open [lindex $cir 0]]; set x [read $fh]; close $fh
        if {[regexp -nocase -line "^\\.SUBCKT\\s+$topcell\\s+(.*)$" $x -> lpins]} { set lpins [lsort $lpins] }
    }
    if {$lpins ne [lsort {V1 V2 IBIAS VDD VSS}]} {
        set match 0
        append why "; layout pins '$lpins'"
    }
    return [dict create match $match seconds $secs lvsdb [lindex $db 0] why $why]
}
