# AC impedance and noise: each figure against an independent calculation.
#   z12_100k  against R12 from the I-V bench's DC slope (another bench, another analysis);
#   bw_z12    against gm/(2 pi C) from the op points (hand analysis of the poles, below);
#   noise     against 4kT gamma gm of the composites and the PMOS mirrors (hand analysis);
# plus the sweeps over corners x temperatures, the -3 dB edge finder on synthetic curves with
# known edges, the spec gates just past their limits, and bad input.

namespace eval actest {
    variable corners {tt ss ff sf fs}
    variable temps {-40 27 125}
    # the hand checks: tolerance on bandwidth and noise current (catches a factor 2), and on the
    # white-noise floor where 1/f is gone (10 MHz), where the hand model must hold tighter
    variable tol_hand 0.35
    variable tol_white 0.05
    variable tol_r12 0.01
    variable kB 1.380649e-23
}

# --- comparisons used by the checks; each is itself tested just past its limits below
proc actest::within {x ref tol} { return [expr {abs($x / double($ref) - 1.0) <= $tol}] }
proc actest::samesign {a b} { return [expr {($a < 0) == ($b < 0) && $a != 0 && $b != 0}] }

proc actest::meas {tag} {
    set f [R meas $tag.tsv]
    check {[file exists $f]} "no record $f"
    set fh [open $f]; set x [read $fh]; close $fh
    set out {}
    foreach l [split [string trim $x] \n] { dict set out [lindex [split $l \t] 0] [lindex [split $l \t] 1] }
    return $out
}

# op points the ac bench leaves in a schematic run folder: op_<dev>_<quantity> -> value
proc actest::op {tag} {
    set f [R $tag op.tsv]
    check {[file exists $f]} "no op points $f"
    set fh [open $f]; set x [read $fh]; close $fh
    set d {}
    foreach l [split [string trim $x] \n] { lassign [split $l \t] k v; dict set d $k $v }
    return $d
}
proc actest::q {op dev k} { return [expr {abs([dict get $op op_[string tolower $dev]_$k])}] }

# A self-cascode composite (top t over bottom b, gates tied, drain held, source on a virtual
# ground): the inner node X follows the gate by kx, the composite transconductance is
#   gm_c = gm_b + gds_b kx,  kx = (gm_t - gm_b)/(gm_t + gmb_t + gds_t + gds_b).
proc actest::composite {op t b} {
    set den [expr {[q $op $t gm] + [q $op $t gmb] + [q $op $t gds] + [q $op $b gds]}]
    set kx [expr {([q $op $t gm] - [q $op $b gm]) / $den}]
    return [list [expr {[q $op $b gm] + [q $op $b gds] * $kx}] $kx]
}

