# AC impedance and noise: each figure against an independent calculation.
#   z12_100k  against R12 from the I-V bench's DC slope (another bench, another analysis);
#   bw_z12    against the hand model of the quad's differential half circuit from the op points
#             the ac bench leaves (op.tsv): G from the composites and the followers, the port
#             capacitance with its bootstrap factors, the PMOS mirror pole and the follower (FVF)
#             loop with its series-RC compensation (the kit resistor RZ1 into the MOS capacitor
#             MC1) and the port-to-source bootstrap capacitor MB1 (below);
#   noise     against 4kT gamma gm of every device and 4kT/R of every resistor, each weighted by
#             how its noise current reaches id = (i1 - i2)/2 through the same half circuit;
# plus the op probes of whatever cell the bench simulates, the sweeps over corners x
# temperatures, the -3 dB edge finder on synthetic curves with known edges, the spec gates just
# past their limits, and bad input.

namespace eval actest {
    variable corners {tt ss ff sf fs}
    variable temps {-40 27 125}
    # the hand checks: tolerance on bandwidth, resonance and noise current (catches a factor 2),
    # and on the white-noise floor where 1/f is gone (10 MHz), where the hand model must hold tighter
    variable tol_hand 0.35
    variable tol_white 0.05
    variable tol_r12 0.01
    # The -3 dB edge of |Z12| is ill-conditioned where the dip of |Z12| before a follower-loop
    # resonance bottoms out near -3 dB: a tenth of a dB deeper or shallower moves the edge from
    # below the resonance to above it. The uncompensated loop had that (sf 125 C: bench dip
    # -3.30 dB, edge 160 MHz; hand dip -3.05 dB, 173 MHz). Where either curve's dip lies within
    # win_dip of -3 dB the edge is not compared; the dips are, within tol_dip (dB). With the
    # loop's series RC and the bootstrap capacitors |Z12| has no such dip at any corner (it falls
    # monotonically through -3 dB near 200..230 MHz, peaking < 2 dB near 25..95 MHz) and the hand
    # edge holds within 0.2 % everywhere.
    variable win_dip 1.0
    variable tol_dip 0.5
    variable kB 1.380649e-23
    # the quad's mirror symmetry V1 <-> V2: each internal node with its image (the first of a pair
    # is the half circuit's unknown, its image moves by minus as much in the differential mode);
    # nodes of no pair (VDD, VSS, IBIAS, NBI) are their own images and stand still
    variable pairs {SA SB FA FB GA GB NA NB X1 X3 X2 X4 X5 X6 ZA ZB}
}

# --- comparisons used by the checks; each is itself tested just past its limits below
proc actest::within {x ref tol} { return [expr {abs($x / double($ref) - 1.0) <= $tol}] }
proc actest::samesign {a b} { return [expr {($a < 0) == ($b < 0) && $a != 0 && $b != 0}] }
# the -3 dB edge can be compared when neither dip (dB, "" for none) lies within win_dip of -3 dB
proc actest::edge_conditioned {dsim dhand} {
    variable win_dip
    foreach d [list $dsim $dhand] { if {$d ne "" && abs($d + 3.0) < $win_dip} { return 0 } }
    return 1
}
proc actest::within_db {a b tol} { return [expr {$a ne "" && $b ne "" && abs($a - $b) <= $tol}] }

proc actest::meas {tag} {
    set f [R meas $tag.tsv]
    check {[file exists $f]} "no record $f"
    set fh [open $f]; set x [read $fh]; close $fh
    set out {}
    foreach l [split [string trim $x] \n] { dict set out [lindex [split $l \t] 0] [lindex [split $l \t] 1] }
    return $out
}

# op points the ac bench leaves in a schematic run folder: op_<dev>_<quantity> -> value
proc actest::op {tag {root ""}} {
    set f [expr {$root eq "" ? [R $tag op.tsv] : [file join $root $tag op.tsv]}]
    check {[file exists $f]} "no op points $f"
    set fh [open $f]; set x [read $fh]; close $fh
    set d {}
    foreach l [split [string trim $x] \n] { lassign [split $l \t] k v; dict set d $k $v }
    return $d
}
proc actest::q {op dev k} { return [expr {abs([dict get $op op_[string tolower $dev]_$k])}] }

# op.tsv against the cell file simulated: every MOS device with every quantity, its polarity
# from the kit model name (+1 nmos, -1 pmos), every kit resistor with its resistance, body
# resistance and voltage, and nothing else. Returns the device count (MOS and resistors).
proc actest::probes_match {op cellfile} {
    set want {}
    set nres 0
    foreach d [dict get [dineg::netlist::read $cellfile negres_core] devices] {
        set m [dict get $d model]
        if {[string tolower $m] in $dineg::bench::ac_res_models} {
            foreach {k -} $dineg::bench::ac_res_quantities { dict set want op_[string tolower [dict get $d name]]_$k "" }
            incr nres
            continue
        }
        if {![regexp {^sg13_\w+_([np])mos$} $m -> pol]} continue
        set dev [string tolower [dict get $d name]]
        dict set want op_${dev}_pol [expr {$pol eq "n" ? 1 : -1}]
        foreach k $dineg::bench::ac_quantities { dict set want op_${dev}_$k "" }
    }
    check {[lsort [dict keys $op]] eq [lsort [dict keys $want]]} \
        "op.tsv probes [llength [dict keys $op]] keys, the cell [file tail $cellfile] has [llength [dict keys $want]]: extra {[lmap k [dict keys $op] {expr {[dict exists $want $k] ? [continue] : $k}}]} missing {[lmap k [dict keys $want] {expr {[dict exists $op $k] ? [continue] : $k}}]}"
    dict for {k v} $want {
        if {[string match *_pol $k]} { check {[dict get $op $k] == $v} "$k is [dict get $op $k], the model name says $v" }
        # a resistor's whole resistance holds its body's and the two ends'
        if {[regexp {^(op_\w+)_r$} $k -> p]} {
            check {[string is double -strict [dict get $op $k]] && [dict get $op ${p}_rbody] > 0 && [dict get $op $k] >= [dict get $op ${p}_rbody]} \
                "$k [dict get $op $k] ohm against the body's [dict get $op ${p}_rbody] ohm"
        }
    }
    return [expr {[llength [lsearch -all [dict keys $want] *_pol]] + $nres}]
}

# A self-cascode composite (top t over bottom b, gates tied, drain held): the inner node X follows
# the gate by kx; gate and source transconductances
#   gm_c = gm_b + gds_b kx,  kx = (gm_t - gm_b)/D,  D = gm_t + gmb_t + gds_t + gds_b,
#   gs_c = (gm_b + gmb_b + gds_b)(1 - gds_b/D)   (the source moving, body effect included).
# Returns {gm_c kx gs_c}.
proc actest::composite {op t b} {
    set den [expr {[q $op $t gm] + [q $op $t gmb] + [q $op $t gds] + [q $op $b gds]}]
    set kx [expr {([q $op $t gm] - [q $op $b gm]) / $den}]
    set gs [expr {([q $op $b gm] + [q $op $b gmb] + [q $op $b gds]) * (1 - [q $op $b gds] / $den)}]
    return [list [expr {[q $op $b gm] + [q $op $b gds] * $kx}] $kx $gs]
}

# G = -Y12(0) by hand (v1 = +vd/2, v2 = -vd/2). The follower CF1 (gate V1, source SA) carries the
# fixed current of M14 (the FVF sink takes the rest), so its gate-source voltage stands still but
# for the body effect: SA moves by k0 v1, k0 = gm_c/gs_c of the follower; SB by k0 v2 = -k0 v1.
# The cross composite C4 (gate V2, source SA, drain V1) then sees v2 at its gate and k0 v1 at its
# source: i_C4 = gm_c v2 - gs_c k0 v1 = -(gm_c + gs_c k0) v1 ~ -2 gm_c v1, the full vd; C1 (gate
# V1, source SB) gives +(gm_c + gs_c k0) v1 into the diode M9, mirrored into V1 with
# m = gm10/(gm9 + gds9). i1 = i_C4 - m i_C1 and id = i1 = -G vd with
#   G = 1/2 [(gm_c4 + gs_c4 k0) + m (gm_c1 + gs_c1 k0)]  ~  2 gm_c,   R12 = -1/G.
proc actest::g_hand {op} {
    lassign [composite $op M16 M17] gf - sf
    set k0 [expr {$gf / $sf}]
    lassign [composite $op M1 M5] g1 - s1
    lassign [composite $op M4 M8] g4 - s4
    set m [expr {[q $op M10 gm] / ([q $op M9 gm] + [q $op M9 gds])}]
    return [dict create G [expr {0.5 * (($g4 + $s4 * $k0) + $m * ($g1 + $s1 * $k0))}] k0 $k0 m $m gmc $g1 gsc $s1]
}

