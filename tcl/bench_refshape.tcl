# Reference-shape bench: the normalised temperature shapes of the bias reference's currents
# (Release 2: npn13G2 delta-Vbe cell with rppd resistors), simulated from the kit's models,
# for the I0 law of tcl/law.tcl and the test that holds its closed forms.
#   tclsh tcl/flow.tcl refshape -corner tt|ss|ff|sf|fs
# The corner picks the HBT and RES sections of the project corner (kit.tcl: tt hbt_typ/res_typ,
# ss hbt_wcs/res_wcs, ff hbt_bcs/res_bcs; the MOS section is not used). One DC sweep of the
# temperature over -40..125 C by 1 K. Writes shapes.dat in runs/refshape-sch-<corner>-27:
#   T_C  PTAT  CTAT  Vbe  dVbe  R1/R1(27)  Iptat  Ictat
# PTAT = Iptat(T)/Iptat(27) = [dVbe/R1](T) normalised, CTAT = Ictat(T)/Ictat(27) = [Vbe/R2](T)
# normalised. It records no figure (no spec row reads it); it prints the fitted constants
# beside tcl/law.tcl's and returns them.

namespace eval dineg::bench {}

proc dineg::bench::refshape_defaults {} {
    return {view sch corner tt temp 27 ratio 8 l1 70u l2 840u}
}

# Least-squares quadratic y = c0 + c1 x + c2 x^2 -> {c0 c1 c2}
proc dineg::bench::polyfit2 {xs ys} {
    for {set k 0} {$k <= 4} {incr k} { set s($k) 0.0 }
    for {set k 0} {$k <= 2} {incr k} { set t($k) 0.0 }
    foreach x $xs y $ys {
        for {set k 0} {$k <= 4} {incr k} { set s($k) [expr {$s($k) + $x ** $k}] }
        for {set k 0} {$k <= 2} {incr k} { set t($k) [expr {$t($k) + $y * $x ** $k}] }
    }
    set m [list [list $s(0) $s(1) $s(2) $t(0)] [list $s(1) $s(2) $s(3) $t(1)] [list $s(2) $s(3) $s(4) $t(2)]]
    for {set i 0} {$i < 3} {incr i} {
        for {set j [expr {$i + 1}]} {$j < 3} {incr j} {
            set f [expr {[lindex $m $j $i] / [lindex $m $i $i]}]
            for {set k $i} {$k < 4} {incr k} { lset m $j $k [expr {[lindex $m $j $k] - $f * [lindex $m $i $k]}] }
        }
    }
    set c {0 0 0}
    for {set i 2} {$i >= 0} {incr i -1} {
        set v [lindex $m $i 3]
        for {set k [expr {$i + 1}]} {$k < 3} {incr k} { set v [expr {$v - [lindex $m $i $k] * [lindex $c $k]}] }
        lset c $i [expr {$v / [lindex $m $i $i]}]
    }
    return $c
}