# Hand bandwidth of Z12 at one point from its op points.
# Y12 = id/vd, v1 = +vd/2, v2 = -vd/2; the tails SA/SB are virtual grounds for vd. Pair A gives
#   i1 = ID4 - ID10 = -gm_c vd/2 - gm_c vd/2 H(s),  H = 1/(1 + s/wm) the mirror M9->M10,
# and i2 = -i1 by symmetry, so   Y12 = -gm_c/2 (1 + H) + s C,   Z12(0) = -1/gm_c.
# C: a capacitance Cj from V1 to a node that moves by a_j v1 carries s Cj (1 - a_j) v1, and
# id = i1 with v1 = vd/2, so C = 1/2 sum Cj (1 - a_j). The nodes around V1 and their a:
#   ground, VDD, VSS and the tails SA/SB: 0;  V2: -1 (M2 gate-drain, M4 drain-gate);
#   X1/X2 (inside C1/C2): +kx (bootstrap of the top's gate-source and bottom's gate-drain);
#   NA: -gm_c/gm9 (M1 gate-drain, M10 drain-gate).
# Per device: intrinsic cgs/cgd/cgb (PSP's op caps are intrinsic only) plus overlaps
# cgsol/cgdol, plus drain junction cjd and intrinsic cdb for drains on V1 (M4, M10).
# The mirror pole: wm = gm9 / C_NA, C_NA = cgg9 + overlaps + junctions at NA + M10's gate + M1's drain.
# Which pole dominates: wm (about 120 MHz at tt 27) lies below the edge, but it only delays the
# mirrored half of gm, so |Y12| dips slightly (|Z12| is held up, no peaking) and the edge is set
# by the input pole gm_c/(2 pi C) (about 260 MHz): that is the figure held here within tol_hand;
# the two-pole |Y12| = sqrt(2) gm_c crossing is computed too and reported beside it.
proc actest::bw_hand {op} {
    lassign [composite $op M1 M5] g1 kx1
    lassign [composite $op M2 M6] g2 kx2
    lassign [composite $op M4 M8] g4 kx4
    # pair A's two halves carry the same gm at balance; averaged for the pair
    set gc [expr {($g1 + $g4) / 2.0}]
    set gm9 [q $op M9 gm]
    set aNA [expr {-$g1 / $gm9}]
    set gs  {{op dev} {expr {[q $op $dev cgs] + [q $op $dev cgsol]}} ::actest}
    set gd  {{op dev} {expr {[q $op $dev cgd] + [q $op $dev cgdol]}} ::actest}
    set c 0.0
    # gates on V1: M1 (s X1, d NA), M5 (d X1, s SA), M2 (s X2, d V2), M6 (d X2, s SB)
    set c [expr {$c + [apply $gs $op M1] * (1 - $kx1) + [apply $gd $op M1] * (1 - $aNA) + [q $op M1 cgb]}]
    set c [expr {$c + [apply $gd $op M5] * (1 - $kx1) + [apply $gs $op M5] + [q $op M5 cgb]}]
    set c [expr {$c + [apply $gs $op M2] * (1 - $kx2) + [apply $gd $op M2] * 2 + [q $op M2 cgb]}]
    set c [expr {$c + [apply $gd $op M6] * (1 - $kx2) + [apply $gs $op M6] + [q $op M6 cgb]}]
    # drains on V1: M4 (gate V2), M10 (gate NA)
    set c [expr {$c + [apply $gd $op M4] * 2 + [q $op M4 cjd] + [q $op M4 cdb]}]
    set c [expr {$c + [apply $gd $op M10] * (1 - $aNA) + [q $op M10 cjd] + [q $op M10 cdb]}]
    set ceff [expr {$c / 2.0}]
    set cna [expr {[q $op M9 cgg] + [q $op M9 cgsol] + [q $op M9 cgdol] + [q $op M9 cjd] + [q $op M9 cdb] \
        + [apply $gs $op M10] + [q $op M10 cgb] + [apply $gd $op M10] + [apply $gd $op M1] + [q $op M1 cjd] + [q $op M1 cdb]}]
    set pi [expr {acos(-1.0)}]
    set wm [expr {$gm9 / $cna}]
    set fin [expr {$gc / (2 * $pi * $ceff)}]
    # two-pole model: first f where |Y12| reaches sqrt(2) gm_c, on a fine log grid (1000/decade)
    set f2 ""
    for {set i 0} {$i <= 5000} {incr i} {
        set f [expr {1e6 * pow(10, $i / 1000.0)}]
        set w [expr {2 * $pi * $f}]; set x [expr {$w / $wm}]
        set yr [expr {-$gc / 2 * (1 + 1 / (1 + $x * $x))}]
        set yi [expr {$gc / 2 * $x / (1 + $x * $x) + $w * $ceff}]
        if {hypot($yr, $yi) >= sqrt(2.0) * $gc} { set f2 $f; break }
    }
    return [dict create gc $gc ceff $ceff fin $fin cna $cna fm [expr {$wm / (2 * $pi)}] f2 $f2 kx $kx1]
}

