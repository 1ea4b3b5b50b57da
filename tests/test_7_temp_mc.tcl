# Temperature drift and mismatch Monte Carlo: each figure checked against another bench or a
# hand estimate, each gate just past its limit, and bad input stopped before any record.

# Helpers of this file only: a whitespace table file without its # lines, and a meas record.
proc t7_table {file} {
    set fh [open $file]; set rows {}
    foreach l [split [read $fh] \n] {
        if {[string trim $l] eq "" || [string index $l 0] eq "#"} continue
        lappend rows [regexp -all -inline {\S+} $l]
    }
    close $fh
    return $rows
}
proc t7_header {file} {
    set fh [open $file]; set x [read $fh]; close $fh
    regexp -line {^# T_C (.*)$} $x -> h
    return $h
}
# The design alpha as the bench names it (a=<alpha>), and the column of a law name in drift.dat.
proc t7_adesign {} { return a=[format %.6g [dineg::kit::design alpha]] }
proc t7_col {laws name file} {
    set i [lsearch -exact $laws $name]
    if {$i < 0} { error "$file has no column '$name' ($laws)" }
    return [expr {$i + 1}]
}
# The drift computed here, independently of the bench's procs: signed value of largest |.|.
proc t7_worst {rs ref} {
    set w 0.0
    foreach r $rs {
        set d [expr {(double($r) / $ref - 1) * 100}]
        if {abs($d) > abs($w)} { set w $d }
    }
    return $w
}

# First, so that no earlier run can hide a record a bad input left behind.
test temp_mc_bad_input {
    fails {seed count -n '0'} mc -n 0
    fails {seed count -n 'abc'} mc -n abc
    fails {mc: -chunks '3' is not an integer in 0..2} mc -n 2 -chunks 3
    fails {unknown corner 'zz'} mc -corner zz
    fails {unknown corner 'zz'} temp -corner zz
    fails {code '16' is out of range} temp -code 16
    fails {reference temperature 30 C} temp -temp 30
    # the alpha grid and the law (the core alone): a bad grid, or a law that drives I0 to zero
    # inside -40..125 C; on the top cell the law is the reference's and a grid is refused
    fails {-amin 'x' is not a number} temp -amin x -dut core
    fails {-astep 0.001 over -1..3 gives 4001 laws} temp -astep 0.001 -dut core
    fails {-amax -1 is below -amin 3} temp -amin 3 -amax -1 -dut core
    fails {I0 law 'mix:-2' gives a current of .* at 125 C: not positive} temp -amin -2 -dut core
    fails {I0 law 'bogus' is not understood} temp -law bogus -dut core
    fails {alpha grid .* core alone} temp -amin 0
    fails {-law 'pow:0' sets an ideal I0 for the core alone} temp -law pow:0
    check {![llength [glob -nocomplain [R meas mc-*] [R meas temp-*] [R meas-laws temp-*] [R meas-core temp-*]]]} \
        "a bad input left a record: [glob -nocomplain [R meas *] [R meas-laws *] [R meas-core *]]"
    # a seed whose crossing lies outside the sweep is named, and the run records nothing (the
    # quad core's offsets, sigma about 2 mV, mostly fit inside +-3 mV: the sweep is 2.1 mV)
    fails {no zero crossing .* for seed\(s\) [0-9]} mc -n 10 -vdmax 0.0021
    check {![llength [glob -nocomplain [R meas mc-*]]]} "a failed Monte Carlo left a record"
    return "-n 0, -n abc, -chunks 3 of 2 seeds, -corner zz, -code 16, -temp 30, -amin x, -astep 0.001, -amin 3 -amax -1, -amin -2 (I0 < 0 at 125 C), -law bogus and a seed without a crossing refused, no record"
}

test temp_gates_and_drift_pick {
    dineg::spec::load [dineg::path spec spec.tsv]
    foreach {id v want} {r12_drift 10.01 0 r12_drift -10.01 0 r12_drift 9.99 1 r12_drift -9.99 1
                         zc_offset 5.01 0 zc_offset 4.99 1} {
        check {[dineg::spec::hold $id $v] == $want} "spec row $id holds $v as [dineg::spec::hold $id $v], expected $want"
    }
    # -12 % at -40 C outweighs +8 % at 125 C, whichever end comes first; whole numbers as
    # ngspice prints them (-11499) must not divide as integers
    set w [dineg::bench::worst_drift {88 95 100 104 108} 100]
    check {abs($w + 12.0) < 1e-9} "worst drift of a -12 %/+8 % list is $w, not -12"
    set w [dineg::bench::worst_drift {108.0 100.0 88.0} 100.0]
    check {abs($w + 12.0) < 1e-9} "worst drift of a reversed list is $w, not -12"
    set w [dineg::bench::worst_drift {-9655 -11499 -10200} -11499]
    check {abs($w - (9655.0 / 11499 - 1) * 100) < 1e-9} "worst drift of whole negative R12 values is $w, not [expr {(9655.0 / 11499 - 1) * 100}]"
    return "r12_drift +-10.01 fail, +-9.99 pass; zc_offset 5.01 fails, 4.99 passes; drift pick -12 not +8"
}

test temp_sweep_against_iv {
    set t0 [clock milliseconds]
    set corners {tt ss ff sf fs}
    # the core alone under ideal I0 laws (the comparison the design alpha was drawn from)
    set out [ok sweep -bench temp -views sch -corners $corners -temps 27 -args {-dut core}]
    set ts [expr {([clock milliseconds] - $t0) / 1000.0}]
    regexp {sweep temp: [^\n]*} $out sweepline
    set ad [t7_adesign]
    # R12 from the I-V bench at the same corners and temperatures, at a constant I0 (pow:0) and
    # under the design law (the core alone: runs/meas-core, never the spec's)
    set ivr {}
    foreach law {pow:0 ref} lname [list n=0 $ad] {
        ok sweep -bench iv -views sch -corners $corners -temps {-40 27 125} -args [list -law $law -dut core]
        foreach c $corners { foreach t {-40 27 125} {
            set f [dineg::bench::measfile iv [dict create view sch corner $c temp $t law $law dut core]]
            check {[string match [expr {$law eq "ref" ? "*/meas-core/*" : "*/meas-laws/*"}] $f]} "iv under law $law is filed as $f"
            dict set ivr $lname $c $t [meas_value $f r12_c8]
        } }
    }
    set rep {}; set worstdev 0; set wdat ""
    set spec {}
    foreach c $corners {
        set f [R temp-sch-$c-27-core drift.dat]
        set laws [t7_header $f]
        set rows [t7_table $f]
        set temps [lmap r $rows { lindex $r 0 }]
        check {[llength $temps] >= 8 && [lindex [lsort -real $temps] 0] == -40 && [lindex [lsort -real $temps] end] == 125} \
            "$c: drift.dat covers '$temps', not >= 8 points over -40..125"
        set ref [lsearch -exact $temps 27]
        foreach lname [list n=0 $ad] {
            set col [t7_col $laws $lname $f]
            foreach t {-40 27 125} {
                set rt [lindex $rows [lsearch -exact $temps $t] $col]
                set ri [dict get $ivr $lname $c $t]
                set dev [expr {(double($rt) / $ri - 1) * 100}]
                check {abs($dev) <= 0.5} "$c $t C $lname: temp bench R12 $rt against iv bench $ri ([format %+.3f $dev] %)"
                if {abs($dev) >= abs($worstdev)} { set worstdev $dev; set wdat "$c $t C $lname" }
            }
        }
        # mobility falls with temperature: at a constant I0, |R12| grows at every step
        set c0 [t7_col $laws n=0 $f]
        set prev 0
        foreach r $rows {
            set a [expr {abs([lindex $r $c0])}]
            check {$a > $prev} "$c: |R12| at n=0 does not grow with temperature at [lindex $r 0] C ($a after $prev)"
            set prev $a
        }
        # the records against a drift computed here from drift.dat
        set m [R meas-core temp-sch-$c-27-core.tsv]
        foreach lname [list n=0 a=1 $ad] id {r12_drift_n0 r12_drift_a1 r12_drift} {
            set col [t7_col $laws $lname $f]
            set rs [lmap r $rows { lindex $r $col }]
            set mine [t7_worst $rs [lindex $rs $ref]]
            set rec [meas_value $m $id]
            check {abs($mine - $rec) < 1e-3} "$c $lname: recorded $id $rec, computed here $mine"
            dict set spec $c $lname $rec
        }
        set fh [open $m]; set mx [read $fh]; close $fh
        check {[regexp -line "^r12_drift\t\\S+\tsch\t$c\t-40\\.\\.125\$" $mx]} "$c: r12_drift not recorded for sch $c over -40..125:\n$mx"
        # best alpha: no worse than any named law, and the minimum (not the maximum) of the grid
        set ab [meas_value $m abest]; set db [meas_value $m r12_drift_best]
        foreach lname [list n=0 a=1 $ad] {
            check {abs($db) <= abs([dict get $spec $c $lname]) + 1e-9} "$c: drift at abest=$ab ($db) is worse than at $lname ([dict get $spec $c $lname])"
        }
        set grid [t7_table [R temp-sch-$c-27-core drift_grid.dat]]
        set absg [lmap g $grid { expr {abs([lindex $g 1])} }]
        check {abs(abs($db) - [tcl::mathfunc::min {*}$absg]) < 1e-3} "$c: |drift| at abest $db is not the grid's minimum [tcl::mathfunc::min {*}$absg]"
        check {[llength $grid] >= 41 && [lindex $grid 0 0] <= -1 && [lindex $grid end 0] >= 3} "$c: alpha grid is not -1..3 by 0.1 or finer"
        # the design law: compensation beats the constant I0 and pure PTAT, stays inside the row's
        # 10 %, and within 4 points of the best alpha's drift. The design target was +-8 % until
        # issue 13: the core in its forward-biased well drifts +8.3..+9.5 % at alpha 1.2 (best
        # alpha 1.35, +5.5..+6.3 %), and alpha stays 1.2 because the cold THD needs the cold current
        # a higher alpha takes away (cells/negres_core/ilaw.md, issue 13); a redrawn core whose law
        # falls further behind must re-derive alpha
        set dd [dict get $spec $c $ad]
        check {abs($dd) < abs([dict get $spec $c n=0]) && abs($dd) < abs([dict get $spec $c a=1])} \
            "$c: design-law drift $dd is no better than constant I0 ([dict get $spec $c n=0]) or pure PTAT ([dict get $spec $c a=1])"
        check {abs($dd) <= 10.0 && abs($dd) - abs($db) <= 4.0} "$c: drift under the design law ($ad) is [format %+.2f $dd] % against [format %+.2f $db] % at the best alpha $ab: outside the 10 % row or 4 points behind the best law: re-derive alpha (cells/negres_core/ilaw.md)"
        lappend rep [format "%s: const I0 %+.2f  PTAT %+.2f  design %s %+.2f  best a=%s %+.2f %%" $c \
            [dict get $spec $c n=0] [dict get $spec $c a=1] $ad $dd $ab $db]
    }
    set wc ""; set wv 0
    dict for {c d} $spec { if {abs([dict get $d $ad]) >= abs($wv)} { set wv [dict get $d $ad]; set wc $c } }
    lappend rep [format "worst r12_drift (%s) %+.2f %% at %s; temp bench vs iv worst %+.3f %% (%s); %s" $ad $wv $wc $worstdev $wdat $sweepline]
    return [join $rep \n]
}

# The I0 law's closed forms (tcl/law.tcl) against the reference shapes simulated from the kit's
# npn13G2 and rppd models (refshape bench). At tt, the corner whose sections the constants come
# from, they must agree to 0.1 % over -40..125 C; a factor 2 in any constant (or a swapped sign)
# moves them by more, which the test shows by planting each. At ss and ff (hbt/res wcs, bcs)
# the spread of the shapes stays within 0.5 %.
proc t7_shapes {corner} {
    ok refshape -corner $corner
    set rows [t7_table [R refshape-sch-$corner-27 shapes.dat]]
    check {[llength $rows] == 166} "$corner: shapes.dat holds [llength $rows] temperatures, not 166"
    return $rows
}
proc t7_shape_err {rows} {
    set w 0.0
    foreach r $rows {
        lassign $r t p c
        foreach e [list [expr {$p - [dineg::law::ptat $t]}] [expr {$c - [dineg::law::ctat $t]}]] {
            if {abs($e) > abs($w)} { set w $e }
        }
    }
    return $w
}
test law_closed_forms_against_kit {
    set rows [t7_shapes tt]
    # the simulated shapes by themselves: normalised at 27 C, PTAT rising, CTAT falling, and
    # dVbe near nf kT/q ln 8 (nf = 1.018 in the kit's npn13G2 card)
    set r27 [lindex $rows [lsearch -index 0 -exact $rows 27]]
    check {abs([lindex $r27 1] - 1) < 1e-12 && abs([lindex $r27 2] - 1) < 1e-12} "shapes are not 1 at 27 C: $r27"
    set pp 0; set pc 9
    foreach r $rows {
        check {[lindex $r 1] > $pp && [lindex $r 2] < $pc} "PTAT not rising or CTAT not falling at [lindex $r 0] C"
        set pp [lindex $r 1]; set pc [lindex $r 2]
    }
    set dv0 [expr {1.018 * 1.380649e-23 * 300.15 / 1.602176634e-19 * log(8)}]
    check {abs([lindex $r27 4] / $dv0 - 1) < 0.01} "dVbe(27 C) [lindex $r27 4] V, nf kT/q ln 8 = $dv0 V"
    # the closed forms
    set e [t7_shape_err $rows]
    check {abs($e) <= 1e-3} "tt: closed forms PTAT/CTAT off the simulated shapes by [format %+.2e $e] (limit 1e-3)"
    # each constant planted wrong: the same check must see it
    set caught {}
    foreach {v how} {rtc1 {* 2} rtc2 {* 2} vbe_s1 {* 2} vbe_s2 {* 2} dvbe_tc1 {* 2} rtc1 {* -1} vbe_s1 {* -1} dvbe_tc1 {* -1} vbe0 {* 2}} {
        set keep [set dineg::law::$v]
        set dineg::law::$v [expr "$keep $how"]
        set ep [t7_shape_err $rows]
        set dineg::law::$v $keep
        check {abs($ep) > 1e-3} "$v [join $how {}] moves the closed forms by [format %.2e $ep] only: the check would miss it"
        lappend caught "$v[join $how {}] [format %.1e $ep]"
    }
    # the other kit corners
    set spread {}
    foreach c {ss ff} {
        set ec [t7_shape_err [t7_shapes $c]]
        check {abs($ec) <= 5e-3} "$c: simulated shapes [format %+.2e $ec] off the tt closed forms (limit 5e-3)"
        lappend spread "$c [format %+.1e $ec]"
    }
    # the I-V bench's I0 under the design law, at -40 and 125 C, against the law rebuilt here
    # from the simulated shapes (not from law.tcl)
    set a [dineg::kit::design alpha]
    # codes 1 8 15 (the I-V bench's own set), so the records the spec check reads stay whole
    foreach t {-40 125} {
        ok iv -temp $t -codes {1 8 15} -dut core
        set fh [open [R iv-sch-tt-$t-core iv.sp]]; set deck [read $fh]; close $fh
        check {[regexp {let i0x=\$c\*(\S+)\s+alter IB dc=\$&i0x} $deck -> il]} "iv deck at $t C has no I0 line"
        set r [lindex $rows [lsearch -index 0 -exact $rows $t]]
        set want [expr {[dineg::kit::design ilsb] * ($a * [lindex $r 1] + (1 - $a) * [lindex $r 2])}]
        check {abs($il / $want - 1) < 1e-3} "iv at $t C: I_LSB $il, the simulated shapes under alpha $a give $want"
    }
    return [format "tt: closed forms within %+.2e of the simulated shapes; planted faults seen: %s; corner spread %s; iv I_LSB at -40/125 C = simulated mix" \
        $e [join $caught {, }] [join $spread {, }]]
}

# Pelgrom estimate of the zero-crossing sigma of the quad core from the kit's mismatch parameters
# and an op point at the origin (code 8, tt, 27 C, I0 drawn out of IBIAS as the benches draw it).
# Each device k has an error current at fixed terminal voltages,
#   sigma(e_k)^2 = gm^2 sigma(dVT)^2 + I^2 (sigma(factuo)^2 + (sigma(dW)/W)^2 + (sigma(dL)/L)^2),
#   sigma(dVT) = A_VT / sqrt(W L m), sigma(factuo) = A_u / sqrt(W L m) (W, L in um),
# all independent, so sigma(zc)^2 = sum (t_k sigma(e_k) / G)^2: t_k the part of e_k that reaches
# id = (i1 - i2)/2 at vd = 0, G = -d id/d vd the quad's slope there.
# A self-cascode composite (top t over bottom b) passes the top's error through the bottom's gds
# and the bottom's through the top's source conductance G_t = gm_t + gmb_t: weights
# gds_b/(G_t + gds_b) and G_t/(G_t + gds_b). The same weights give its gate transconductance
# gm_c = (gm_b G_t + gm_t gds_b)/(G_t + gds_b), its source transconductance (source and body of
# the bottom moving) gms_c = (gm_b + gmb_b + gds_b) G_t/(G_t + gds_b) and its output
# conductance g_o = gds_t gds_b/(G_t + gds_b).
# The paths, with i1 = I4 - I10 into V1, i2 = I2 - I12 into V2, I10 = I1 and I12 = I3 mirrored:
#  - cross composites C1..C4: each error enters i1 or i2 once, directly (C2, C4) or through its
#    PMOS mirror (C1, C3; gain gm_out/gm_diode): t = 1/2 (times the gain).
#  - mirrors M9..M12: the output's error enters its port whole, the diode's through the VSG it
#    shifts, as gm_out/gm_diode of it: t = 1/2 (times the gain).
#  - followers CF1 (sets SA) and CF2 (SB): the FVF loop holds the follower at the current its
#    PMOS source forces, so an error e_F moves its source node by e_F/gms_F, and both composites
#    on that node (C3, C4 on SA; C1, C2 on SB) change by gms_c of it, entering id with the same
#    sign: t = (gms_c + gms_c')/(2 gms_F), about 1. A follower weighs four times a cross
#    composite in variance (a follower VT error d moves SA by d, I3 and I4 by -gm d: offset d/2).
#  - PMOS sources M14/M15: an error e in the follower's current moves its VGS0, and the node, by
#    e/gms_F: the follower's t.
#  - second order, through the follower's drain FA = V(GA) + VGS(level shifter): the sink M20
#    (its VT at the current KCL gives it), the level shifter M22 and its bias M24 move FA; that
#    changes the current M14 forces (gds14) and the follower's at fixed VGS (g_oF), so SA moves
#    by (gds14 + g_oF)/gms_F per volt on FA: t = (gms_c + gms_c')/2 (gds14 + g_oF)/gms_F per
#    volt, with sigma(V_FA)^2 = sigma(e_sink)^2/gm_sink^2 + (sigma(e_ls)^2 + sigma(e_lsbias)^2)/gm_ls^2
#    (about 2 % of an offset per volt: well under 1 % of the variance).
#  - no first-order share: M13 (its error moves both followers' currents alike, so SA and SB move
#    together and the quad takes the difference), M26/M27 (both level-shifter biases alike), the
#    MOS capacitors MC1/MC2, MB1/MB2 and the rhigh resistors RZ1/RZ2 (no DC current: their
#    mismatch moves only a capacitance and the loop's zero).
# Slope: SA follows V1 by gm_F/gms_F (CF1's current held), so a composite on SA (gate V2) has
# dI/dV2 = gm_c and dI/dV1 = -gms_c gm_F/gms_F, and G = 1/4 sum_C1..C4 (gm_c + gms_c gm_F/gms_F),
# about 2 gm_c (the ports' own output conductances, under 1 % of it, are left out).
# sigma(e_k)^2 of one device
proc t7_err2 {op dev mm k} {
    set d [dict get $dev $k]
    set type [expr {[string match *pmos* [dict get $d model]] ? "pmos" : "nmos"}]
    set w [dict get $d w]; set l [dict get $d l]; set m [dict get $d m]
    set area [expr {$w * $l * $m * 1e12}]
    set svt [expr {[dict get $mm ${type}_delvto] / sqrt($area)}]
    set sb2 [expr {([dict get $mm ${type}_factuo] / sqrt($area)) ** 2 + ([dict get $mm ${type}_dw] / $w) ** 2 + ([dict get $mm ${type}_dl] / $l) ** 2}]
    set gm [expr {abs([dict get $op ${k}_gm])}]; set i [expr {abs([dict get $op ${k}_ids])}]
    return [expr {$gm * $gm * $svt * $svt + $i * $i * $sb2}]
}
# A composite of top t over bottom b: gm, gms, go and sigma(e)^2 (the weights above).
proc t7_composite {op dev mm t b} {
    set Gt [expr {[dict get $op ${t}_gm] + [dict get $op ${t}_gmb]}]
    set gb [dict get $op ${b}_gds]
    set wt [expr {$gb / ($Gt + $gb)}]; set wb [expr {$Gt / ($Gt + $gb)}]
    return [dict create gm [expr {$wb * [dict get $op ${b}_gm] + $wt * [dict get $op ${t}_gm]}] \
        gms [expr {([dict get $op ${b}_gm] + [dict get $op ${b}_gmb] + $gb) * $wb}] \
        go [expr {[dict get $op ${t}_gds] * $wt}] \
        err2 [expr {$wt ** 2 * [t7_err2 $op $dev $mm $t] + $wb ** 2 * [t7_err2 $op $dev $mm $b]}]]
}
# The devices of a type (nmos, pmos) whose nodes match a pattern {d g s b} (* for any node).
proc t7_find {dev type pat} {
    set hit {}
    dict for {k d} $dev {
        if {![string match *_$type [dict get $d model]] || [llength [dict get $d nodes]] != [llength $pat]} continue
        set ok 1
        foreach n [dict get $d nodes] p $pat { if {$p ne "*" && $n ne $p} { set ok 0 } }
        if {$ok} { lappend hit $k }
    }
    return $hit
}
# The one such device, or an error: the estimate is written for the quad as drawn.
proc t7_one {dev type pat what} {
    set hit [t7_find $dev $type $pat]
    if {[llength $hit] != 1} {
        error "Pelgrom estimate: $what should be one $type wired {$pat}, the schematic has [expr {[llength $hit] ? [join $hit {, }] : "none"}]"
    }
    return [lindex $hit 0]
}
proc t7_pelgrom {} {
    dineg::kit::require
    set fh [open [dineg::kit::path libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib]]; set x [read $fh]; close $fh
    set mm {}
    foreach p {nmos_delvto nmos_factuo nmos_dw nmos_dl pmos_delvto pmos_factuo pmos_dw pmos_dl} {
        if {![regexp -line "^\\.param\\s+sg13g2_lv_${p}_mm\\s*=\\s*(\\S+)" $x -> v]} { error "kit mismatch file has no sg13g2_lv_${p}_mm" }
        dict set mm $p $v
    }
    set cellf [dineg::path cells negres_core negres_core.spice]
    set cell [dineg::netlist::read $cellf negres_core]
    set dev {}
    foreach d [dict get $cell devices] { dict set dev [dict get $d name] $d }
    # the quad as its header draws it: the composites (top over bottom on one bulk, the isolated
    # well VBW since issue 13), each checked
    # to be one; the follower of each source node, its PMOS source, sink and level shifter are
    # found by their wiring
    set comps {C1 {M1 M5} C2 {M2 M6} C3 {M3 M7} C4 {M4 M8} CF1 {M16 M17} CF2 {M18 M19}}
    set node {}
    dict for {c tb} $comps {
        lassign $tb t b
        foreach k $tb { if {![dict exists $dev $k]} { error "Pelgrom estimate: composite $c has no $k in the schematic" } }
        lassign [dict get $dev $t nodes] d g x bk
        if {[t7_find [dict create $b [dict get $dev $b]] nmos [list $x $g * $bk]] ne $b || $bk ni {VSS VBW}} {
            error "Pelgrom estimate: $t over $b is not a self-cascode composite: [dict get $dev $t nodes] / [dict get $dev $b nodes]"
        }
        dict set node $c [dict create d $d g $g s [lindex [dict get $dev $b nodes] 2]]
    }
    # op point at the origin, code 8, tt 27 C, plain section
    set dir [R pelgrom]
    file mkdir $dir
    set mos [lmap {k d} $dev { expr {[string match *mos [dict get $d model]] ? $k : [continue]} }]
    set lines {}; set want {}
    foreach k $mos {
        set inst n.xdut.x[string tolower $k].n[dict get $dev $k model]
        foreach q {ids gm gmb gds} {
            lappend lines "let v=@${inst}\[$q\]" "echo \"@@RES ${k}_$q \$&v\""
            lappend want ${k}_$q
        }
    }
    lassign [dineg::bench::ibias_nodes $cellf] ibp ibn
    set fh [open $dir/op.tpl w]
    puts $fh "* op point for the Pelgrom estimate\n@LIBS@\n.include $cellf\n.temp 27
Xdut [dineg::wire [dineg::subckt_pins $cellf negres_core] {V1 V1 V2 V2 IBIAS IB VDD VDD VSS 0}] negres_core
VDD VDD 0 [dineg::kit::design vdd]\nIB $ibp $ibn [expr {8 * [dineg::bench::ilsb 27]}]
V1 V1 0 [dineg::kit::design vcm]\nV2 V2 0 [dineg::kit::design vcm]\n.control\nset num_threads=1\nset numdgt=8\nop\n[join $lines \n]\necho \"@@END\"\n.endc\n.end"
    close $fh
    set deck [dineg::sim::deck $dir/run $dir/op.tpl [dict create LIBS [dineg::kit::corner_libs tt]]]
    set op [dineg::sim::parse [dineg::sim::run $deck] $want $deck]
    set C {}
    dict for {c tb} $comps { dict set C $c [t7_composite $op $dev $mm {*}$tb] }
    # each share: {element t sigma(e)} (t in A/A, or A/V for the FA node with sigma in V)
    set shares {}
    # the followers first: which cross composites sit on each one's source node
    set on {}
    foreach f {CF1 CF2} {
        set s [dict get $node $f s]
        set cs [lmap c {C1 C2 C3 C4} { expr {[dict get $node $c s] eq $s ? $c : [continue]} }]
        if {[llength $cs] != 2} { error "Pelgrom estimate: follower $f sets $s, under [llength $cs] cross composites ([join $cs {, }]), not 2" }
        dict set on $f $cs
        foreach c $cs { dict set fol $c $f }
    }
    # cross composites, direct or through their mirror; the mirrors themselves
    foreach c {C1 C2 C3 C4} {
        set d [dict get $node $c d]
        set e [expr {sqrt([dict get $C $c err2])}]
        if {$d in {V1 V2}} { lappend shares [list $c 0.5 $e]; continue }
        set dio [t7_one $dev pmos [list $d $d VDD VDD] "the mirror diode on $c's drain $d"]
        set out [lsearch -inline -not -exact [t7_find $dev pmos [list * $d VDD VDD]] $dio]
        if {[llength $out] != 1 || [lindex [dict get $dev $out nodes] 0] ni {V1 V2}} {
            error "Pelgrom estimate: the mirror of $c ($dio) has outputs '$out', not one into V1 or V2"
        }
        set k [expr {[dict get $op ${out}_gm] / [dict get $op ${dio}_gm]}]
        lappend shares [list $c [expr {0.5 * $k}] $e] \
            [list $dio [expr {0.5 * $k}] [expr {sqrt([t7_err2 $op $dev $mm $dio])}]] \
            [list $out 0.5 [expr {sqrt([t7_err2 $op $dev $mm $out])}]]
    }
    # followers, their PMOS sources and, second order, what sets their drain's voltage
    foreach f {CF1 CF2} {
        set s [dict get $node $f s]; set fd [dict get $node $f d]
        set gmsF [dict get $C $f gms]
        set gs [tcl::mathop::+ {*}[lmap c [dict get $on $f] { dict get $C $c gms }]]
        set t [expr {$gs / (2 * $gmsF)}]
        lappend shares [list $f $t [expr {sqrt([dict get $C $f err2])}]]
        set p [t7_one $dev pmos [list $fd IBIAS VDD VDD] "the PMOS source of $f"]
        lappend shares [list $p $t [expr {sqrt([t7_err2 $op $dev $mm $p])}]]
        set sink [t7_one $dev nmos [list $s * VSS VSS] "the sink of $s"]
        set ga [lindex [dict get $dev $sink nodes] 1]
        set ls [t7_one $dev nmos [list VDD $fd $ga VSS] "the level shifter from $fd to $ga"]
        set lb [t7_one $dev nmos [list $ga * VSS VSS] "the bias of $ls"]
        set v2 [expr {[t7_err2 $op $dev $mm $sink] / [dict get $op ${sink}_gm] ** 2 + ([t7_err2 $op $dev $mm $ls] + [t7_err2 $op $dev $mm $lb]) / [dict get $op ${ls}_gm] ** 2}]
        set tfa [expr {$gs / 2 * ([dict get $op ${p}_gds] + [dict get $C $f go]) / $gmsF}]
        lappend shares [list "$fd ($sink $ls $lb)" $tfa [expr {sqrt($v2)}]]
    }
    # the slope
    set G 0.0
    foreach c {C1 C2 C3 C4} {
        set f [dict get $fol $c]
        set G [expr {$G + ([dict get $C $c gm] + [dict get $C $c gms] * [dict get $C $f gm] / [dict get $C $f gms]) / 4}]
    }
    set gmc [expr {[tcl::mathop::+ {*}[lmap c {C1 C2 C3 C4} { dict get $C $c gm }]] / 4.0}]
    # shares in mV^2, largest first
    set var {}; set sum 0.0
    foreach sh $shares {
        lassign $sh n t e
        set v [expr {($t * $e / $G * 1e3) ** 2}]
        lappend var [list $n $v]; set sum [expr {$sum + $v}]
    }
    return [dict create sigma [expr {sqrt($sum)}] G $G gmc $gmc var [lsort -real -decreasing -index 1 $var]]
}

# The seeds run in chunks over the cores (tcl/bench_mc.tcl): the second run cuts them into one
# chunk more than the first, so the two agree only if a seed's offset depends on its seed alone.
test mc_reproducible {
    set a [ok mc -n 20]
    set fa [t7_table [R mc-sch-tt-27 zc.dat]]; set ma [exec cat [R meas mc-sch-tt-27.tsv]]
    check {[regexp {20 seeds from 1 in (\d+) runs? } $a -> ka]} "the run does not say its chunks: $a"
    set b [ok mc -n 20 -chunks [expr {$ka + 1}]]
    check {[regexp {20 seeds from 1 in (\d+) runs } $b -> kb] && $kb == $ka + 1} "the second run is not in [expr {$ka + 1}] chunks: $b"
    set fb [t7_table [R mc-sch-tt-27 zc.dat]]; set mb [exec cat [R meas mc-sch-tt-27.tsv]]
    check {$fa eq $fb && $ma eq $mb} "two 20-seed runs ($ka and $kb chunks) differ:\n$ma\n$mb"
    regexp {sigma ([0-9.]+) mV} $a -> s
    # the draw depends on the seed only: seed 20 first in a run gives the value it had as the 20th
    ok mc -n 2 -seed0 20
    set fc [t7_table [R mc-sch-tt-27 zc.dat]]
    check {[lindex $fc 0] eq [lindex $fa 19]} "seed 20 gives [lindex $fc 0] after seed 19 and [lindex $fa 19] first"
    return "20 seeds twice, in $ka and $kb chunks: identical per seed and in the records (sigma $s mV); seed 20 alone equal"
}

test mc_against_pelgrom {
    set t0 [clock milliseconds]
    set out [ok mc -n 60]
    set tmc [expr {([clock milliseconds] - $t0) / 1000.0}]
    set m [R meas mc-sch-tt-27.tsv]
    set mean [meas_value $m zc_mean]; set sig [meas_value $m zc_sigma]; set off [meas_value $m zc_offset]
    check {[meas_value $m zc_n] == 60} "zc_n is [meas_value $m zc_n], not 60"
    # the records against the per-seed file, recomputed here
    set zc [lmap r [t7_table [R mc-sch-tt-27 zc.dat]] { lindex $r 1 }]
    check {[llength $zc] == 60} "zc.dat holds [llength $zc] offsets, not 60"
    set mu [expr {[tcl::mathop::+ {*}$zc] / 60.0}]
    set ss 0.0; foreach z $zc { set ss [expr {$ss + ($z - $mu) ** 2}] }
    set s [expr {sqrt($ss / 59.0)}]
    check {abs($mu - $mean) < 1e-6 && abs($s - $sig) < 1e-6} "records mean $mean sigma $sig, zc.dat gives $mu $s"
    check {abs($off - (abs($mu) + 3 * $s)) < 1e-6} "zc_offset $off is not |mean| + 3 sigma = [expr {abs($mu) + 3 * $s}]"
    # Pelgrom: the estimate from the op point (t7_pelgrom) against the Monte Carlo's sigma; 60
    # seeds know sigma to about +-9 % (one sigma), the window is 1/1.6..1.6
    set p [t7_pelgrom]
    set ps [dict get $p sigma]
    set ratio [expr {$sig / $ps}]
    check {$ratio <= 1.6 && $ratio >= 1 / 1.6} "Monte Carlo sigma $sig mV against Pelgrom estimate [format %.3f $ps] mV: ratio [format %.2f $ratio] outside 1/1.6..1.6"
    set top [lmap v [lrange [dict get $p var] 0 2] { format "%s %.0f %%" [lindex $v 0] [expr {100 * [lindex $v 1] / $ps ** 2}] }]
    # the estimate's slope G (about 2 gm_c) against the I-V bench's at the origin, tt 27 C code 8
    ok iv
    set r12 [meas_value [R meas iv-sch-tt-27.tsv] r12_c8]
    set gr [expr {[dict get $p G] / (-1.0 / $r12)}]
    check {$gr > 0.8 && $gr < 1.25} "slope G [dict get $p G] S of the estimate (gm_c [dict get $p gmc] S) against -1/R12 [expr {-1.0 / $r12}] S: ratio $gr"
    # no mismatch, no offset
    set out0 [ok mc -n 3 -mismatch 0]
    set z0 [lmap r [t7_table [R mc-sch-tt-27 zc.dat]] { lindex $r 1 }]
    foreach z $z0 { check {abs($z) < 0.1} "plain mos_tt gives offset $z mV (limit 0.1 mV)" }
    check {[meas_value $m zc_n] == 60} "the plain run replaced the Monte Carlo record"
    return [format "60 seeds (%.1f s): mean %+.3f mV, sigma %.3f mV, |mean|+3sigma %.3f mV (stretch 5 mV: %s); Pelgrom %.3f mV (MC/estimate %.2f; largest %s), G/(-1/R12) %.3f; plain section max |offset| %.2g mV" \
        $tmc $mean $sig $off [expr {[dineg::spec::hold zc_offset $off] ? "met" : "missed"}] $ps $ratio [join $top {, }] $gr \
        [tcl::mathfunc::max {*}[lmap z $z0 { expr {abs($z)} }]]]
}