# --- complex numbers as {re im}, and a linear solve
proc actest::c+ {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc actest::c- {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }
proc actest::c* {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc actest::c/ {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc actest::cabs {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }
# A x = b, A a list of rows of complex, b a list of complex: Gauss with partial pivoting
proc actest::csolve {A b} {
    set n [llength $b]
    for {set i 0} {$i < $n} {incr i} { lset A $i [concat [lindex $A $i] [list [lindex $b $i]]] }
    for {set k 0} {$k < $n} {incr k} {
        set p $k; set pm [cabs [lindex $A $k $k]]
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {[cabs [lindex $A $i $k]] > $pm} { set p $i; set pm [cabs [lindex $A $i $k]] }
        }
        if {$pm == 0} { error "half circuit: the node equations are singular" }
        if {$p != $k} { set t [lindex $A $k]; lset A $k [lindex $A $p]; lset A $p $t }
        set rk [lindex $A $k]; set piv [lindex $rk $k]
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set ri [lindex $A $i]
            set f [c/ [lindex $ri $k] $piv]
            for {set j $k} {$j <= $n} {incr j} { lset ri $j [c- [lindex $ri $j] [c* $f [lindex $rk $j]]] }
            lset A $i $ri
        }
    }
    set x [lrepeat $n {0.0 0.0}]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set s [lindex $A $i $n]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} { set s [c- $s [c* [lindex $A $i $j] [lindex $x $j]]] }
        lset x $i [c/ $s [lindex $A $i $i]]
    }
    return $x
}

# --- the hand model: the differential half circuit of the quad
#
# Small-signal currents INTO the terminals d g s of one device at terminal voltages vd vg vs (bulk
# at AC ground, VSS or VDD), from its op point. Returns {cond charge}, each {d g s}: conduction
# currents, and charges whose jw-multiples are the capacitive currents.
#   conduction: gm (vg - vs) - gmb vs + gds (vd - vs) from drain to source (PMOS alike: magnitudes);
#   charge: PSP's intrinsic gate row (cgg cgs cgd cgb) and drain row (cdd cdg cdb, cds = cdd - cdg
#   - cdb by the sum rule: in saturation the drain takes its share of the channel charge when the
#   gate moves, cdg ~ 4 fF against cgd ~ 0.02 fF in M1, which a reciprocal cgd would miss and which
#   at the follower's drain FA moves the loop's resonance by 10 %) and bulk row (cbg cbd cbs, not
#   reciprocal either: in saturation cbd ~ 0.04 fF against cdb ~ 1.5 fF in M20; taking the bulk
#   row reciprocal (cgb, cdb, no cbs) put the hand edge 0.5..1.2 % low, with it the edge holds to
#   0.2 %), the source the rest; plus overlaps cgsol cgdol and junctions cjs cjd.
#   A MOS capacitor needs nothing else: with drain = source (MB1: gate V1, channel on SA) the
#   conduction current the stamp puts into the drain leaves at the source, the same node, and
#   cancels identically (gds ~ 0.1 mS at vds = 0 drops out), and the charge at the shared node is
#   qd + qs = -(qg + qb); with every terminal but the gate on VSS (MC1) only qg (cgg + the
#   overlaps, 0.19 pF) reaches a node of the half circuit. Its gm (~ -1 nS at vds = 0, taken as a
#   magnitude like every gm here) enters nowhere for the same reason.
proc actest::dev_i {op dev vd vg vs} {
    foreach k {gm gmb gds cgg cgs cgd cgb cdd cdg cdb cbg cbd cbs cgsol cgdol cjs cjd} { set $k [q $op $dev $k] }
    set cds [expr {$cdd - $cdg - $cdb}]
    set id [expr {$gm * ($vg - $vs) - $gmb * $vs + $gds * ($vd - $vs)}]
    set qg [expr {$cgg * $vg - $cgd * $vd - $cgs * $vs}]
    set qd [expr {$cdd * $vd - $cdg * $vg - $cds * $vs}]
    set qb [expr {-$cbg * $vg - $cbd * $vd - $cbs * $vs}]
    set qs [expr {-($qg + $qd + $qb)}]
    set qg [expr {$qg + $cgsol * ($vg - $vs) + $cgdol * ($vg - $vd)}]
    set qd [expr {$qd + $cgdol * ($vd - $vg) + $cjd * $vd}]
    set qs [expr {$qs + $cgsol * ($vs - $vg) + $cjs * $vs}]
    return [list [list $id 0.0 [expr {-$id}]] [list $qd $qg $qs]]
}

# The kit resistor's small-signal stamp: a conductance 1/R between its two ends, R the whole
# resistance the simulator reports at the op point (r3_cmc's r_dc: the body 1/geff and both end
# resistances, at the point's temperature and corner; tcl/bench_ac.tcl echoes it into op.tsv as
# op_<dev>_r). r_dc is the small-signal resistance only while no DC current biases the body (the
# r3_cmc body conductance depends on the field): a resistor with more than vmax_res across it is
# refused. The parasitic capacitance of its body to the well/substrate terminal (r3_cmc's ca, cp:
# 0.37 fF per end for the 0.5 x 6.66 um rhigh) is left out: at FA it is 1.3 % of the node, at ZA
# 0.2 % of the MOS capacitor; added, it moves the hand edge by +0.1 % at tt 27.
namespace eval actest { variable vmax_res 0.01 }
proc actest::res_r {op dev} {
    variable vmax_res
    set v [q $op $dev v]
    if {$v > $vmax_res} {
        error [format "half circuit: %s has %.3g V across it at the op point; its r_dc is not its small-signal resistance" $dev $v]
    }
    return [q $op $dev r]
}