# Hand noise current at one point. Each device's drain noise current 4kT gamma gm, with
#   gamma = 2/3 n FNT, n = 1 + gmb/gm (long-channel saturation), FNT the kit's thermal-noise
#   factor read from the model card (lp_fnt: 1 for sg13_lv_nmos, 1.85 for sg13_lv_pmos);
# a composite is one long device of gm_c (its top and bottom are one channel), so it gives
# 4kT gamma_n gm_c with n of its top device. Mapping to id = (i1 - i2)/2:
#   C4 (drain V1) and M10 (drain V1) enter i1 directly; C1's noise flows in the diode M9 and
#   is copied by M10 into V1 (gain gm10/gm9 = 1); M9's own noise moves NA by i9/gm9 and M10
#   copies it (gain 1); likewise C2, M12 directly and C3, M11 through the mirror into i2.
#   Each enters id with weight 1/2, so in_d^2 = 1/4 sum of the eight spectra.
#   The tails M14/M15 and the bias diode M13 split equally into both halves of a pair (ID1 and
#   ID4 alike) and cancel in i1 = ID4 - ID10: weight 0.
# 1/f noise is left out: the sim at 1 MHz sits about 15 % above this white figure (PMOS knee
# about 0.37 MHz); at 10 MHz it must match within tol_white.
proc actest::noise_hand {op temp} {
    variable kB
    set kt4 [expr {4 * $kB * ($temp + 273.15)}]
    set s 0.0
    foreach {t b p} {M1 M5 M9  M4 M8 M10  M2 M6 M11  M3 M7 M12} {
        lassign [composite $op $t $b] gc
        set gn [expr {2 / 3.0 * (1 + [q $op $t gmb] / [q $op $t gm]) * [q $op $t lp_fnt]}]
        set gp [expr {2 / 3.0 * (1 + [q $op $p gmb] / [q $op $p gm]) * [q $op $p lp_fnt]}]
        set s [expr {$s + $kt4 * $gn * $gc + $kt4 * $gp * [q $op $p gm]}]
    }
    return [dict create in [expr {sqrt($s / 4.0)}] gn $gn gp $gp]
}

# in_d from a noise run folder at frequency f (noise.dat: f in_d vn |Z12|)
proc actest::in_at {tag f} {
    set fh [open [R $tag noise.dat]]; set lines [lrange [split [string trim [read $fh]] \n] 1 end]; close $fh
    set fs {}; set ins {}
    foreach l $lines { lassign [regexp -all -inline {\S+} $l] x y; lappend fs $x; lappend ins $y }
    return [dineg::bench::ac_at $fs $ins $f]
}

# --------------------------------------------------------------------------------------------

test ac_noise_bad_input {
    foreach b {ac noise} {
        fails {code '16' is out of range} $b -code 16
        fails {unknown corner 'zz'} $b -corner zz
    }
    fails {points per decade '19'} ac -ppd 19
    fails {does not span the reference frequency} ac -fstart 2e5
    check {![llength [glob -nocomplain [R meas ac-*] [R meas noise-*]]]} \
        "a bad input left a record: [glob -nocomplain [R meas ac-*] [R meas noise-*]]"
    return "code 16, corner zz, ppd 19, a sweep without 100 kHz refused; no record"
}

test ac_check_limits {
    # the comparisons of this file, just past their limits on each side
    check {[actest::within 1.0099 1 0.01] && ![actest::within 1.0101 1 0.01]} "within: +1 % edge"
    check {[actest::within 0.9901 1 0.01] && ![actest::within 0.9899 1 0.01]} "within: -1 % edge"
    check {[actest::within -1.0099 -1 0.01] && ![actest::within 1.0 -1 0.01]} "within: sign"
    check {[actest::within 1.349 1 0.35] && ![actest::within 1.351 1 0.35]} "within: +35 % edge"
    check {[actest::within 0.651 1 0.35] && ![actest::within 0.649 1 0.35]} "within: -35 % edge"
    check {![actest::within 2.0 1 0.35] && ![actest::within 0.5 1 0.35]} "within: a factor 2 passed"
    check {[actest::samesign -1 -2] && ![actest::samesign -1 2] && ![actest::samesign 1 -2]} "samesign"
    # the spec gates of the two rows, just past their limits
    dineg::spec::load [dineg::path spec spec.tsv]
    check {![dineg::spec::hold bw_z12 99.9] && [dineg::spec::hold bw_z12 100.1]} "bw_z12 gate: 99.9 must fail, 100.1 pass"
    check {![dineg::spec::hold noise 100.1] && [dineg::spec::hold noise 99.9]} "noise gate: 100.1 must fail, 99.9 pass"
    return "1 %, 35 %, sign and the bw_z12 / noise gates hold at their edges"
}

