# Bound bench: the Verilog-A view driven to the rails and past them, its port currents held to
# what the transistors carry within the rails (issue 21: the model bounded by construction).
#   tclsh tcl/flow.tcl bound -view va -corner tt -temp 27 [-codes {0 1 8 15}] [-model mutant.va]
# Both views run the agreement bench's deck benches/ivsweep.spice (a DC sweep of vd = V1 - V2
# about a common mode): the transistors at the common modes of bound_rails, each over the vd that
# keeps both ports within 0..VDD (together they cover the square of V1, V2 with lines whose ends
# lie on its edges, where one gate is at a rail and the largest currents flow); the Verilog-A view
# at those of bound_past over vd = +-bound_vdmax, which drives each port 0.8 V past each rail. Per
# code c the transistors' peak is their largest |i1| or |i2| in the rails (code 0: code 1's, as
# the agreement bench holds code 0 against code 1's full scale), and the model's largest |i1| or
# |i2| anywhere must stay within 100 + agree_lslimit % of it (the large-signal tolerance the
# agreement bench holds the I-V to, tcl/bench_agree.tcl). Records (view va): bound_pct_c<c> (%),
# bound_pct (the worst code). Writes bound-<view>.dat (code v1 v2 i1 i2, one line per point) into
# runs/bound-va-<corner>-<temp>. Fails on a current beyond the bound, or on any sweep file missing
# or malformed.
# (The bench's own deck with V1 swept at a held V2, benches/edge.spice, left the transistor top
# with no operating point at ss -40 C, code 0, and every later sweep of the run failing with it.)

namespace eval dineg::bench {
    # the transistors' common modes (V), the Verilog-A view's, and its vd span (V peak)
    variable bound_rails {0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0}
    variable bound_past {0.2 0.6 1.0}
    variable bound_vdmax 2.0
}

proc dineg::bench::bound_defaults {} { return {codes {0 1 4 8 15}} }

# One sweep (agree_ports' dict, code -> {vds i1s i2s}) at common mode vcm -> dict code -> list of
# {v1 v2 i1 i2}.
proc dineg::bench::bound_points {ports vcm} {
    return [dict map {c cv} $ports {
        lassign $cv vs a1 a2
        lmap v $vs i1 $a1 i2 $a2 {list [expr {$vcm + $v / 2.0}] [expr {$vcm - $v / 2.0}] $i1 $i2}
    }]
}

# The largest |i1| or |i2| of each code's points (bound_points' dict) with both ports within lo..hi
# (V): dict code -> {A v1 v2}.
proc dineg::bench::bound_peak {pts lo hi} {
    set out {}
    dict for {c ps} $pts {
        set m -1.0; set at {}
        foreach p $ps {
            lassign $p v1 v2 i1 i2
            if {$v1 < $lo - 1e-9 || $v1 > $hi + 1e-9 || $v2 < $lo - 1e-9 || $v2 > $hi + 1e-9} continue
            foreach i [list $i1 $i2] {
                if {abs($i) > $m} { set m [expr {abs($i)}]; set at [list $v1 $v2] }
            }
        }
        if {$m < 0} { error "bound: code $c has no point within $lo..$hi V" }
        dict set out $c [concat $m $at]
    }
    return $out
}

# The verdict: tpk the transistors' peaks, mpk the model's (bound_peak's dicts), limit (%). Code
# 0 is held against code 1's peak when the run holds code 1. Returns {worst where pcts fails}:
# pcts dict code -> %, fails a list of texts.
proc dineg::bench::bound_check {tpk mpk limit} {
    set worst -1.0; set where ""; set pcts {}; set fails {}
    dict for {c m} $mpk {
        set ref [expr {$c == 0 && [dict exists $tpk 1] ? 1 : $c}]
        set t [lindex [dict get $tpk $ref] 0]
        if {$t <= 0} { error "bound: the transistors carry no current at code $ref" }
        lassign $m mi v1 v2
        set p [expr {$mi / $t * 100}]
        dict set pcts $c $p
        set at [format "code %d at V1 %+.2f V, V2 %+.2f V" $c $v1 $v2]
        if {$p > $worst} { set worst $p; set where $at }
        if {$p > $limit} { lappend fails [format "%s: %.1f %% of the transistors' largest in the rails (%.2f uA)" $at $p [expr {$t * 1e6}]] }
    }
    return [list $worst $where $pcts $fails]
}