# The half circuit from the cell's netlist (connections and devices) and the op points.
# Under the differential drive v1 = +u, v2 = -u every node moves opposite to its mirror image, so
# the unknowns are one node of each pair (SA FA GA NA X1 X2 X5 ZA); the bias nodes are their own
# images and stand still (IBIAS, NBI: what reaches them from one half is cancelled by the other).
# Every device must have its mirror image, else the half circuit does not hold and this fails.
# Devices: MOS (the stamp dev_i), including MOS capacitors (drain = source, or every terminal but
# the gate on VSS): the conduction current a MOS stamp puts into the drain leaves at the source,
# the same node, so it cancels identically and only the charges remain: the gate's cgg (+ the
# overlaps) against the channel (and the bulk row) at the shared node. Kit resistors (rhigh,
# rppd, rsil) are a conductance between their ends (res_r); their third terminal (the well) is
# the bulk and carries no small-signal current here.
# Noise elements: a self-cascode composite (top over bottom, same gate, the top's source the
# bottom's drain and nothing else) is one long device; any other device is one on its own; a
# resistor is one with its thermal noise 4kT/R.
proc actest::half {op cellfile} {
    variable pairs
    set cell [dineg::netlist::read $cellfile negres_core]
    set devs {}; set res {}
    foreach d [dict get $cell devices] {
        set m [string tolower [dict get $d model]]
        if {$m in $dineg::bench::ac_res_models} {
            lassign [dict get $d nodes] n1 n2 nb
            dict set res [dict get $d name] [list $n1 $n2 $nb $m [dict get $d w] [dict get $d l] [res_r $op [dict get $d name]]]
            continue
        }
        if {![regexp {^sg13_\w+_[np]mos$} [dict get $d model]]} {
            error "half circuit: [dict get $d name] is a [dict get $d model], which the hand model has no small-signal stamp for"
        }
        lappend devs [list [dict get $d name] {*}[lrange [dict get $d nodes] 0 2] [dict get $d model] [dict get $d w] [dict get $d l]]
    }
    set present {}
    foreach dv $devs { foreach n [lrange $dv 1 3] { dict set present $n 1 } }
    dict for {rn rv} $res { foreach n [lrange $rv 0 2] { dict set present $n 1 } }
    set map [dict create V1 {1 drive} V2 {-1 drive}]
    set img [dict create V1 V2 V2 V1]
    set unk {}
    foreach {a b} $pairs {
        if {![dict exists $present $a] && ![dict exists $present $b]} continue
        dict set map $a [list 1 $a]; dict set map $b [list -1 $a]; lappend unk $a
        dict set img $a $b; dict set img $b $a
    }
    dict for {n -} $present { if {![dict exists $map $n]} { dict set map $n {0 ""}; dict set img $n $n } }
    set dimg {}
    foreach dv $devs {
        lassign $dv n d g s m w l
        set want [list [dict get $img $d] [dict get $img $g] [dict get $img $s] $m $w $l]
        set im ""
        foreach dv2 $devs { if {[lrange $dv2 1 end] eq $want} { set im [lindex $dv2 0]; break } }
        if {$im eq ""} { error "half circuit: $n ($d $g $s) has no mirror image under V1<->V2 with the pairs {$pairs}" }
        dict set dimg $n $im
    }
    # a resistor's image: the resistor between the images of its ends (either way round), same
    # well, model and size
    dict for {rn rv} $res {
        lassign $rv n1 n2 nb m w l
        set im ""
        dict for {rn2 rv2} $res {
            lassign $rv2 a b c m2 w2 l2
            if {$c eq [dict get $img $nb] && [list $m2 $w2 $l2] eq [list $m $w $l] && \
                ([list $a $b] eq [list [dict get $img $n1] [dict get $img $n2]] || [list $b $a] eq [list [dict get $img $n1] [dict get $img $n2]])} {
                set im $rn2; break
            }
        }
        if {$im eq ""} { error "half circuit: $rn ($n1 $n2) has no mirror image under V1<->V2 with the pairs {$pairs}" }
        dict set dimg $rn $im
    }
    set cnt {}
    foreach dv $devs { foreach n [lrange $dv 1 3] { dict incr cnt $n } }
    dict for {rn rv} $res { foreach n [lrange $rv 0 2] { dict incr cnt $n } }
    set used {}; set elems {}
    foreach t $devs {
        lassign $t tn td tg ts
        foreach b $devs {
            lassign $b bn bd bg bs
            # (a MOS capacitor, drain = source, is never a composite's top or bottom)
            if {$bn ne $tn && $bd eq $ts && $bg eq $tg && [dict get $cnt $ts] == 2 && $td ne $ts && $bd ne $bs} {
                lappend elems [list $tn/$bn $td $bs $tn $bn]; lappend used $tn $bn
            }
        }
    }
    foreach dv $devs {
        if {[lindex $dv 0] ni $used} { lappend elems [list [lindex $dv 0] [lindex $dv 1] [lindex $dv 3] [lindex $dv 0] ""] }
    }
    dict for {rn rv} $res { lappend elems [list $rn [lindex $rv 0] [lindex $rv 1] $rn ""] }
    return [linearise [dict create op $op devs $devs res $res map $map unk $unk img $dimg elems $elems]]
}

# KCL at the unknowns (sum of the currents into the device terminals there) and the current i1
# into the cell at V1, for node values x (dict), drive u and noise excitation exc (dict element ->
# current from its drain to its source inside it). Returns {cond charge i1cond i1charge}.
proc actest::kcl {h x u exc} {
    set op [dict get $h op]
    set V {}
    dict for {n sv} [dict get $h map] {
        lassign $sv sg var
        dict set V $n [expr {$var eq "" ? 0.0 : $var eq "drive" ? $sg * $u : $sg * [dict get $x $var]}]
    }
    set rc {}; set rq {}
    foreach k [concat [dict get $h unk] V1] { dict set rc $k 0.0; dict set rq $k 0.0 }
    foreach dv [dict get $h devs] {
        lassign $dv n d g s
        lassign [dev_i $op $n [dict get $V $d] [dict get $V $g] [dict get $V $s]] ic iq
        foreach node [list $d $g $s] c $ic qq $iq {
            if {[dict exists $rc $node]} {
                dict set rc $node [expr {[dict get $rc $node] + $c}]
                dict set rq $node [expr {[dict get $rq $node] + $qq}]
            }
        }
    }
    dict for {rn rv} [dict get $h res] {
        lassign $rv n1 n2 - - - - r
        set i [expr {([dict get $V $n1] - [dict get $V $n2]) / $r}]
        foreach node [list $n1 $n2] c [list $i [expr {-$i}]] {
            if {[dict exists $rc $node]} { dict set rc $node [expr {[dict get $rc $node] + $c}] }
        }
    }
    foreach el [dict get $h elems] {
        lassign $el e D S
        if {![dict exists $exc $e]} continue
        set i [dict get $exc $e]
        if {[dict exists $rc $D]} { dict set rc $D [expr {[dict get $rc $D] + $i}] }
        if {[dict exists $rc $S]} { dict set rc $S [expr {[dict get $rc $S] - $i}] }
    }
    set unk [dict get $h unk]
    return [list [lmap k $unk {dict get $rc $k}] [lmap k $unk {dict get $rq $k}] [dict get $rc V1] [dict get $rq V1]]
}

# The node equations are linear: (G + jw C) x + (g0 + jw c0) u + n = 0 and
# i1 = (pg + jw pc) x + (pg0 + jw pc0) u (+ the noise current at V1). G, C, ... by superposition.
proc actest::linearise {h} {
    set unk [dict get $h unk]
    set zero {}; foreach k $unk { dict set zero $k 0.0 }
    set cols {}
    foreach k $unk { set x $zero; dict set x $k 1.0; lappend cols [kcl $h $x 0.0 {}] }
    set G {}; set C {}
    for {set i 0} {$i < [llength $unk]} {incr i} {
        lappend G [lmap c $cols {lindex $c 0 $i}]
        lappend C [lmap c $cols {lindex $c 1 $i}]
    }
    lassign [kcl $h $zero 1.0 {}] g0 c0 pg0 pc0
    return [dict merge $h [dict create G $G C $C g0 $g0 c0 $c0 pg0 $pg0 pc0 $pc0 zero $zero \
        pg [lmap c $cols {lindex $c 2}] pc [lmap c $cols {lindex $c 3}]]]
}

# Solve at f (Hz) for drive u and noise excitation exc: returns {x i1}, x a dict node -> complex.
proc actest::hsolve {h f u {exc {}}} {
    set w [expr {2 * acos(-1.0) * $f}]
    set A {}
    foreach gr [dict get $h G] cr [dict get $h C] { lappend A [lmap g $gr c $cr {list $g [expr {$w * $c}]}] }
    set b [lmap g [dict get $h g0] c [dict get $h c0] {list [expr {-$g * $u}] [expr {-$w * $c * $u}]}]
    set i1 [list [expr {[dict get $h pg0] * $u}] [expr {$w * [dict get $h pc0] * $u}]]
    if {[dict size $exc]} {
        lassign [kcl $h [dict get $h zero] 0.0 $exc] nc - ni
        set b [lmap bb $b e $nc {c- $bb [list $e 0.0]}]
        set i1 [c+ $i1 [list $ni 0.0]]
    }
    set x [csolve $A $b]
    foreach xv $x g [dict get $h pg] c [dict get $h pc] { set i1 [c+ $i1 [c* [list $g [expr {$w * $c}]] $xv]] }
    set xd {}
    foreach k [dict get $h unk] xv $x { dict set xd $k $xv }
    return [list $xd $i1]
}