test ac_edge_finder {
    # synthetic |Z| on the bench's grid at its minimum density (20 per decade)
    set fs {}
    for {set i 0} {$i <= 6 * 20} {incr i} { lappend fs [expr {1e4 * pow(10, $i / 20.0)}] }
    # single pole at a frequency off the grid
    set fp 123.4e6
    set ms [lmap f $fs {expr {-11.85e3 / sqrt(1 + ($f / $fp) ** 2)}}]
    check {[catch {dineg::bench::ac_edge $fs $ms 1e5}]} "a negative magnitude was accepted"
    set ms [lmap m $ms {expr {abs($m)}}]
    set e [dineg::bench::ac_edge $fs $ms 1e5]
    set f3 [dict get $e f3db]
    check {[actest::within $f3 $fp 0.01]} "single pole: edge [format %.4g $f3] Hz, expected $fp within 1 %"
    check {[dict get $e peak_db] < 1e-6} "single pole: peaking [dict get $e peak_db] dB reported"
    # second order, Q = 2: peak near f0, then the downward -3 dB crossing at
    # x = f^2/f0^2 = ((2 - 1/Q^2) + sqrt((2 - 1/Q^2)^2 + 4)) / 2
    set f0 50e6; set Q 2.0
    set ms2 [lmap f $fs {expr {1e4 / hypot(1 - ($f / $f0) ** 2, $f / $f0 / $Q)}}]
    set b [expr {2 - 1 / ($Q * $Q)}]
    set f3x [expr {$f0 * sqrt(($b + sqrt($b * $b + 4)) / 2)}]
    set e2 [dineg::bench::ac_edge $fs $ms2 1e5]
    check {[actest::within [dict get $e2 f3db] $f3x 0.01]} "peaked: edge [format %.4g [dict get $e2 f3db]] Hz, expected [format %.4g $f3x]"
    check {[dict get $e2 f3db] > [dict get $e2 fpeak]} "peaked: the edge was taken before the peak"
    set pkx [expr {20 * log10($Q / sqrt(1 - 1 / (4 * $Q * $Q)))}]
    # the grid misses the exact top by up to 0.2 dB at 20 per decade; never above it
    check {[dict get $e2 peak_db] > $pkx - 0.2 && [dict get $e2 peak_db] <= $pkx + 1e-9} "peaked: peaking [format %.3f [dict get $e2 peak_db]] dB, expected [format %.3f $pkx]"
    # falls, recovers, falls again: the first downward crossing, not the last
    set ms3 [lmap f $fs {expr {$f < 1e7 ? 1e4 : $f < 1e8 ? 5e3 : $f < 1e9 ? 1e4 : 1e3}}]
    set e3 [dineg::bench::ac_edge $fs $ms3 1e5]
    check {[dict get $e3 f3db] > 8e6 && [dict get $e3 f3db] < 1e7} "the first crossing was not taken: [dict get $e3 f3db]"
    # never falls 3 dB (only 2.9 dB by the end): flagged, no number
    set ms4 [lmap f $fs {expr {1e4 * pow(10, -2.9 / 20 * log10($f / 1e4) / 6.0)}}]
    set e4 [dineg::bench::ac_edge $fs $ms4 1e5]
    check {[dict get $e4 beyond] && [dict get $e4 f3db] eq ""} "a curve that never falls 3 dB gave '[dict get $e4 f3db]'"
    # the bench refuses to record it: a sweep that stops at 10 MHz never sees the edge
    fails {beyond the sweep} ac -temp 50 -fstop 1e7
    check {![file exists [R meas ac-sch-tt-50.tsv]]} "a bandwidth beyond the sweep left a record"
    return [format "single pole %.4g Hz -> %.4g Hz; Q=2 edge %.4g Hz (exact %.4g), peak %.2f dB; flat curve flagged" \
        $fp $f3 [dict get $e2 f3db] $f3x [dict get $e2 peak_db]]
}

