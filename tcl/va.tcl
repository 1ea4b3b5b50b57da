# va.tcl: the Verilog-A view (cells/negres_core/negres_core.va). Its parameters are fitted from
# the transistor op points (tcl/hand.tcl) by `make vaparams` into cells/negres_core/va_params.tsv,
# committed and frozen: a netlist change the model does not know about shows as disagreement.
# dineg::va::dut compiles the model with OpenVAF into a run folder and writes the .model card of
# one corner there (tcl/bench.tcl calls it for -view va).

namespace eval dineg::va {
    variable module negres_core_va
    # columns of va_params.tsv after corner and temp (the model's <name>_lo/_mid/_hi)
    variable cols {rbias ileak g0 p ic m k n cport cmir pmir}
    # the three temperatures the model interpolates between (C)
    variable temps {-40 27 125}
    # fit quality, informative only
    variable info {fit_r12_maxerr}
}

proc dineg::va::paramfile {} { return [dineg::path cells negres_core va_params.tsv] }

# Nelder-Mead simplex, a fixed number of iterations (deterministic: same start, same steps).
# f: command taking a parameter list; x0: start; step: initial simplex offsets per parameter.
proc dineg::va::simplex {f x0 step iters} {
    variable lastiters
    set n [llength $x0]
    set pts [list $x0]
    for {set i 0} {$i < $n} {incr i} {
        set x $x0; lset x $i [expr {[lindex $x $i] + [lindex $step $i]}]; lappend pts $x
    }
    set fs [lmap p $pts {{*}$f $p}]
    for {set it 0} {$it < $iters} {incr it} {
        set idx [lsort -real -indices $fs]
        set pts [lmap i $idx {lindex $pts $i}]; set fs [lmap i $idx {lindex $fs $i}]
        # converged: the simplex values agree to 1e-12 of the best (the count is only the cap)
        if {[lindex $fs end] - [lindex $fs 0] <= 1e-12 * abs([lindex $fs 0]) + 1e-16} break
        set c {}
        for {set j 0} {$j < $n} {incr j} {
            set s 0.0
            for {set i 0} {$i < $n} {incr i} { set s [expr {$s + [lindex $pts $i $j]}] }
            lappend c [expr {$s / $n}]
        }
        set w [lindex $pts end]; set fw [lindex $fs end]
        set xr [lmap a $c b $w {expr {2 * $a - $b}}]; set fr [{*}$f $xr]
        if {$fr < [lindex $fs 0]} {
            set xe [lmap a $c b $w {expr {3 * $a - 2 * $b}}]; set fe [{*}$f $xe]
            if {$fe < $fr} { lset pts end $xe; lset fs end $fe } else { lset pts end $xr; lset fs end $fr }
        } elseif {$fr < [lindex $fs end-1]} {
            lset pts end $xr; lset fs end $fr
        } else {
            set xc [lmap a $c b $w {expr {0.5 * ($a + $b)}}]; set fc [{*}$f $xc]
            if {$fc < $fw} { lset pts end $xc; lset fs end $fc } else {
                set b0 [lindex $pts 0]
                for {set i 1} {$i <= $n} {incr i} {
                    lset pts $i [lmap a $b0 b [lindex $pts $i] {expr {0.5 * ($a + $b)}}]
                    lset fs $i [{*}$f [lindex $pts $i]]
                }
            }
        }
    }
    set lastiters $it
    set i [lindex [lsort -real -indices $fs] 0]
    return [list [lindex $pts $i] [lindex $fs $i]]
}

# Capacitance of a gate (intrinsic and both overlaps) and of a drain (intrinsic, junction, overlap)
proc dineg::va::cgate {dv} { return [expr {[dict get $dv cgg] + [dict get $dv cgsol] + [dict get $dv cgdol]}] }
proc dineg::va::cdrain {dv} { return [expr {[dict get $dv cdd] + [dict get $dv cjd] + [dict get $dv cgdol]}] }

# The model's laws, in Tcl, for the fit (the same expressions as negres_core.va).
proc dineg::va::law_i0e {par i0} {
    set iref [dineg::kit::design ilsb]
    set i0c [expr {max($i0, 1e-18)}]
    dict with par {
        return [expr {max($ileak + $g0 * $i0c * pow($i0c / $iref, -$p) / pow(1 + pow($i0c / $ic, $m), 1.0 / $m), 1e-18)}]
    }
}
proc dineg::va::law_gm {par i0e ut} {
    dict with par {
        set is [expr {2 * $n * $n * $ut * $ut * $k}]
        return [expr {2 * $i0e / ($n * $ut * (1 + sqrt(1 + 4 * $i0e / $is)))}]
    }
}