# The first dip of a magnitude curve after fref that could hold its -3 dB edge, in dB against the
# value at fref: the first local minimum (the lowest point before the curve rises again by more
# than 0.1 dB) that lies below `below` dB; shallower dips (a wiggle, a dip to -1 dB before a
# resonance) are stepped over. "" when there is none: the curve falls monotonically through -3 dB
# (or never does), and its edge is a plain crossing.
proc actest::dip_db {fs ms fref {below ""}} {
    variable win_dip
    if {$below eq ""} { set below [expr {-3.0 + $win_dip}] }
    set ref [dineg::bench::ac_at $fs $ms $fref]
    set lo ""
    foreach f $fs m $ms {
        if {$f <= $fref} continue
        if {$lo eq "" || $m < $lo} { set lo $m; continue }
        if {20 * log10($m / $lo) > 0.1} {
            set d [expr {20 * log10($lo / $ref)}]
            if {$d < $below} { return $d }
            set lo $m
        }
    }
    return ""
}

# Which side of the follower-loop resonance an edge lies on: "below" (the edge comes first) or
# "above" (|Z12| peaks above its 100 kHz value before it falls 3 dB). e: an ac_edge result.
proc actest::edge_side {e} {
    return [expr {[dict get $e peak_db] > 0 && [dict get $e f3db] ne "" && [dict get $e f3db] > [dict get $e fpeak] ? "above" : "below"}]
}

# Hand |Z12| of one point on the frequencies fs (the bench's), its -3 dB edge and peaking by the
# bench's own finder, and the pieces behind it:
#   G        -Y12 at DC from the half circuit (g_hand gives it in closed form);
#   cport    the port capacitance: the charge drawn at V1 per volt of vd with every node at its DC
#            movement (the bootstrap factors: X1 moves with V1, SB against it by k0, NA by -2gm_c/gm9,
#            FA by ~ -0.9, ..), f1 = G/(2 pi cport) the edge of -G + jw C alone;
#   cport_by the same charge device by device (dict device -> F; the bootstrap capacitor MB1,
#            gate on V1 and channel on SA, which follows V1 by k0 ~ 0.86, adds
#            [cgb + (1 - k0)(cgs + cgd + overlaps)]/2 per volt of vd: ~ 6 fF of ~ 69 fF at tt 27);
#   fm       the mirror pole gm9/(2 pi C_NA) (C_NA: M9, M10's gate and M1's drain at NA);
#   kmax, fk the follower loop: |SA/V1| (k0 at DC) peaks at fk (FA the loop's high-impedance
#            node, GA the level shifter's output, SA the sink's drain). Since the loop has its
#            series RC (RZ1 into MC1 at ZA) it no longer rings: |SA/V1| is largest at DC;
#   comp     each resistor of the half circuit with its R and the capacitance of its far end
#            (ZA: MC1's gate, 0.19 pF) and the zero of the series RC, 1/(2 pi R C_ZA): the FVF
#            loop's compensation zero, ~ 38 MHz, which a closed-loop pole (~ 36 MHz) all but
#            cancels in Y12. Without the RC the half circuit (ports held) has a pair of poles in
#            the right half plane near 135 MHz (Q ~ -6): the loop oscillates, which a transient of
#            the cell confirms (FA swings 0.7 V pp), and the ac bench shows it as a 17 dB |Z12| peak.
# The model is quasi-static (no NQS, no gate resistance): it holds to 0.2 % on the edge and to
# 0.02 dB on the peaking in the schematic (with the RC, without it, without the bootstrap MB1:
# the same), and the only thing between it and the simulator is PSP's own small-signal stamp.
proc actest::bw_hand {op cellfile fs} {
    variable tol_hand
    set h [half $op $cellfile]
    set pi [expr {acos(-1.0)}]
    set ms {}; set ks {}
    foreach f $fs {
        lassign [hsolve $h $f 1.0] x i1
        # id = i1 (i2 = -i1 in the differential mode), vd = 2u: |Z12| = 2/|i1|
        lappend ms [expr {2.0 / [cabs $i1]}]
        lappend ks [cabs [dict get $x SA]]
    }
    set e [dineg::bench::ac_edge $fs $ms 1e5]
    lassign [hsolve $h 0.0 1.0] x0 i10
    set G [expr {-[lindex $i10 0] / 2}]
    set q1 [dict get $h pc0]
    foreach k [dict get $h unk] c [dict get $h pc] { set q1 [expr {$q1 + $c * [lindex [dict get $x0 $k] 0]}] }
    set cport [expr {$q1 / 2}]
    set ia [lsearch [dict get $h unk] NA]
    set cna [lindex [dict get $h C] $ia $ia]
    set fm [expr {[lindex [dict get $h G] $ia $ia] / (2 * $pi * $cna)}]
    set kmax 0; set fk 0
    foreach f $fs k $ks { if {$k > $kmax} { set kmax $k; set fk $f } }
    # the port charge device by device, every node at its DC movement (x0 is real at f = 0)
    set V {}
    dict for {n sv} [dict get $h map] {
        lassign $sv sg var
        dict set V $n [expr {$var eq "" ? 0.0 : $var eq "drive" ? $sg : $sg * [lindex [dict get $x0 $var] 0]}]
    }
    set cby {}
    foreach dv [dict get $h devs] {
        lassign $dv n d g s
        if {"V1" ni [list $d $g $s]} continue
        lassign [dev_i $op $n [dict get $V $d] [dict get $V $g] [dict get $V $s]] - iq
        set qv 0.0
        foreach node [list $d $g $s] qq $iq { if {$node eq "V1"} { set qv [expr {$qv + $qq}] } }
        dict set cby $n [expr {$qv / 2}]
    }
    # each resistor of the half circuit (one of each image pair) with the capacitance at its ends
    set comp {}
    set unk [dict get $h unk]
    dict for {rn rv} [dict get $h res] {
        lassign $rv n1 n2 - - - - r
        if {[dict exists $comp [dict get $h img $rn]]} continue
        set cs {}
        foreach n [list $n1 $n2] {
            set i [lsearch $unk $n]
            lappend cs [expr {$i < 0 ? "" : [lindex [dict get $h C] $i $i]}]
        }
        lassign $cs c1 c2
        dict set comp $rn [dict create r $r n1 $n1 n2 $n2 c1 $c1 c2 $c2 fz [expr {$c2 eq "" ? "" : 1.0 / (2 * $pi * $r * $c2)}]]
    }
    return [dict merge $e [dict create ms $ms G $G cport $cport cport_by $cby f1 [expr {$G / (2 * $pi * $cport)}] cna $cna fm $fm \
        k0 [lindex [dict get $x0 SA] 0] kmax $kmax fk $fk dip [dip_db $fs $ms 1e5] comp $comp]]
}