proc dineg::bench::bound {argv} {
    variable bound_rails; variable bound_past; variable bound_vdmax; variable agree_lslimit; variable agree_lsstep
    set o [options [bound_defaults] $argv]
    if {[dict get $o view] ne "va"} { error "bound holds the Verilog-A view against the transistors: use -view va (got '[dict get $o view]')" }
    set cs [lsort -integer -unique [codes [dict get $o codes]]]
    if {0 in $cs && 1 ni $cs} { error "bound: code 0 is held against code 1: give code 1 too" }
    set vdd [dineg::kit::design vdd]
    set decks {}; set runs {}
    foreach vc $bound_rails {
        set vm [expr {2 * min($vc, $vdd - $vc)}]
        lappend decks [deck ivsweep [dict replace $o view sch variant bound[format %03.0f [expr {$vc * 100}]] norecord 1] \
            [dict create CODES $cs VDMAX [format %g $vm] VDSTEP $agree_lsstep VCM $vc]]
        lappend runs sch $vc
    }
    foreach vc $bound_past {
        lappend decks [deck ivsweep [dict replace $o variant bound[format %03.0f [expr {$vc * 100}]] norecord 1] \
            [dict create CODES $cs VDMAX $bound_vdmax VDSTEP $agree_lsstep VCM $vc]]
        lappend runs va $vc
    }
    set pts [dict create sch {} va {}]
    foreach text [dineg::hand::run_decks $decks 1] d $decks {v vc} $runs {
        dineg::sim::parse $text {} $d
        dict for {c ps} [bound_points [agree_ports [file dirname $d] $cs] $vc] {
            dict set pts $v $c [concat [expr {[dict exists $pts $v $c] ? [dict get $pts $v $c] : {}}] $ps]
        }
    }
    set tpk [bound_peak [dict get $pts sch] 0 $vdd]
    set mpk [bound_peak [dict get $pts va] -1e9 1e9]
    set limit [expr {100 + $agree_lslimit}]
    lassign [bound_check $tpk $mpk $limit] worst where pcts fails
    set dir [dineg::runs [tag bound $o]]
    file delete -force $dir; file mkdir $dir
    foreach v {sch va} {
        set fh [open [file join $dir bound-$v.dat.tmp] w]
        puts $fh "code v1 v2 i1 i2"
        dict for {c ps} [dict get $pts $v] { foreach p $ps { puts $fh [concat $c $p] } }
        close $fh
        file rename -force [file join $dir bound-$v.dat.tmp] [file join $dir bound-$v.dat]
    }
    set recs [list [list bound_pct $worst]]
    dict for {c p} $pcts { lappend recs [list bound_pct_c$c $p] }
    record bound $o $recs
    puts [format "Bound: the Verilog-A view with its ports to %g V past each rail against the transistors in 0..%g V, %s %s C (limit %g %%):" \
        [expr {max([tcl::mathfunc::max {*}$bound_past] + $bound_vdmax / 2 - $vdd, $bound_vdmax / 2 - [tcl::mathfunc::min {*}$bound_past])}] \
        $vdd [dict get $o corner] [dict get $o temp] $limit]
    dict for {c p} $pcts {
        set ref [expr {$c == 0 && [dict exists $tpk 1] ? 1 : $c}]
        lassign [dict get $tpk $ref] t tv1 tv2
        lassign [dict get $mpk $c] m mv1 mv2
        puts [format "  code %2d  transistors' largest %6.2f uA (code %d at V1 %.2f V2 %.2f)  model's %6.2f uA at V1 %+.2f V2 %+.2f: %5.1f %%" \
            $c [expr {$t * 1e6}] $ref $tv1 $tv2 [expr {$m * 1e6}] $mv1 $mv2 $p]
    }
    puts [format "  worst %.1f %% at %s; points: %s" $worst $where $dir]
    if {[llength $fails]} { error "bound: the Verilog-A view carries more than the transistors can ([dict get $o corner] [dict get $o temp] C): [join $fails {; }]" }
    return [dict create bound_pct $worst at $where]
}