proc dineg::bench::refshape {argv} {
    set o [dineg::flow::opts $argv [refshape_defaults]]
    if {[dict get $o view] ne "sch"} { error "refshape: view '[dict get $o view]': the reference has a schematic view only (sch)" }
    if {[dict get $o temp] != 27} { error "refshape: -temp '[dict get $o temp]': the shapes are normalised at 27 C only" }
    set corner [dict get $o corner]
    dineg::kit::corner_libs $corner
    set r [dict get $o ratio]
    if {![string is integer -strict $r] || $r < 2 || $r > 64} { error "refshape: emitter-area ratio -ratio '$r' is not an integer in 2..64" }
    foreach k {l1 l2} {
        if {![regexp {^([0-9]*\.?[0-9]+)u$} [dict get $o $k] -> v] || $v < 1 || $v > 5000} {
            error "refshape: rppd length -$k '[dict get $o $k]' is not a length in 1u..5000u"
        }
    }
    # the HBT and RES sections of the project corner
    set secs [dict get $dineg::kit::corners $corner]
    set libs ""
    foreach fam {hbt res} {
        append libs ".lib [dict get $dineg::kit::libfiles $fam] [dict get $secs $fam]\n"
    }
    set rundir [dineg::runs refshape-sch-$corner-27]
    set deck [dineg::sim::deck $rundir [dineg::path benches refshape.spice] [dict create CORNERLIBS $libs \
        RATIO $r L1 [dict get $o l1] L2 [dict get $o l2] TMIN -40 TMAX 125 TSTEP 1 OUT shapes.raw]]
    dineg::sim::parse [dineg::sim::run $deck] {} $deck
    # the sweep's table: temp-sweep iptat vbe dvbe ictat r1 vab
    set raw [file join $rundir shapes.raw]
    if {![file readable $raw]} { error "refshape: $raw was not written (log: $rundir/ngspice.log)" }
    set fh [open $raw]; set lines [split [string trim [read $fh]] \n]; close $fh
    set rows {}
    foreach l [lrange $lines 1 end] {
        set v [regexp -all -inline {\S+} $l]
        if {[llength $v] != 7} { error "refshape: $raw: expected 7 columns, got '$l'" }
        foreach x $v { if {![string is double -strict $x] || [regexp -nocase {nan|inf} $x]} { error "refshape: $raw: '$x' is not a number" } }
        lassign $v t ip vbe dv ic r1 vab
        # the ideal loop must have settled on the PTAT state, not on zero current
        if {$ip < 0.2e-6 || $ip > 20e-6 || $ic <= 0 || abs($vab) > 1e-4} {
            error "refshape: the delta-Vbe loop is not settled at $t C (Iptat $ip A, V(A)-V(B) $vab V; log: $rundir/ngspice.log)"
        }
        lappend rows [list [expr {round($t)}] $ip $vbe $dv $ic $r1]
    }
    set n27 [lsearch -index 0 -exact $rows 27]
    if {[llength $rows] != 166 || $n27 < 0} { error "refshape: $raw holds [llength $rows] temperatures, not -40..125 by 1 K" }
    lassign [lindex $rows $n27] - ip0 vbe0 dv0 ic0 r0
    set out {}; set xs {}; set vbes {}; set rns {}; set dts {}
    foreach row $rows {
        lassign $row t ip vbe dv ic r1
        set x [expr {$t - 27.0}]
        lappend out [list $t [expr {$ip / $ip0}] [expr {$ic / $ic0}] $vbe $dv [expr {$r1 / $r0}] $ip $ic]
        lappend xs $x; lappend vbes $vbe; lappend rns [expr {$r1 / $r0}]
        lappend dts [expr {$dv / $dv0 / (($t + 273.15) / $dineg::law::t0k)}]
    }
    set fh [open [file join $rundir shapes.dat] w]
    puts $fh "# reference shapes, $corner ([dict get $secs hbt], [dict get $secs res]), npn13G2 ratio $r, R1 rppd 0.5u x [dict get $o l1], R2 rppd 0.5u x [dict get $o l2]"
    puts $fh "# T_C PTAT CTAT Vbe dVbe R1/R1(27) Iptat Ictat"
    foreach row $out { puts $fh [join $row " "] }
    close $fh
    # fitted constants, beside the closed forms' (tcl/law.tcl)
    lassign [polyfit2 $xs $vbes] - s1 s2
    lassign [polyfit2 $xs $rns] - tc1 tc2
    lassign [polyfit2 $xs $dts] - d1 -
    set fit [dict create vbe0 $vbe0 vbe_s1 $s1 vbe_s2 $s2 dvbe0 $dv0 dvbe_tc1 $d1 rtc1 $tc1 rtc2 $tc2 \
        r1 $r0 iptat0 $ip0 ictat0 $ic0]
    puts "reference shapes $corner ([dict get $secs hbt], [dict get $secs res]), npn13G2 1:$r, -40..125 C (shapes.dat in $rundir):"
    puts [format "  Iptat(27) %.4f uA (R1 %.2f kohm), Ictat(27) %.4f uA; dVbe(27) %.3f mV" [expr {$ip0 * 1e6}] [expr {$r0 / 1e3}] [expr {$ic0 * 1e6}] [expr {$dv0 * 1e3}]]
    foreach {k unit scale} {vbe0 V 1 vbe_s1 mV/K 1e3 vbe_s2 uV/K^2 1e6 dvbe_tc1 ppm/K 1e6 rtc1 ppm/K 1e6 rtc2 ppm/K^2 1e6} {
        puts [format "  %-9s %10.5f %-7s law.tcl %10.5f" $k [expr {[dict get $fit $k] * $scale}] $unit [expr {[set dineg::law::$k] * $scale}]]
    }
    set wp 0; set wc 0
    foreach row $out {
        lassign $row t p c
        set ep [expr {$p - [dineg::law::ptat $t]}]; set ec [expr {$c - [dineg::law::ctat $t]}]
        if {abs($ep) > abs($wp)} { set wp $ep }
        if {abs($ec) > abs($wc)} { set wc $ec }
    }
    puts [format "  PTAT(-40) %.5f PTAT(125) %.5f CTAT(-40) %.5f CTAT(125) %.5f; closed forms off by at most %+.2e (PTAT) %+.2e (CTAT)" \
        [lindex $out 0 1] [lindex $out end 1] [lindex $out 0 2] [lindex $out end 2] $wp $wc]
    return [dict create fit $fit shapes $out]
}