# Hand noise current at one point, frequency f (the white floor: 10 MHz). Each element (device, or
# composite as one long device) has the drain noise current 4kT gamma gm, gamma = 2/3 n FNT,
# n = 1 + gmb/gm (long-channel saturation), FNT the kit's thermal-noise factor (lp_fnt: 1 for
# sg13_lv_nmos, 1.85 for sg13_lv_pmos); a composite gives 4kT gamma gm_c with n and FNT of its top.
# How it reaches id: split an element's noise and its image's into a differential part (+i/2 in
# the element, -i/2 in its image) and a common part (+i/2 in both); the common part moves i1 and i2
# alike and leaves id. The differential part is solved in the half circuit (V1, V2 held): |A| is
# id per unit current in the element and minus in its image, so the pair gives
#   in_d^2 += 2 (|A|/2)^2 S = |A|^2 S / 2.
# A resistor (the kit's, stamp res_r) is an element with the thermal noise 4kT/R of its whole
# resistance, T the point's temperature (r3_cmc: body 4kT geff plus each end 4kT/R_end, in series
# the same 4kT/R); its 1/f noise goes with its DC current, which it has none of. A MOS capacitor
# (drain = source) has none: its channel noise circulates within one node (the simulator's only
# remainder is PSP's induced gate noise of MC1, MB1: ~ 0.03 pA/rtHz each at 10 MHz, < 0.1 % of
# in_d^2).
# What comes out (tt 27, 10 MHz): the cross composites and the mirror M9..M12 |A| ~ 1 (the old
# weight 1/2 each); the followers CF1/CF2 and their current sources M14/M15 |A| ~ 2 (weight ~1
# each): the FVF holds the follower's current, so a noise current in it moves SA by i/gs_c and
# both composites at SA (C3, C4) convert that move back into i, one into V1, one mirrored out of
# V2; the level shifters M22..M25 |A| ~ 1 and the compensation resistors RZ1/RZ2 |A| ~ 0.5 (1 %
# of in_d^2), both rising from ~ 0.1 and ~ 0.05 at 1 MHz: the compensated FVF loop's gain, which
# holds SA against them at low frequency, is rolling off here (its RC zero lies near 38 MHz);
# the sinks M20/M21 |A| ~ 0.09; M13, M26, M27 are their own images: weight 0.
# Against the simulator's own per-device contributions at tt 27, 10 MHz: RZ1 0.214 pA/rtHz by
# hand, 0.216 by ngspice (r3_cmc); the hand total runs 2..3.5 % high (PSP's sid lies ~ 10 % under
# 4kT gamma gm in the PMOS sources M14/M15, partly made up by PSP's induced gate noise).
proc actest::noise_hand {op cellfile temp {f 1e7}} {
    variable kB
    set h [half $op $cellfile]
    set img [dict get $h img]
    set kt4 [expr {4 * $kB * ($temp + 273.15)}]
    set terms {}; set seen {}; set s 0.0
    foreach el [dict get $h elems] {
        lassign $el e D S t b
        if {$e in $seen} continue
        set im [join [lmap d [split $e /] {dict get $img $d}] /]
        lappend seen $e $im
        if {$D eq $S} {
            # a MOS capacitor (drain = source): its channel noise circulates between drain and
            # source, one node, and reaches nothing
            set gam ""; set psd 0.0
        } elseif {[dict exists [dict get $h res] $e]} {
            # a resistor: thermal noise 4kT/R (its 1/f noise goes with the DC current it has not)
            set gam ""
            set psd [expr {$kt4 / [lindex [dict get $h res $e] 6]}]
        } else {
            set gm [expr {$b ne "" ? [lindex [composite $op $t $b] 0] : [q $op $t gm]}]
            set gam [expr {2 / 3.0 * (1 + [q $op $t gmb] / [q $op $t gm]) * [q $op $t lp_fnt]}]
            set psd [expr {$kt4 * $gam * $gm}]
        }
        set a 0.0
        if {$im ne $e && $psd > 0} {
            lassign [hsolve $h $f 0.0 [dict create $e 1.0 $im -1.0]] - i1
            set a [cabs $i1]
        }
        set p [expr {0.5 * $a * $a * $psd}]
        set s [expr {$s + $p}]
        lappend terms [list $e $im $a $gam $psd $p]
    }
    return [dict create in [expr {sqrt($s)}] terms $terms]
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
    # the records other tests left (the va ac sweep of test_4, say) are the baseline: a refused
    # input must neither add a record nor touch one
    set snap {}
    foreach f [lsort [glob -nocomplain [R meas ac-*] [R meas noise-*]]] { lappend snap $f [file mtime $f] [file size $f] }
    foreach b {ac noise} {
        fails {code '16' is out of range} $b -code 16
        fails {unknown corner 'zz'} $b -corner zz
    }
    fails {points per decade '19'} ac -ppd 19
    fails {does not span the reference frequency} ac -fstart 2e5
    set now {}
    foreach f [lsort [glob -nocomplain [R meas ac-*] [R meas noise-*]]] { lappend now $f [file mtime $f] [file size $f] }
    check {$now eq $snap} "a bad input left or changed a record:\nbefore $snap\nafter $now"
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
    check {[actest::within 1.0499 1 0.05] && ![actest::within 1.0501 1 0.05]} "within: +5 % edge"
    check {[actest::samesign -1 -2] && ![actest::samesign -1 2] && ![actest::samesign 1 -2]} "samesign"
    # the ill-conditioned edge: a dip within 1 dB of -3 dB in either curve, on each side
    check {![actest::edge_conditioned -3.99 ""] && [actest::edge_conditioned -4.01 ""]} "edge window: -4 dB side"
    check {![actest::edge_conditioned "" -2.01] && [actest::edge_conditioned "" -1.99]} "edge window: -2 dB side"
    check {[actest::edge_conditioned "" ""] && ![actest::edge_conditioned -20 -3.0]} "edge window: none, or one curve in it"
    check {[actest::within_db -3.0 -3.49 0.5] && ![actest::within_db -3.0 -3.51 0.5] && ![actest::within_db "" -3.0 0.5]} "dip tolerance 0.5 dB"
    # the half circuit's complex solver on a system with a known answer
    set x [actest::csolve {{{0 0} {2 1}} {{1 -1} {3 0}}} [list [actest::c* {2 1} {1 2}] [actest::c+ [actest::c* {1 -1} {0.5 0}] [actest::c* {3 0} {1 2}]]]]
    check {abs([lindex $x 0 0] - 0.5) < 1e-12 && abs([lindex $x 0 1]) < 1e-12 && abs([lindex $x 1 0] - 1) < 1e-12 && abs([lindex $x 1 1] - 2) < 1e-12} "csolve (with a pivot): $x"
    # the spec gates of the two rows, just past their limits
    dineg::spec::load [dineg::path spec spec.tsv]
    check {![dineg::spec::hold bw_z12 99.9] && [dineg::spec::hold bw_z12 100.1]} "bw_z12 gate: 99.9 must fail, 100.1 pass"
    check {![dineg::spec::hold noise 100.1] && [dineg::spec::hold noise 99.9]} "noise gate: 100.1 must fail, 99.9 pass"
    # the stamps of the kit resistor and of a MOS capacitor on a half circuit with a known answer:
    # V1 - R - ZA, ZA loaded by a MOS capacitor with its channel (drain = source) on ZA and its gate
    # on VSS (gm, gds large: a conduction current that did not cancel would show), and its image
    # on V2/ZB. Differential: i1 = u jwC/(1 + jwRC), C = cgs + cgd + cbd + cbs + the overlaps + the
    # junctions = 100 fF; at f = 1/(2 pi R C) |i1| = wC/sqrt(2). The resistor's noise reaches V1
    # by jwRC/(1 + jwRC): |A| = 1/sqrt(2) there, PSD 4kT/R; the capacitor's channel noise none.
    set cf [R stamp negres_core.spice]
    file mkdir [file dirname $cf]
    set fh [open $cf w]
    puts $fh ".subckt negres_core V1 V2 IBIAS VDD VSS\nXRZ1 V1 ZA VSS rhigh w=0.5u l=5u\nXRZ2 V2 ZB VSS rhigh w=0.5u l=5u"
    puts $fh "XMC1 ZA VSS ZA VSS sg13_lv_nmos w=2u l=2u ng=1\nXMC2 ZB VSS ZB VSS sg13_lv_nmos w=2u l=2u ng=1\n.ends negres_core"
    close $fh
    set R0 2e4; set C0 1e-13
    set sop {}
    foreach d {rz1 rz2} { dict set sop op_${d}_r $R0; dict set sop op_${d}_rbody [expr {$R0 - 300}]; dict set sop op_${d}_v 1e-6 }
    foreach d {mc1 mc2} {
        foreach k $dineg::bench::ac_quantities { dict set sop op_${d}_$k 0.0 }
        foreach {k v} {gm 1e-3 gmb 1e-4 gds 1e-3 cgs 40e-15 cgd 40e-15 cgg 85e-15 cgb 5e-15 cdd 30e-15 cdg 25e-15 cdb 3e-15
                       cbg 5e-15 cbd 3e-15 cbs 3e-15 cgsol 2e-15 cgdol 2e-15 cjs 5e-15 cjd 5e-15 lp_fnt 1} { dict set sop op_${d}_$k $v }
        dict set sop op_${d}_pol 1
    }
    set h [actest::half $sop $cf]
    set f0 [expr {1 / (2 * acos(-1) * $R0 * $C0)}]
    lassign [actest::hsolve $h $f0 1.0] - i1
    set want [expr {2 * acos(-1) * $f0 * $C0 / sqrt(2)}]
    check {abs([actest::cabs $i1] / $want - 1) < 1e-9} "resistor + MOS capacitor: |i1| [actest::cabs $i1] at 1/(2 pi R C), expected $want"
    set nh [actest::noise_hand $sop $cf 27 $f0]
    set tr [lsearch -inline -index 0 [dict get $nh terms] RZ1]
    set tc [lsearch -inline -index 0 [dict get $nh terms] MC1]
    check {abs([lindex $tr 2] * sqrt(2) - 1) < 1e-9 && abs([lindex $tr 4] / (4 * $::actest::kB * 300.15 / $R0) - 1) < 1e-12} "resistor noise: |A| [lindex $tr 2], PSD [lindex $tr 4]"
    check {[lindex $tc 5] == 0} "a MOS capacitor's channel noise reached id: [lindex $tc 5]"
    check {[llength [dict get $h elems]] == 4} "a MOS capacitor was taken for a composite: [dict get $h elems]"
    # the resistor's r_dc is its small-signal resistance only with no DC voltage across it
    dict set sop op_rz1_v 0.0099
    check {![catch {actest::half $sop $cf}]} "a resistor with 9.9 mV across it was refused"
    dict set sop op_rz1_v -0.0101
    set caught [catch {actest::half $sop $cf} msg]
    check {$caught && [string match "*not its small-signal*" $msg]} "a resistor with 10.1 mV across it was taken: $msg"
    return "1 %, 5 %, 35 %, sign, the edge window (1 dB about -3 dB) and dip tolerance (0.5 dB), the solver, the resistor and MOS-capacitor stamps (|i1|, resistor noise weight and PSD, capacitor noise none, the 10 mV bias limit) and the bw_z12 / noise gates hold at their edges"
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
    check {[actest::dip_db $fs $ms 1e5] eq ""} "single pole: a dip [actest::dip_db $fs $ms 1e5] dB found"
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
    # falls, recovers, falls again: the first downward crossing, not the last; the dip is -6.02 dB
    set ms3 [lmap f $fs {expr {$f < 1e7 ? 1e4 : $f < 1e8 ? 5e3 : $f < 1e9 ? 1e4 : 1e3}}]
    set e3 [dineg::bench::ac_edge $fs $ms3 1e5]
    check {[dict get $e3 f3db] > 8e6 && [dict get $e3 f3db] < 1e7} "the first crossing was not taken: [dict get $e3 f3db]"
    check {abs([actest::dip_db $fs $ms3 1e5] + 6.0206) < 1e-3} "dip of the recovering curve: [actest::dip_db $fs $ms3 1e5] dB, expected -6.02"
    # the follower-loop shape: a dip to -2.9 dB (no edge there), a resonance, then the fall: the
    # edge lies past the resonance, and a dip 0.2 dB deeper pulls it below: why the edge is
    # compared only away from -3 dB
    foreach dd {-2.9 -3.1} {
        set ms5 [lmap f $fs {expr {1e4 * ($f < 1e8 ? pow(10, $dd / 20 * log10($f / 1e5) / 3.0) : 3 * pow(10, $dd / 20) * ($f < 3e8 ? 1 : (3e8 / $f) ** 2))}}]
        set e5 [dineg::bench::ac_edge $fs $ms5 1e5]
        dict set f5 $dd [dict get $e5 f3db]
    }
    check {[dict get $f5 -2.9] > 3e8 && [dict get $f5 -3.1] < 1e8} "dip at -2.9 / -3.1 dB: edges [dict get $f5 -2.9] / [dict get $f5 -3.1] Hz"
    # never falls 3 dB (only 2.9 dB by the end): flagged, no number
    set ms4 [lmap f $fs {expr {1e4 * pow(10, -2.9 / 20 * log10($f / 1e4) / 6.0)}}]
    set e4 [dineg::bench::ac_edge $fs $ms4 1e5]
    check {[dict get $e4 beyond] && [dict get $e4 f3db] eq ""} "a curve that never falls 3 dB gave '[dict get $e4 f3db]'"
    # the bench refuses to record it: a sweep that stops at 10 MHz never sees the edge
    fails {beyond the sweep} ac -temp 50 -fstop 1e7
    check {![file exists [R meas ac-sch-tt-50.tsv]]} "a bandwidth beyond the sweep left a record"
    return [format "single pole %.4g Hz -> %.4g Hz; Q=2 edge %.4g Hz (exact %.4g), peak %.2f dB; dip -2.9 / -3.1 dB -> edge %.3g / %.3g Hz; flat curve flagged" \
        $fp $f3 [dict get $e2 f3db] $f3x [dict get $e2 peak_db] [dict get $f5 -2.9] [dict get $f5 -3.1]]
}