test ac_r12_against_dc_slope {
    ok iv -corner tt -temp 27 -codes 8
    set out [ok ac -view sch -corner tt -temp 27]
    set r12 [dict get [actest::meas iv-sch-tt-27] r12_c8]
    set z [dict get [actest::meas ac-sch-tt-27] z12_100k]
    check {[actest::samesign $z $r12]} "Re Z12(100k) $z and R12 $r12 differ in sign"
    check {[actest::within $z $r12 $::actest::tol_r12]} "Re Z12(100k) $z ohm is not within 1 % of R12 $r12 ohm"
    # the datasheet plot's file: frequency |Z12| phase, from 10 kHz to 10 GHz, >= 20 per decade
    lassign [dineg::bench::ac_read [R ac-sch-tt-27 z12.dat]] fs ms ps
    check {[lindex $fs 0] <= 1e4 * 1.0001 && [lindex $fs end] >= 1e10 * 0.9999} "z12.dat spans [lindex $fs 0]..[lindex $fs end] Hz"
    check {[llength $fs] >= 6 * 20 + 1} "z12.dat has [llength $fs] points"
    check {abs(abs([lindex $ps 0]) - 180) < 1} "a negative resistor's phase at 10 kHz is [lindex $ps 0] deg, not +-180"
    return [format "Re Z12(100k) %.1f ohm, R12(DC slope) %.1f ohm (%+.3f %%)" $z $r12 [expr {100 * ($z / $r12 - 1)}]]
}

test ac_sweep_sch_pex {
    need_pex
    set t0 [clock milliseconds]
    ok sweep -bench ac -views "sch pex" -corners $::actest::corners -temps $::actest::temps
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    set rep {}
    foreach v {sch pex} {
        set worst ""; set wpk ""
        set line "$v:"
        foreach c $::actest::corners {
            foreach t $::actest::temps {
                set m [actest::meas ac-$v-$c-$t]
                set bw [dict get $m bw_z12]; set pk [dict get $m z12_peak_db]; set z [dict get $m z12_100k]
                check {$z < 0} "$v $c $t: Re Z12(100k) = $z is not negative"
                append line [format " %s/%s %.0f MHz %.2f dB %.2fk;" $c $t $bw $pk [expr {$z / 1e3}]]
                if {$worst eq "" || $bw < [lindex $worst 0]} { set worst [list $bw $c $t] }
                if {$wpk eq "" || $pk > [lindex $wpk 0]} { set wpk [list $pk $c $t] }
            }
        }
        lappend rep $line
        lappend rep [format "  %s worst bw %.1f MHz at %s %s C; max peaking %.3f dB at %s %s C" $v {*}$worst {*}$wpk]
        dict set ::actest::worst $v [lindex $worst 0]
    }
    # the extracted view can only add capacitance: slower than the schematic at every point
    foreach c $::actest::corners {
        foreach t $::actest::temps {
            set bs [dict get [actest::meas ac-sch-$c-$t] bw_z12]; set bp [dict get [actest::meas ac-pex-$c-$t] bw_z12]
            check {$bp < $bs} "$c $t: extracted bandwidth $bp MHz is not below the schematic's $bs MHz"
        }
    }
    lappend rep [format "30 points in %.1f s" $dt]
    return [join $rep \n]
}