# Objectives of the two fits (log errors, so every code weighs the same). The laws are written
# out here rather than through law_i0e/law_gm: the fit evaluates them some 10^5 times.
proc dineg::va::cost_i0e {data ileak x} {
    lassign $x lg0 p lic lm
    set g0 [expr {exp($lg0)}]; set ic [expr {exp($lic)}]; set m [expr {exp($lm)}]
    set iref [dineg::kit::design ilsb]
    set s 0.0
    foreach {i0 id g} $data {
        set s [expr {$s + log(($ileak + $g0 * $i0 * pow($i0 / $iref, -$p) / pow(1 + pow($i0 / $ic, $m), 1.0 / $m)) / $id) ** 2}]
    }
    return $s
}
proc dineg::va::cost_gm {i0es ut x} {
    lassign $x lk n
    if {$n < 0.5 || $n > 3} { return 1e9 }
    set is [expr {2 * $n * $n * $ut * $ut * exp($lk)}]
    set s 0.0
    foreach {i0e g} $i0es {
        set s [expr {$s + log(2 * $i0e / ($n * $ut * (1 + sqrt(1 + 4 * $i0e / $is))) / $g) ** 2}]
    }
    return $s
}

# Parameters of one (corner, temp) from its op points (dict code -> op point of hand::parse).
proc dineg::va::fit {ops temp} {
    variable lastiters
    set ilsb [dineg::kit::design ilsb]
    set ut [expr {1.380649e-23 * ($temp + 273.15) / 1.602176634e-19}]
    foreach c {0 8} { if {![dict exists $ops $c]} { error "va fit: the op points lack code $c" } }
    set par [dict create rbias [expr {[dict get $ops 8 vib] / (8 * $ilsb)}] \
        ileak [expr {max([dict get [dineg::hand::composite [dict get $ops 0]] id], 0.0)}]]
    set data {}
    dict for {c p} $ops {
        if {$c < 1} continue
        lappend data [expr {$c * $ilsb}] [dict get [dineg::hand::composite $p] id] [expr {abs([dict get $p g12])}]
    }
    if {[llength $data] < 18} { error "va fit: too few codes to fit ([expr {[llength $data] / 3}])" }
    # I0e law first (against the composite's op ID), then K and n against the simulated R12
    lassign [simplex [list dineg::va::cost_i0e $data [dict get $par ileak]] \
        [list 0.0 0.05 [expr {log(20e-6)}] 0.3] {0.2 0.05 0.5 0.3} 2500] x
    lassign $x lg0 p lic lm
    dict set par g0 [expr {exp($lg0)}]; dict set par p $p; dict set par ic [expr {exp($lic)}]; dict set par m [expr {exp($lm)}]
    set i0es {}
    foreach {i0 id g} $data { lappend i0es [law_i0e $par $i0] $g }
    lassign [simplex [list dineg::va::cost_gm $i0es $ut] [list [expr {log(400e-6)}] 1.2] {0.3 0.1} 1500] x
    dict set par k [expr {exp([lindex $x 0])}]; dict set par n [lindex $x 1]
    # capacitances at code 8: total gate = cgg + both overlaps; a drain = cdd + junction + overlap
    set d [dict get $ops 8 dev]
    dict set par cport [expr {[cgate [dict get $d M1]] + [cgate [dict get $d M5]] + [cgate [dict get $d M2]] \
        + [cgate [dict get $d M6]] + [cdrain [dict get $d M4]] + [cdrain [dict get $d M10]]}]
    dict set par cmir [expr {[cgate [dict get $d M9]] + [cgate [dict get $d M10]] + [dict get $d M9 cdd] + [dict get $d M9 cjd] \
        - [dict get $d M9 cgdol] + [cdrain [dict get $d M1]]}]
    dict set par pmir [expr {[dict get $d M9 gm] / sqrt([dict get $d M9 id])}]
    # how well the laws reproduce the simulated R12 (informative)
    set worst 0.0
    foreach {i0 id g} $data {
        set e [expr {([law_gm $par [law_i0e $par $i0] $ut] / $g - 1) * 100}]
        if {abs($e) > abs($worst)} { set worst $e }
    }
    dict set par fit_r12_maxerr $worst
    return $par
}

# Read va_params.tsv: dict corner -> temp -> params. Any malformed line is an error naming it.
proc dineg::va::params {{file ""}} {
    variable cols; variable temps; variable info
    if {$file eq ""} { set file [paramfile] }
    if {![file readable $file]} { error "va view: parameter file $file is missing (run 'make vaparams')" }
    set fh [open $file]; set lines [split [read $fh] \n]; close $fh
    set head [concat corner temp $cols $info]
    set out {}; set n 0; set seen 0
    foreach l $lines {
        incr n
        if {[string trim $l] eq "" || [string index $l 0] eq "#"} continue
        set f [split $l \t]
        if {!$seen} {
            if {$f ne $head} { error "$file:$n: header '[join $f { }]' is not '[join $head { }]'" }
            set seen 1; continue
        }
        if {[llength $f] != [llength $head]} { error "$file:$n: [llength $f] fields, expected [llength $head]" }
        set r {}
        foreach k $head v $f {
            if {$k ni {corner} && ![string is double -strict $v]} { error "$file:$n: $k '$v' is not a number" }
            dict set r $k $v
        }
        dict set out [dict get $r corner] [expr {[dict get $r temp]}] $r
    }
    dict for {c byt} $out {
        foreach t $temps {
            if {![dict exists $byt [expr {$t}]]} { error "$file: corner $c has no row at $t C" }
        }
    }
    return $out
}