test ac_r12_against_dc_slope {
    ok iv -corner tt -temp 27 -codes {1 8 15}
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

test ac_op_probes {
    # the op points come from the devices of the cell actually simulated: the core (left by the
    # test above) and every design-study candidate, each in a run root of its own so its figures
    # never reach this run's spec check
    set core [dineg::path cells negres_core negres_core.spice]
    set n [actest::probes_match [actest::op ac-sch-tt-27] $core]
    set rep [list "negres_core: $n devices"]
    set before [actest::meas ac-sch-tt-27]
    foreach f [lsort [glob -nocomplain [dineg::path cells negres_core explore *.spice]]] {
        set c [file rootname [file tail $f]]
        set root [R cand $c]
        lassign [flow -env [dict create DINEG_RUNS $root] ac -cell $f -dut core] st out
        if {$st} { error "ac -cell $f failed: $out" }
        set n [actest::probes_match [actest::op ac-sch-tt-27-core $root] $f]
        lappend rep "$c: $n devices"
    }
    check {[actest::meas ac-sch-tt-27] eq $before} "a candidate's run changed this run's record ac-sch-tt-27"
    actest::probes_match [actest::op ac-sch-tt-27] $core
    return "op.tsv probes every MOS device (polarity from the model) and every kit resistor of the cell simulated: [join $rep {; }]"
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
    # the extracted view has no op probes (other device names)
    check {![llength [glob -nocomplain [R ac-pex-*-* op.tsv]]]} "an extracted run left op points"
    # The extracted view adds capacitance: slower than the schematic. Compared where both edges
    # are well conditioned (no dip within 1 dB of -3 dB before them) and on the same side of the
    # follower-loop resonance: added capacitance also moves and damps the resonance, and where
    # the dip before it lies near -3 dB a few fF move the edge across it (to ~300 MHz).
    set skip {}; set ncmp 0
    foreach c $::actest::corners {
        foreach t $::actest::temps {
            set e {}; set dips {}
            foreach v {sch pex} {
                lassign [dineg::bench::ac_read [R ac-$v-$c-$t z12.dat]] fs ms
                dict set e $v [dineg::bench::ac_edge $fs $ms 1e5]
                dict set dips $v [actest::dip_db $fs $ms 1e5]
            }
            if {![actest::edge_conditioned [dict get $dips sch] [dict get $dips pex]] || \
                [actest::edge_side [dict get $e sch]] ne [actest::edge_side [dict get $e pex]]} {
                set why [lmap v {sch pex} {format "%s %.0f MHz %s the resonance, dip %s" $v [expr {[dict get $e $v f3db] / 1e6}] \
                    [actest::edge_side [dict get $e $v]] [expr {[dict get $dips $v] eq "" ? "none" : [format "%.2f dB" [dict get $dips $v]]}]}]
                lappend skip "$c/$t ([join $why {, }])"
                continue
            }
            incr ncmp
            set bs [dict get [actest::meas ac-sch-$c-$t] bw_z12]; set bp [dict get [actest::meas ac-pex-$c-$t] bw_z12]
            check {$bp < $bs} "$c $t: extracted bandwidth $bp MHz is not below the schematic's $bs MHz"
        }
    }
    check {$ncmp >= 10} "pex against sch compared at only $ncmp of 15 points: [join $skip {; }]"
    lappend rep [format "pex below sch at %d points; not compared: %s; 30 points in %.1f s" $ncmp [expr {[llength $skip] ? [join $skip {; }] : "none"}] $dt]
    # the sign-off gate of the extracted view: bandwidth ratio and peaking rise at every point
    set g [dineg::bench::ac_pex_rows [R meas] $::actest::corners $::actest::temps]
    check {![llength [dict get $g missing]]} "points without both views: [dict get $g missing]"
    check {![llength [dict get $g bad]]} "the extracted view breaks the gate:\n[join [dict get $g bad] \n]"
    lappend rep [lindex [dict get $g text] end]
    return [join $rep \n]
}

test ac_pex_gate_both_ways {
    # synthetic points around each limit of the extracted-against-schematic gate (ac_pex_limits):
    # schematic 200 MHz, 0.50 dB; each case moves one figure just inside or just past one limit
    set sch {bw_z12 200.0 z12_peak_db 0.5}
    set rep {}
    foreach {case bw pk ok} {
        ratio_in_lo 140.2 1.0 1   ratio_out_lo 139.8 1.0 0
        ratio_in_hi 199.8 1.0 1   ratio_out_hi 200.2 1.0 0
        rise_in     160.0 2.49 1  rise_out     160.0 2.51 0
    } {
        lassign [dineg::bench::ac_pex_gate $case $sch [dict create bw_z12 $bw z12_peak_db $pk]] r k bad
        check {$ok ? ![llength $bad] : [llength $bad] == 1} "$case (ratio [format %.4f $r], rise [format %.2f $k] dB): [expr {$ok ? "should pass" : "should fail once"}]: $bad"
        lappend rep "$case [expr {$ok ? "passes" : "fails"}]"
    }
    # the absolute peaking limit on its own: a schematic already peaking 1.5 dB
    foreach {case pk ok} {peak_in 2.99 1 peak_out 3.01 0} {
        lassign [dineg::bench::ac_pex_gate $case {bw_z12 200.0 z12_peak_db 1.5} [dict create bw_z12 160.0 z12_peak_db $pk]] - - bad
        check {$ok ? ![llength $bad] : [llength $bad] == 1 && [string match "*at most 3.0 dB*" [lindex $bad 0]]} "$case: $bad"
        lappend rep "$case [expr {$ok ? "passes" : "fails"}]"
    }
    # one point among many fails, the rest pass; the worst ratio and rise found in either order
    set d [R ac-gate-cases]
    file delete -force $d; file mkdir $d
    foreach {c sbw spk pbw ppk} {tt 200 0.5 160 1.5   ss 180 0.4 120 1.2   ff 220 0.6 180 2.4} {
        foreach {v bw pk} [list sch $sbw $spk pex $pbw $ppk] {
            set fh [open $d/ac-$v-$c-27.tsv w]; puts $fh "bw_z12\t$bw\t$v $c 27\nz12_peak_db\t$pk\t$v $c 27"; close $fh
        }
    }
    set g [dineg::bench::ac_pex_rows $d {tt ss ff} 27]
    check {[llength [dict get $g bad]] == 1 && [string match "ss/27: *" [lindex [dict get $g bad] 0]]} "ss alone should fail (ratio 0.667): [dict get $g bad]"
    check {[lindex [dict get $g worst_ratio] 1] eq "ss/27" && [lindex [dict get $g worst_rise] 1] eq "ff/27"} "worst ratio at ss, worst rise at ff: [dict get $g worst_ratio] [dict get $g worst_rise]"
    set g2 [dineg::bench::ac_pex_rows $d {ff ss tt} 27]
    check {[dict get $g2 worst_ratio] eq [dict get $g worst_ratio] && [dict get $g2 worst_rise] eq [dict get $g worst_rise]} "the worst depends on the order: [dict get $g2 worst_ratio] [dict get $g2 worst_rise]"
    # a point with one view missing is reported, a record without its figure refused
    file delete $d/ac-pex-tt-27.tsv
    check {[dict get [dineg::bench::ac_pex_rows $d {tt} 27] missing] eq {{tt/27 pex}}} "a missing view not reported"
    set fh [open $d/ac-pex-tt-27.tsv w]; puts $fh "bw_z12\t160\tpex tt 27"; close $fh
    refuses {dineg::bench::ac_pex_rows $d {tt} 27} "*no record z12_peak_db*" "a record without peaking"
    refuses {dineg::bench::ac_pex_gate p $sch {bw_z12 x z12_peak_db 1}} "*not a number*" "a garbled figure"
    return [join $rep "; "]
}

test ac_pex_coupling_placement {
    # The extracted view places each coupling on its 2 largest node pairs (tcl/extract.tcl); the same
    # extraction with every coupling spread over all of its nets' subnodes (-pieces 0, ten times the
    # capacitors) gives the same |Z12| at tt 27 C: the placement is not what the figures depend on.
    need_pex
    set d [R pex-allpieces]
    file delete -force $d; file mkdir $d
    file copy [R cdl] $d/cdl
    file copy [R layout] $d/layout
    set renv [list DINEG_RUNS $d]
    set out [ok -env $renv pex -pieces 0]
    regexp {\((\d+) capacitors} $out -> nall
    ok -env $renv ac -view pex -corner tt -temp 27
    if {![file exists [R meas ac-pex-tt-27.tsv]]} { ok ac -view pex -corner tt -temp 27 }
    set a [actest::meas ac-pex-tt-27]
    set fh [open $d/meas/ac-pex-tt-27.tsv]; set x [read $fh]; close $fh
    set b {}
    foreach l [split [string trim $x] \n] { dict set b [lindex [split $l \t] 0] [lindex [split $l \t] 1] }
    set dbw [expr {([dict get $b bw_z12] / [dict get $a bw_z12] - 1) * 100}]
    set dpk [expr {[dict get $b z12_peak_db] - [dict get $a z12_peak_db]}]
    check {abs($dbw) <= 0.5 && abs($dpk) <= 0.05} [format "spread over every subnode: bandwidth %+.3f %%, peaking %+.3f dB (limits 0.5 %%, 0.05 dB)" $dbw $dpk]
    return [format "%d capacitors: bandwidth %.2f against %.2f MHz (%+.3f %%), peaking %.3f against %.3f dB" $nall \
        [dict get $b bw_z12] [dict get $a bw_z12] $dbw [dict get $b z12_peak_db] [dict get $a z12_peak_db]]
}

test ac_bandwidth_hand {
    # every schematic point the sweep left (tt 27 and the extremes among them)
    set core [dineg::path cells negres_core negres_core.spice]
    set rep {}; set worst 0; set wat ""; set held {}; set worstg 0
    foreach c $::actest::corners {
        foreach t $::actest::temps {
            set op [actest::op ac-sch-$c-$t]
            lassign [dineg::bench::ac_read [R ac-sch-$c-$t z12.dat]] fs ms
            set sim [dineg::bench::ac_edge $fs $ms 1e5]
            set m [actest::meas ac-sch-$c-$t]
            set bw [expr {[dict get $m bw_z12] * 1e6}]
            set h [actest::bw_hand $op $core $fs]
            # DC: the half circuit's Z12 against the bench's, and G by hand (closed form)
            set z0 [dict get $m z12_100k]
            check {[actest::within [expr {-1.0 / [dict get $h G]}] $z0 $::actest::tol_r12]} \
                [format "%s %s: half-circuit Z12(0) %.1f ohm against the bench's %.1f ohm (limit 1 %%)" $c $t [expr {-1.0 / [dict get $h G]}] $z0]
            set g [actest::g_hand $op]
            set dg [expr {100 * (-1.0 / [dict get $g G] / $z0 - 1)}]
            check {[actest::within [expr {-1.0 / [dict get $g G]}] $z0 $::actest::tol_hand]} \
                [format "%s %s: R12 = -1/G by hand %.1f ohm against the bench's %.1f ohm (limit 35 %%)" $c $t [expr {-1.0 / [dict get $g G]}] $z0]
            if {abs($dg) > abs($worstg)} { set worstg $dg }
            # the -3 dB edge where it is well conditioned; the dip where it is not
            set dsim [actest::dip_db $fs $ms 1e5]; set dh [dict get $h dip]
            if {[actest::edge_conditioned $dsim $dh]} {
                set f3 [dict get $h f3db]
                check {$f3 ne "" && [actest::within $f3 $bw $::actest::tol_hand]} \
                    [format "%s %s: hand -3 dB edge %s MHz against the bench's %.1f MHz (limit 35 %%)" $c $t [expr {$f3 eq "" ? "none" : [format %.1f [expr {$f3 / 1e6}]]}] [expr {$bw / 1e6}]]
                set d [expr {100 * ($f3 / $bw - 1)}]
                if {abs($d) > abs($worst)} { set worst $d; set wat "$c/$t" }
            } else {
                # the dips again, each counted from -3 dB + window + tolerance, so a dip just
                # shallower than the window's edge in one curve still meets its partner
                set lb [expr {-3.0 + $::actest::win_dip + $::actest::tol_dip}]
                set dsim [actest::dip_db $fs $ms 1e5 $lb]; set dh [actest::dip_db $fs [dict get $h ms] 1e5 $lb]
                check {[actest::within_db $dsim $dh $::actest::tol_dip]} \
                    "$c $t: the edge is ill-conditioned (dip near -3 dB) and the dips differ: bench $dsim dB, hand $dh dB (limit $::actest::tol_dip dB)"
                set f3 [dict get $h f3db]
                lappend held [format "%s/%s (dip bench %.2f dB, hand %.2f dB; edge bench %.0f MHz, hand %s MHz)" $c $t $dsim $dh [expr {$bw / 1e6}] \
                    [expr {$f3 eq "" ? "none" : [format %.0f [expr {$f3 / 1e6}]]}]]
            }
            # the follower-loop resonance: where |Z12| peaks
            if {[dict get $sim peak_db] > 1} {
                check {[actest::within [dict get $h fpeak] [dict get $sim fpeak] $::actest::tol_hand]} \
                    [format "%s %s: hand |Z12| peak at %.0f MHz against the bench's %.0f MHz (limit 35 %%)" $c $t [expr {[dict get $h fpeak] / 1e6}] [expr {[dict get $sim fpeak] / 1e6}]]
            }
            if {"$c/$t" in {tt/27 ss/125 ff/-40 sf/125}} {
                set cby [dict get $h cport_by]
                set cmp {}
                dict for {rn rc} [dict get $h comp] {
                    lappend cmp [format "%s %.2f kohm from %s (%.1f fF) into %s (%.1f fF): zero 1/(2 pi R C_%s) %.1f MHz" $rn [expr {[dict get $rc r] / 1e3}] \
                        [dict get $rc n1] [expr {[dict get $rc c1] * 1e15}] [dict get $rc n2] [expr {[dict get $rc c2] * 1e15}] [dict get $rc n2] [expr {[dict get $rc fz] / 1e6}]]
                }
                set mbs [lmap {d v} $cby {expr {[string match -nocase MB* $d] ? [format "%s %.1f fF" $d [expr {$v * 1e15}]] : [continue]}}]
                lappend rep [format "%s %s: compensation: %s; port capacitance from the bootstrap capacitors: %s" $c $t \
                    [expr {[llength $cmp] ? [join $cmp {; }] : "none"}] [expr {[llength $mbs] ? [join $mbs {, }] : "none"}]]
                lappend rep [format "%s %s: bench %.1f MHz, hand %.1f MHz (%+.1f %%); G %.2f uS (closed form 1/2 (gm_c + gs_c k0)(1 + m), gm_c %.1f uS, gs_c %.1f uS, k0 = gm_c/gs_c %.3f, m %.3f: R12 %+.1f %%); C_port %.1f fF, G/(2 pi C) %.0f MHz; mirror pole %.0f MHz (C_NA %.1f fF); follower loop |SA/V1| %.3f at DC, largest %.3f at %.3g MHz; |Z12| peak bench %.2f dB at %.0f MHz, hand %.2f dB at %.0f MHz" \
                    $c $t [expr {$bw / 1e6}] [expr {[dict get $h f3db] / 1e6}] [expr {100 * ([dict get $h f3db] / $bw - 1)}] \
                    [expr {[dict get $h G] * 1e6}] [expr {[dict get $g gmc] * 1e6}] [expr {[dict get $g gsc] * 1e6}] [dict get $g k0] [dict get $g m] $dg \
                    [expr {[dict get $h cport] * 1e15}] [expr {[dict get $h f1] / 1e6}] [expr {[dict get $h fm] / 1e6}] [expr {[dict get $h cna] * 1e15}] \
                    [dict get $h k0] [dict get $h kmax] [expr {[dict get $h fk] / 1e6}] \
                    [dict get $sim peak_db] [expr {[dict get $sim fpeak] / 1e6}] [dict get $h peak_db] [expr {[dict get $h fpeak] / 1e6}]]
            }
        }
    }
    lappend rep [format "worst hand edge deviation %+.1f %% at %s (well-conditioned points); worst closed-form R12 %+.1f %%" $worst $wat $worstg]
    lappend rep "edge held by its dip (ill-conditioned): [expr {[llength $held] ? [join $held {; }] : {none}}]"
    return [join $rep \n]
}

test noise_sweep_and_hand {
    set core [dineg::path cells negres_core negres_core.spice]
    set t0 [clock milliseconds]
    ok sweep -bench noise -views sch -corners $::actest::corners -temps $::actest::temps
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    set rep {}; set worst ""; set wh 0; set ww 0; set wwat ""
    set line ""
    foreach c $::actest::corners {
        foreach t $::actest::temps {
            set m [actest::meas noise-sch-$c-$t]
            set vn [dict get $m noise]; set in [expr {[dict get $m noise_in] * 1e-12}]
            # the referral: vn = in_d * |Z12|, |Z12| from the AC bench at 1 MHz (another bench)
            lassign [dineg::bench::ac_read [R ac-sch-$c-$t z12.dat]] fs ms
            set z1m [dineg::bench::ac_at $fs $ms 1e6]
            check {[actest::within $vn [expr {$in * $z1m * 1e9}] 0.01]} "$c $t: vn $vn nV/rtHz is not in_d x |Z12(1 MHz)| from the AC bench"
            set h [actest::noise_hand [actest::op ac-sch-$c-$t] $core $t]
            set hin [dict get $h in]
            check {[actest::within $in $hin $::actest::tol_hand]} \
                [format "%s %s: in_d %.3f pA/rtHz against 4kT gamma gm %.3f pA/rtHz (limit 35 %%)" $c $t [expr {$in * 1e12}] [expr {$hin * 1e12}]]
            set in10 [actest::in_at noise-sch-$c-$t 1e7]
            check {[actest::within $in10 $hin $::actest::tol_white]} \
                [format "%s %s: white floor in_d(10 MHz) %.3f pA/rtHz against 4kT gamma gm %.3f (limit 5 %%)" $c $t [expr {$in10 * 1e12}] [expr {$hin * 1e12}]]
            set d [expr {100 * ($hin / $in - 1)}]; set dw [expr {100 * ($hin / $in10 - 1)}]
            if {abs($d) > abs($wh)} { set wh $d }
            if {abs($dw) > abs($ww)} { set ww $dw; set wwat $c/$t }
            append line [format " %s/%s %.2f nV %.3f pA;" $c $t $vn [expr {$in * 1e12}]]
            if {$worst eq "" || $vn > [lindex $worst 0]} { set worst [list $vn $c $t] }
            if {"$c/$t" eq "tt/27"} {
                set tot [expr {$hin * $hin}]
                set parts {}
                foreach tm [lsort -real -decreasing -index 5 [dict get $h terms]] {
                    lassign $tm e im a gam psd p
                    lappend parts [format "%s+%s |A| %.3f %.1f%%" $e $im $a [expr {100 * $p / $tot}]]
                }
                set tt27 [format "tt 27: in_d(10 MHz) bench %.3f, hand %.3f pA/rtHz (%+.1f %%); contributors (|A|: id per unit differential excitation of the pair, share of in_d^2): %s" \
                    [expr {$in10 * 1e12}] [expr {$hin * 1e12}] $dw [join $parts {; }]]
            }
        }
    }
    lappend rep "vn, in_d at 1 MHz:$line"
    lappend rep $tt27
    lappend rep [format "worst noise %.2f nV/rtHz at %s %s C (limit 100); hand (gamma_n = 2/3 n, gamma_p = 2/3 n x 1.85) against in_d(1 MHz) worst %+.1f %%, against in_d(10 MHz) worst %+.1f %% at %s" \
        {*}$worst $wh $ww $wwat]
    lappend rep [format "15 points in %.1f s" $dt]
    return [join $rep \n]
}