test ac_bandwidth_hand {
    # every schematic point the sweep left (tt 27 and the extremes ss 125, ff -40 among them)
    set rep {}; set worst 0
    foreach c $::actest::corners {
        foreach t $::actest::temps {
            set h [actest::bw_hand [actest::op ac-sch-$c-$t]]
            set bw [expr {[dict get [actest::meas ac-sch-$c-$t] bw_z12] * 1e6}]
            set fin [dict get $h fin]
            check {[actest::within $fin $bw $::actest::tol_hand]} \
                [format "%s %s: gm/(2 pi C) = %.1f MHz against the bench's %.1f MHz (limit 35 %%)" $c $t [expr {$fin / 1e6}] [expr {$bw / 1e6}]]
            check {[dict get $h f2] ne "" && [actest::within [dict get $h f2] $bw $::actest::tol_hand]} "$c $t: two-pole hand model [dict get $h f2] Hz against $bw Hz"
            set d [expr {100 * ($fin / $bw - 1)}]
            if {abs($d) > abs($worst)} { set worst $d }
            if {"$c/$t" in {tt/27 ss/125 ff/-40}} {
                lappend rep [format "%s %s: bench %.1f MHz; gm_c %.1f uS / (2 pi x C %.1f fF) = %.1f MHz (%+.1f %%); mirror pole %.1f MHz (C_NA %.1f fF); two-pole %.1f MHz (%+.1f %%)" \
                    $c $t [expr {$bw / 1e6}] [expr {[dict get $h gc] * 1e6}] [expr {[dict get $h ceff] * 1e15}] [expr {$fin / 1e6}] $d \
                    [expr {[dict get $h fm] / 1e6}] [expr {[dict get $h cna] * 1e15}] [expr {[dict get $h f2] / 1e6}] [expr {100 * ([dict get $h f2] / $bw - 1)}]]
            }
        }
    }
    lappend rep [format "worst gm/(2 pi C) deviation over 15 points: %+.1f %%" $worst]
    return [join $rep \n]
}

test noise_sweep_and_hand {
    set t0 [clock milliseconds]
    ok sweep -bench noise -views sch -corners $::actest::corners -temps $::actest::temps
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    set rep {}; set worst ""; set wh 0; set ww 0
    set line ""
    foreach c $::actest::corners {
        foreach t $::actest::temps {
            set m [actest::meas noise-sch-$c-$t]
            set vn [dict get $m noise]; set in [expr {[dict get $m noise_in] * 1e-12}]
            # the referral: vn = in_d * |Z12|, |Z12| from the AC bench at 1 MHz (another bench)
            lassign [dineg::bench::ac_read [R ac-sch-$c-$t z12.dat]] fs ms
            set z1m [dineg::bench::ac_at $fs $ms 1e6]
            check {[actest::within $vn [expr {$in * $z1m * 1e9}] 0.01]} "$c $t: vn $vn nV/rtHz is not in_d x |Z12(1 MHz)| from the AC bench"
            set h [actest::noise_hand [actest::op ac-sch-$c-$t] $t]
            set hin [dict get $h in]
            check {[actest::within $in $hin $::actest::tol_hand]} \
                [format "%s %s: in_d %.3f pA/rtHz against 4kT gamma gm %.3f pA/rtHz (limit 35 %%)" $c $t [expr {$in * 1e12}] [expr {$hin * 1e12}]]
            set in10 [actest::in_at noise-sch-$c-$t 1e7]
            check {[actest::within $in10 $hin $::actest::tol_white]} \
                [format "%s %s: white floor in_d(10 MHz) %.3f pA/rtHz against 4kT gamma gm %.3f (limit 5 %%)" $c $t [expr {$in10 * 1e12}] [expr {$hin * 1e12}]]
            set d [expr {100 * ($in / $hin - 1)}]; set dw [expr {100 * ($in10 / $hin - 1)}]
            if {abs($d) > abs($wh)} { set wh $d }
            if {abs($dw) > abs($ww)} { set ww $dw }
            append line [format " %s/%s %.2f nV %.3f pA;" $c $t $vn [expr {$in * 1e12}]]
            if {$worst eq "" || $vn > [lindex $worst 0]} { set worst [list $vn $c $t] }
        }
    }
    lappend rep "vn, in_d at 1 MHz:$line"
    lappend rep [format "worst noise %.2f nV/rtHz at %s %s C (limit 100); hand (gamma_n = 2/3 n, gamma_p = 2/3 n x 1.85) vs in_d(1 MHz) worst %+.1f %%, vs in_d(10 MHz) worst %+.1f %%" \
        {*}$worst $wh $ww]
    lappend rep [format "15 points in %.1f s" $dt]
    return [join $rep \n]
}