# The .model card of one corner.
proc dineg::va::card {corner {file ""}} {
    variable cols; variable temps; variable module
    set all [params $file]
    if {![dict exists $all $corner]} {
        error "va view: unknown corner '$corner' (the Verilog-A parameters in [expr {$file eq "" ? [paramfile] : $file}] cover [join [dict keys $all] {, }])"
    }
    set kv [list t_lo=[lindex $temps 0] t_mid=[lindex $temps 1] t_hi=[lindex $temps 2]]
    foreach k $cols {
        foreach t $temps sfx {lo mid hi} { lappend kv ${k}_$sfx=[dict get $all $corner [expr {$t}] $k] }
    }
    set o ".model nrva_$corner $module"
    foreach x $kv { append o "\n+ $x" }
    return $o\n
}

# The va view for a bench: compile into rundir, write the card, return
# {include .. dut .. spiceinit ..}.
proc dineg::va::dut {rundir corner {file ""}} {
    set card [card $corner $file]
    set ovaf [dineg::kit::tool openvaf]
    set src [dineg::path cells negres_core negres_core.va]
    if {![file readable $src]} { error "va view: $src is missing" }
    set rundir [file normalize $rundir]
    file mkdir $rundir
    set osdi [file join $rundir negres_core_va.osdi]
    if {[catch {exec $ovaf $src -o $osdi 2>@1} out] || ![file exists $osdi]} {
        error "openvaf failed to compile $src: [string trim $out]"
    }
    set mod [file join $rundir negres_core_va.mod]
    set fh [open $mod w]; puts -nonewline $fh $card; close $fh
    return [dict create include ".include $mod" dut "Ndut V1 V2 IB VDD 0 nrva_$corner" spiceinit "osdi $osdi"]
}

namespace eval dineg::step {}

# tclsh tcl/flow.tcl vaparams ?-out cells/negres_core/va_params.tsv?
proc dineg::step::vaparams {argv} {
    set o [dineg::flow::opts $argv [dict create out [dineg::va::paramfile] corners [dineg::kit::corner_names]]]
    set cols $dineg::va::cols
    set pts {}
    foreach c [dict get $o corners] { foreach t $dineg::va::temps { lappend pts [list $c $t] } }
    set t0 [clock milliseconds]
    set ops [dineg::hand::ops $pts {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}]
    set lines {
        "# Verilog-A parameters of negres_core_va, one row per corner x temperature. Written by"
        "# `make vaparams` (tcl/va.tcl, dineg::step::vaparams) from the transistor op points of"
        "# benches/op.spice (codes 0-15, I0 = code x 1.5 uA, Vcm 0.6 V); never edited by hand."
        "# rbias: V(IBIAS)/I0 at code 8. ileak: composite current at code 0. g0 p ic m: the tail law"
        "# I0e = ileak + g0 I0 (I0/1.5uA)^-p / (1+(I0/ic)^m)^(1/m), fitted to the composite op ID."
        "# k n: EKV gm = 2 I0e/(n UT (1+sqrt(1+4 I0e/(2 n^2 UT^2 k)))), fitted to the simulated R12."
        "# cport cmir: port and mirror-node capacitance at code 8 (F); pmir = gm9/sqrt(ID9) at code 8."
        "# fit_r12_maxerr: worst R12 error of the laws over codes 1-15 (%), for information."
    }
    lappend lines [join [concat corner temp $cols $dineg::va::info] \t]
    foreach pt $pts {
        lassign $pt c t
        set par [dineg::va::fit [dict get $ops $pt] $t]
        set row [list $c $t]
        foreach k [concat $cols $dineg::va::info] { lappend row [format %.6g [dict get $par $k]] }
        lappend lines [join $row \t]
        puts [format "%-3s %4s C: K %.1f uA/V^2 n %.3f ileak %.3g A, I0e law g0 %.3f p %.3f ic %.3g m %.2f, cport %.1f fF, R12 fit within %+.2f %%" \
            $c $t [expr {[dict get $par k] * 1e6}] [dict get $par n] [dict get $par ileak] [dict get $par g0] \
            [dict get $par p] [dict get $par ic] [dict get $par m] [expr {[dict get $par cport] * 1e15}] [dict get $par fit_r12_maxerr]]
    }
    set f [dict get $o out]
    set fh [open $f.tmp w]; puts $fh [join $lines \n]; close $fh
    file rename -force $f.tmp $f
    puts [format "vaparams: %d points in %.1f s -> %s" [llength $pts] [expr {([clock milliseconds] - $t0) / 1000.0}] $f]
}
