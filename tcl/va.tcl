# va.tcl: the Verilog-A view (cells/negres_core/negres_core.va). Its parameters are fitted from
# the transistor op points (tcl/hand.tcl) by `make vaparams` into cells/negres_core/va_params.tsv,
# committed and frozen: a netlist change the model does not know about shows as disagreement.
# dineg::va::dut compiles the model with OpenVAF (once per run root and source content:
# dineg::va::osdi) and writes the .model card of one corner into a run folder (tcl/bench.tcl calls
# it for -view va). dineg::va::model is the model's DC law
# in Tcl (the same expressions as the .va), for the fit and the tests; the fits of the 15 points
# run in parallel through the helper step vafit. The ac terms (the follower loop's tracking, the
# bootstrap, the mirror's zero) are fitted at code 8 to an ac run of the transistors (the ac
# bench's deck, benches/ac.spice, which also writes the source node's response SA/V1), and
# dineg::va::yac is the model's small-signal Y12 in Tcl, for that fit and the tests.

namespace eval dineg::va {
    variable module negres_core_va
    # columns of va_params.tsv after corner and temp (the model's <name>_lo/_mid/_hi), in the
    # order of negres_core.va: the bias diode; the effective-current law Ie (R12 at the origin);
    # the composites' balance-current law Ic; the composites' EKV constants and the source
    # threshold vt, floor sfl, compression theta and tracking gam, gamd (large signal); the
    # capacitances and lags (ac): the port capacitance, the mirror pole and its zero, the follower
    # loop's tracking Q(s) = (1 + tsz s)/(1 + tsrc s + tsrc tsr2 s^2), the bootstrap (kboot, cboot),
    # the C1/C2 gates that see the opposite source (cgq); ic8 the Ic the times were taken at
    variable cols {rbias ileak g0 p iw q icc mcc ic m ip ilc gc icap mc iq k n vt sfl theta gam gamd kfl kp an imx0 imx1 kb ibmax cport cmir pmir tsrc tsr2 tsz kboot cboot cgq tmz ic8}
    # the three temperatures the model interpolates between (C)
    variable temps {-40 27 125}
    # fixed model constants, written into every card (negres_core.va has the same defaults):
    # iref the current scale of the laws, hsoft the softness of the headroom (V), ku the softness
    # of the window opening and ke of the hold of its exponent at 0, vclip the softness of the
    # ports' hold within the rails (V), vmo how far past a rail the outputs follow (V), tcm the
    # low-pass of the common mode the headroom follows (s)
    variable fixed {iref 1e-6 hsoft 5e-3 ku 4 ke 20 vclip 0.02 vmo 0.1 tcm 1e-6}
    # fit quality, informative only: worst R12 error of the law over codes 0-15 and beyond (%), worst
    # large-signal error over the core's DC sweep (lssweep, % of the code's full scale), worst |Z12| error
    # of the model's small signal (yac) against the transistors' ac run at 1, 10, 50, 100 MHz
    # and at the -3 dB edge (%, code 8)
    variable info {fit_r12_maxerr fit_ls_maxerr fit_ac_maxerr}
    # the ranges negres_core.va declares: these columns must be > 0, these >= 0, these in -1..1
    variable positive {rbias g0 q icc mcc ic m gc icap mc iq k n kfl kp an imx0 ibmax pmir tsrc tsr2 ic8}
    variable nonneg {ileak iw ip ilc theta gam gamd imx1 kb cport cmir cboot cgq}
    variable unit {kboot}
    # the laws are fitted to op points at codes 0-15 and at these multiples of I_LSB beyond code 15
    # (dineg::hand::beyond): at the bcs resistor corner the DAC's code 15 delivers 11 % more I0
    # than the design law's, which the model, fitted at the named corners, must still carry
    variable beyond {16 17}
    # the large-signal fit: the transistors' DC sweep of vd (benches/ivsweep.spice, the core alone,
    # codes 0-15, Vcm 0.6 V) over +-lsrange in lsstep; the fit takes the points within +-lsnear
    # every lsfine, weighted lsweight, and beyond it every lscoarse (V)
    # every lsfine, weighted lsweight, and beyond it every lscoarse (V); and R12 as the slope over
    # +-lsg (V), weighted lsgweight on its relative error
    variable lssweep {lsrange 1.2 lsstep 0.01 lsnear 0.25 lsfine 0.02 lscoarse 0.05 lsweight 3.0 lsg 0.002 lsgweight 100.0}
    # and along the edge of the ports' square where one gate is at the rail (V2 = VDD, V1 swept
    # from 0 to VDD in edgestep, benches/edge.spice): there the composite at full gate drive meets
    # its drain's headroom, which the sweep about 0.6 V never reaches (the current the cell carries
    # at most, tcl/bench_bound.tcl), weighted edgeweight
    variable lsedge {edgestep 0.1 edgeweight 1.0}
    # the ac run the ac terms are fitted to (code 8, the ac bench's deck): points per decade and
    # span; the source response is fitted over srcband, Y12 over yband (Hz); the model's |Z12|
    # is held against the transistors' at acfreqs and at the -3 dB edge (fit_ac_maxerr, and
    # tests/test_4_hand_va.tcl against the simulated view)
    variable acrun {ppd 20 fstart 1e5 fstop 1e9}
    variable srcband {1e5 1e9}
    variable yband {1e6 5e8}
    variable acfreqs {1e6 1e7 5e7 1e8}
    # the agreement the view holds there (|Z12| and the edge, %)
    variable aclimit 10.0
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

# ---- The model's laws, in Tcl: the same expressions as negres_core.va, for the fit and the tests.

proc dineg::va::ut {temp} { return [expr {1.380649e-23 * ($temp + 273.15) / 1.602176634e-19}] }
proc dineg::va::softplus {u} { return [expr {max($u, 0.0) + log(1 + exp(-abs($u)))}] }
# a current held below imax (negres_core.va fcap)
proc dineg::va::fcap {f imax} { return [expr {$f * $imax / ($f ** 4 + $imax ** 4) ** 0.25}] }
# a device's headroom factor (negres_core.va sat): 2 s - s |s|, s = u / (1 + u^4)^(1/4)
proc dineg::va::sat {u} {
    set s [expr {$u / (1 + $u * $u * $u * $u) ** 0.25}]
    return [expr {2 * $s - $s * abs($s)}]
}
# v held softly within [0, vtop] (negres_core.va clip)
proc dineg::va::clip {v vtop vs} {
    return [expr {$v - $vs * [softplus [expr {($v - $vtop) / $vs}]] + $vs * [softplus [expr {-$v / $vs}]]}]
}
# a^b for a > 0 with the exponent held below overflow (the law's sigmoids at I0 -> 0)
proc dineg::va::powc {a b} { return [expr {exp(min($b * log($a), 700.0))}] }

# Ie, the effective current: G12 at the origin is 2 gm_EKV(Ie)
proc dineg::va::law_ie {par i0} {
    variable fixed
    set iref [dict get $fixed iref]
    set i [expr {max($i0, 1e-18)}]
    # the parameters read one by one (not dict with, which sets and writes back every key: this
    # law runs some 10^5 times in a fit)
    foreach v {g0 p iw q icc mcc ic m ileak ip} { set $v [dict get $par $v] }
    set j [expr {$g0 * $i * [powc [expr {$i / $iref}] [expr {-$p}]] / (1 + [powc [expr {$iw / $i}] $q]) \
        / (1 + [powc [expr {$i / $icc}] $mcc])}]
    set s [expr {1.0 / (1 + [powc [expr {$ic / $i}] $m])}]
    return [expr {sqrt($ileak * $ileak + $j * $j) * (1 - $s) + $ip * $s}]
}
# the Ic law without its cap
proc dineg::va::law_a {par i0} {
    set i [expr {max($i0, 0.0)}]
    set ilc [dict get $par ilc]; set gc [dict get $par gc]; set iq [dict get $par iq]
    return [expr {$ilc * exp(-$i / $iq) + $gc * $i}]
}
# Ic, the composites' balance current
proc dineg::va::law_ic {par i0} {
    set i [expr {max($i0, 0.0)}]
    foreach v {ilc gc icap mc iq} { set $v [dict get $par $v] }
    set a [expr {$ilc * exp(-$i / $iq) + $gc * $i}]
    return [expr {$a * $icap / pow(pow($a, $mc) + pow($icap, $mc), 1.0 / $mc)}]
}
# EKV: specific current, gm at current i, current and slope at overdrive x, overdrive at i
proc dineg::va::ekv_is {k n ut} { return [expr {2 * $n * $n * $ut * $ut * $k}] }
proc dineg::va::gm_ekv {i k n ut} {
    # the slope of f_ekv (theta = 0) at the overdrive where it carries i: with L = sqrt(i/Is),
    # gm = Is L (1 - exp(-L)) / (n UT)  (sqrt(2 k i) in strong inversion, i/(n UT) in weak)
    set is [ekv_is $k $n $ut]
    set l [expr {sqrt(max($i, 0.0) / $is)}]
    return [expr {$is * $l * (1 - exp(-$l)) / ($n * $ut)}]
}
proc dineg::va::f_ekv {x is nut theta} {
    set l [softplus [expr {$x / (2 * $nut)}]]
    return [expr {$is * $l * $l / (1 + $theta * 2 * $nut * $l)}]
}
proc dineg::va::g_ekv {x is nut theta} {
    set l [softplus [expr {$x / (2 * $nut)}]]
    set a [expr {$theta * 2 * $nut}]
    set sg [expr {1.0 / (1 + exp(-$x / (2 * $nut)))}]
    return [expr {$is * $l * (2 + $a * $l) / ((1 + $a * $l) ** 2) * $sg / (2 * $nut)}]
}
proc dineg::va::x_ekv {i is nut {theta 0.0}} {
    # f_ekv(x_ekv(i)) = i, theta included: L solves Is L^2 = i (1 + theta 2 n UT L)
    set i [expr {max($i, 1e-21)}]
    set a [expr {$theta * 2 * $nut}]
    set l [expr {($i * $a + sqrt($i * $i * $a * $a + 4 * $is * $i)) / (2 * $is)}]
    return [expr {2 * $nut * ($l + log(1 - exp(-$l)))}]
}
# smooth min(u, 1) with F(0) = 0, F'(0) = 1
proc dineg::va::ffl {u kk} {
    return [expr {($u - [softplus [expr {$kk * ($u - 1)}]] / $kk + [softplus [expr {-$kk}]] / $kk) / (1 - 1.0 / (1 + exp($kk)))}]
}

# The model at one temperature's parameters: i1 (A, into V1) at vd = V1 - V2 about vcm, I0 = i0.
# Returns {i1 g12 ie ic lambda h}: g12 is the slope at the origin of the quad, -2 gm_EKV(Ie) (the
# outputs' headroom factors, 1 at the balance point but for a small rest, not counted).
proc dineg::va::model {par i0 vd vcm ut} {
    set b [model_bias $par $i0 $vcm $ut]
    lassign $b ie ic gme lam h
    return [list [model_i1 $b $vd] [expr {-2 * $gme}] $ie $ic $lam $h]
}
# R12 of the model's DC law (ohm) as the benches take it: the slope of i1 over vd = +-dv about the
# origin (the agreement bench's 2 mV step), the outputs' headroom and the tracking's opening
# within it included.
proc dineg::va::r12_step {par i0 vcm ut {dv 0.002}} {
    set b [model_bias $par $i0 $vcm $ut]
    return [expr {2 * $dv / ([model_i1 $b $dv] - [model_i1 $b -$dv])}]
}
# The laws at I0 = i0, as the model takes them: {Ie Ic A} (A: the Ic law without its cap), each
# held above 1e-18 A.
proc dineg::va::model_laws {par i0} {
    return [list [expr {max([law_ie $par $i0], 1e-18)}] [expr {max([law_ic $par $i0], 1e-18)}] \
        [expr {max([law_a $par $i0], 1e-18)}]]
}
# The model's terms at I0 = i0 that do not depend on the ports (model_i1 takes them to each vd; a
# fit over several vd at one I0 computes them once): {ie ic gme lam h x0 is nut theta tau z gam
# gamd kfl ku u0 ke vt sfl hsoft vdd vclip vcm kp an vmo imax ibal}, h at vcm. laws: model_laws of the
# same par and i0, when the caller holds them.
proc dineg::va::model_bias {par i0 vcm ut {laws ""}} {
    variable fixed
    if {$laws eq ""} { set laws [model_laws $par $i0] }
    lassign $laws ie ic a
    foreach v {k n vt sfl theta gam gamd kfl kp an imx0 imx1} { set $v [dict get $par $v] }
    foreach v {hsoft ku ke vclip vmo} { set $v [dict get $fixed $v] }
    set nut [expr {$n * $ut}]
    set is [ekv_is $k $n $ut]
    set gme [gm_ekv $ie $k $n $ut]
    # the composites' current held below the sink's capacity imax (fcap); the balance point where
    # fcap(f(x0)) = Ic, Ic kept under 0.95 imax
    set imax [expr {$imx0 + $imx1 * max($i0, 0.0)}]
    set icb [expr {min($ic, 0.95 * $imax)}]
    set f0 [expr {$icb * $imax / ($imax ** 4 - $icb ** 4) ** 0.25}]
    set x0 [x_ekv $f0 $is $nut $theta]
    set lam [expr {$gme / ([g_ekv $x0 $is $nut $theta] * $imax ** 5 / ($f0 ** 4 + $imax ** 4) ** 1.25)}]
    set ibal [fcap $f0 $imax]
    set tau [expr {2 * $lam - 1}]
    set h [expr {max($hsoft * [softplus [expr {($vcm - $vt - $x0 - $sfl) / $hsoft}]], 1e-6)}]
    set u0 [expr {[softplus 0.0] / $ku}]
    set z [expr {1 - $ic / $a}]
    set vdd [dineg::kit::design vdd]
    return [list $ie $ic $gme $lam $h $x0 $is $nut $theta $tau $z $gam $gamd $kfl $ku $u0 $ke $vt $sfl $hsoft $vdd $vclip $vcm $kp $an $vmo $imax $ibal]
}
# i1 (A, into V1) at vd from the terms of model_bias, the ports at vcm +- vd/2 (negres_core.va's
# DC current into V1: the ports held within the rails, C4's current through its drain headroom,
# M10's through its source-drain headroom).
proc dineg::va::model_i1 {b vd} {
    lassign $b ie ic gme lam h x0 is nut theta tau z gam gamd kfl ku u0 ke vt sfl hsoft vdd vclip vcm kp an vmo imax ibal
    set v1r [expr {[clip [expr {$vcm + $vd / 2.0 + $vmo}] [expr {$vdd + 2 * $vmo}] $vclip] - $vmo}]
    set v1 [clip [expr {$vcm + $vd / 2.0}] $vdd $vclip]
    set v2 [clip [expr {$vcm - $vd / 2.0}] $vdd $vclip]
    set vd [expr {$v1 - $v2}]
    set vc [expr {($v1 + $v2) / 2}]
    if {$vc != $vcm} { set h [expr {max($hsoft * [softplus [expr {($vc - $vt - $x0 - $sfl) / $hsoft}]], 1e-6)}] }
    # Away from balance a side's tracking moves from tau towards 1: a follower window that is
    # closed at balance (low codes hot) opens as the side's sink takes more current (gam), and
    # a sink out of gate drive (top codes hot, Ic held by the cap: collapse degree z) regains
    # control as its side takes less (gamd). r = 2 (f(x0 +- vd) - f(x0))/Ic for each side; the
    # exponent held at or above 0.
    foreach side {b a} sg {1 -1} {
        set r [expr {2 * ([fcap [f_ekv [expr {$x0 + $sg * $vd}] $is $nut $theta] $imax] - $ibal) / $ic}]
        set e [expr {$gam * (1 - $z) * ([softplus [expr {$ku * $r}]] / $ku - $u0) + $gamd * $z * ([softplus [expr {-$ku * $r}]] / $ku - $u0)}]
        set tau$side [expr {1 - (1 - $tau) * exp(-([softplus [expr {$ke * $e}]] - log(2)) / $ke)}]
    }
    set x1 [expr {$x0 + $vd / 2 + $taub * $h * [ffl [expr {$vd / (2 * $h)}] $kfl]}]
    set x4 [expr {$x0 - $vd / 2 + $taua * $h * [ffl [expr {-$vd / (2 * $h)}] $kfl]}]
    set i1 [fcap [f_ekv $x1 $is $nut $theta] $imax]
    set i4 [fcap [f_ekv $x4 $is $nut $theta] $imax]
    set gn4 [sat [expr {($v1r - $v2 + $vt + $x4) / ($an * 2 * $nut * [softplus [expr {$x4 / (2 * $nut)}]])}]]
    set gp1 [sat [expr {($vdd - $v1r) / sqrt(2 * $i1 / $kp + 4 * $nut * $nut)}]]
    return [expr {$i4 * $gn4 - $i1 * $gp1}]
}

# ---- The fit, from the op points of one (corner, temp) (dict code -> op point of hand::parse)

# Nelder-Mead from several starts: each start gets one short run, the best two are refined in
# rounds of shrinking steps; the best wins. Deterministic (same starts, same steps).
proc dineg::va::multistart {f starts step rounds iters} {
    set screened {}
    foreach x $starts {
        lassign [simplex $f $x $step [expr {$iters / 4}]] x fx
        lappend screened [list $fx $x]
    }
    set best ""; set fb Inf
    foreach sx [lrange [lsort -real -index 0 $screened] 0 1] {
        lassign $sx fx x
        set st [lmap v $step {expr {$v * 0.5}}]
        for {set r 1} {$r < $rounds} {incr r} {
            lassign [simplex $f $x $st $iters] x fx
            set st [lmap v $st {expr {$v * 0.5}}]
        }
        if {$fx < $fb} { set fb $fx; set best $x }
    }
    return [list $best $fb]
}

# The composites' square-law constant k and slope factor n: EKV gm(ID) fitted to each
# code's composite gm and ID (codes 1-15, log errors). Returns {k n}.
proc dineg::va::ekvfit {ops ut} {
    set data {}
    dict for {c p} $ops {
        if {$c < 1} continue
        set cp [dineg::hand::composite $p]
        lappend data [dict get $cp id] [dict get $cp gm]
    }
    if {[llength $data] < 8} { error "va fit: too few codes to fit the composites' EKV law" }
    lassign [simplex [list dineg::va::cost_kn $data $ut] [list [expr {log(300e-6)}] 1.2] {0.3 0.1} 2000] x
    return [list [expr {exp([lindex $x 0])}] [lindex $x 1]]
}
proc dineg::va::cost_kn {data ut x} {
    lassign $x lk n
    if {$n < 0.8 || $n > 2.5} { return 1e9 }
    set k [expr {exp($lk)}]
    set s 0.0
    foreach {i g} $data { set s [expr {$s + log([gm_ekv $i $k $n $ut] / $g) ** 2}] }
    return $s
}

# Ic law against the composites' op ID (codes 0-15 and beyond, log errors)
proc dineg::va::cost_ic {data x} {
    lassign $x lilc lgc licap mc liq
    if {$mc < 1 || $mc > 30 || $lilc < -39 || $licap > -6.9 || $lgc < -5 || $lgc > 5 || $liq < -20 || $liq > -9} { return 1e9 }
    set par [dict create ilc [expr {exp($lilc)}] gc [expr {exp($lgc)}] icap [expr {exp($licap)}] mc $mc iq [expr {exp($liq)}]]
    set s 0.0
    foreach {i0 id} $data { set s [expr {$s + log([law_ic $par $i0] / $id) ** 2}] }
    return $s
}
proc dineg::va::par_ie {x} {
    lassign $x lleak lg0 p liw q lic lm lip licc lmcc
    return [dict create ileak [expr {exp($lleak)}] g0 [expr {exp($lg0)}] p $p iw [expr {exp($liw)}] q $q \
        icc [expr {exp($licc)}] mcc [expr {exp($lmcc)}] ic [expr {exp($lic)}] m [expr {exp($lm)}] ip [expr {exp($lip)}]]
}
# The bias branches' supply law against data {i0 ib ...} (relative errors); x = {kb ln ibmax}
proc dineg::va::cost_sup {data x} {
    lassign $x kb lib
    if {$kb < 0 || $kb > 10 || $lib < -16 || $lib > -4} { return 1e9 }
    set s 0.0
    foreach {i0 ib} $data { set s [expr {$s + ([fcap [expr {$kb * $i0}] [expr {exp($lib)}]] / $ib - 1) ** 2}] }
    return $s
}
# Ie law against the simulated |G12| (codes 0-15 and beyond, log errors). data: {li eli g ...}, li the log
# of each code's I0 (held above 1e-18 A) and eli = exp(li), as cost_ie_data makes them once for
# every call. The law is written out here rather than through law_ie and gm_ekv (the same
# expressions): the fit evaluates it some 10^6 times.
proc dineg::va::cost_ie {data k n ut x} {
    variable fixed
    lassign $x lleak lg0 p liw q lic lm lip licc lmcc
    # bounds: exponents within reason, currents between 1e-17 A (-39) and 1 mA (-6.9)
    if {$p < -1 || $p > 1 || $q < 0.3 || $q > 4 || $lm > 3.7 || $lm < 0 || $lmcc > 3.7 || $lmcc < 0
        || $lleak < -39 || $lip < -39 || $liw < -39 || $lic < -39 || $licc < -39
        || $lleak > -6.9 || $lip > -6.9 || $liw > -6.9 || $lic > -6.9 || $licc > -6.9} { return 1e9 }
    set il2 [expr {exp(2 * $lleak)}]; set g0 [expr {exp($lg0)}]; set m [expr {exp($lm)}]; set ip [expr {exp($lip)}]
    set mcc [expr {exp($lmcc)}]
    set lir [expr {log([dict get $fixed iref])}]
    set nut [expr {$n * $ut}]; set is [expr {2 * $n * $n * $ut * $ut * $k}]
    set s 0.0
    foreach {li eli g} $data {
        set j [expr {$g0 * $eli * exp(min(-$p * ($li - $lir), 700.0)) / (1 + exp(min($q * ($liw - $li), 700.0))) \
            / (1 + exp(min($mcc * ($li - $licc), 700.0)))}]
        set w [expr {1.0 / (1 + exp(min($m * ($lic - $li), 700.0)))}]
        set ie [expr {sqrt($il2 + $j * $j) * (1 - $w) + $ip * $w}]
        set l [expr {sqrt($ie / $is)}]
        set s [expr {$s + log(2 * $is * $l * (1 - exp(-$l)) / $nut / $g) ** 2}]
    }
    return $s
}
# cost_ie's data from {i0 g ...}
proc dineg::va::cost_ie_data {dg} {
    set out {}
    foreach {i0 g} $dg {
        set li [expr {log(max($i0, 1e-18))}]
        lappend out $li [expr {exp($li)}] $g
    }
    return $out
}
# The large-signal terms against the transistors' DC sweep (error in % of each code's full scale,
# the points within +-lsnear weighted lsweight; tcl/va.tcl write_params runs the sweep) and R12 at
# the origin as the benches measure it, the slope over +-lsg (the op bench's and the agreement
# bench's DC step): the tracking's opening is steep in weak inversion, so the slope over a few mV
# is not the slope at 0, and the fit holds it to the transistors' (weight lsgweight on its
# relative error). data: {i0 fs pts laws g edge ...}, pts {vd i w ...}, laws the model_laws of each I0
# (they hold through this fit, whose parameters are not theirs), g the transistors' G12, edge
# {v1 v2 i1 ...} the points on the edge (lsedge); the
# model's port-independent terms are taken once per code and call. x = {theta sfl gam gamd kfl
# ln kp an ln imx0 imx1}; the sink's capacity imx0 + imx1 I0 is kept at 1.2 Ic or more at every
# I0 of the data, so that the balance point stays the laws'.
proc dineg::va::cost_ls {par data vcm ut x} {
    variable lssweep
    lassign $x theta sfl gam gamd kfl lkp an limx0 imx1
    if {$theta < 0 || $theta > 20 || $sfl < -0.3 || $sfl > 0.3 || $gam < 0 || $gam > 8 || $gamd < 0 || $gamd > 8
        || $kfl < 1 || $kfl > 40 || $lkp < -13 || $lkp > -4 || $an < 0.3 || $an > 5
        || $limx0 < -16 || $limx0 > -7 || $imx1 < 0 || $imx1 > 50} { return 1e9 }
    dict set par theta $theta; dict set par sfl $sfl; dict set par gam $gam; dict set par gamd $gamd
    dict set par kfl $kfl; dict set par kp [expr {exp($lkp)}]; dict set par an $an
    dict set par imx0 [expr {exp($limx0)}]; dict set par imx1 $imx1
    foreach {i0 fs pts laws g edge} $data {
        if {exp($limx0) + $imx1 * max($i0, 0.0) < 1.2 * [lindex $laws 1]} { return 1e9 }
    }
    set dg [dict get $lssweep lsg]; set wg [dict get $lssweep lsgweight]
    set s 0.0
    set we [dict get $dineg::va::lsedge edgeweight]
    foreach {i0 fs pts laws g edge} $data {
        set b [model_bias $par $i0 $vcm $ut $laws]
        foreach {vd i w} $pts { set s [expr {$s + ($w * ([model_i1 $b $vd] - $i) / $fs) ** 2}] }
        foreach {v1 v2 i} $edge {
            set be [model_bias $par $i0 [expr {($v1 + $v2) / 2.0}] $ut $laws]
            set s [expr {$s + ($we * ([model_i1 $be [expr {$v1 - $v2}]] - $i) / $fs) ** 2}]
        }
        set gm [expr {([model_i1 $b $dg] - [model_i1 $b -$dg]) / (2 * $dg)}]
        set s [expr {$s + ($wg * ($gm / $g - 1)) ** 2}]
    }
    return $s
}

# The large-signal data of one point from its DC sweep iv (dict code -> {vds is}) and the op
# points (each code's I0): {i0 fs pts ...} with pts {vd i w ...} and fs the code's full scale (the
# largest |i1| over the sweep; code 0 against code 1's). fit 1: codes 1-15 at the fit's points
# (lssweep) with their weights; 0: every code and point, weight 1.
proc dineg::va::ls_data {ops iv fit} {
    variable lssweep
    dict with lssweep {}
    set out {}
    foreach c [lsort -integer [dict keys $iv]] {
        # code 0 in the fit within +-lsnear only: beyond it its followers are off and its ports'
        # currents lopsided, which the model's symmetric quad does not carry
        if {$fit && $c < 1 && ![dict exists $iv 1]} continue
        if {![dict exists $ops $c]} { error "va fit: the op points lack code $c of the sweep" }
        set ref [expr {$c == 0 && [dict exists $iv 1] ? 1 : $c}]
        set fs 0.0
        foreach i [lindex [dict get $iv $ref] 1] { set fs [expr {max($fs, abs($i))}] }
        if {$fs <= 0} { error "va fit: the sweep of code $ref carries no current" }
        set pts {}
        foreach vd [lindex [dict get $iv $c] 0] i [lindex [dict get $iv $c] 1] {
            set w 1.0
            if {$fit} {
                set near [expr {abs($vd) <= $lsnear + 1e-9}]
                if {$c == 0 && !$near} continue
                set step [expr {$near ? $lsfine : $lscoarse}]
                set k [expr {$vd / $step}]
                if {abs($k - round($k)) > 1e-6} continue
                if {$near} { set w $lsweight }
            }
            lappend pts $vd $i $w
        }
        lappend out [dict get $ops $c i0] $fs $pts
    }
    return $out
}

# Parameters of one (corner, temp) from its op points. Each op point carries i0 (hand::ops).
proc dineg::va::fit {ops temp ac iv {edge {}}} {
    set ut [ut $temp]
    set vcm [dineg::kit::design vcm]
    set vdd [dineg::kit::design vdd]
    foreach c {0 8} { if {![dict exists $ops $c]} { error "va fit: the op points lack code $c" } }
    set i08 [dict get $ops 8 i0]
    set par [dict create rbias [expr {($vdd - [dict get $ops 8 vib]) / $i08}]]
    lassign [ekvfit $ops $ut] k n
    dict set par k $k; dict set par n $n
    # Ic: the composites' balance current
    set dic {}; set dg {}
    dict for {c p} $ops {
        lappend dic [dict get $p i0] [dict get [dineg::hand::composite $p] id]
        lappend dg [dict get $p i0] [expr {abs([dict get $p g12])}]
    }
    if {[llength $dg] < 24} { error "va fit: too few codes to fit ([expr {[llength $dg] / 2}])" }
    set id0 [dict get [dineg::hand::composite [dict get $ops 0]] id]
    set idmax [tcl::mathfunc::max {*}[lmap {a b} $dic {set b}]]
    lassign [multistart [list dineg::va::cost_ic $dic] \
        [list [list [expr {log(max($id0, 1e-12))}] 0.0 [expr {log(2 * $idmax)}] 4.0 [expr {log(1e-6)}]] \
              [list [expr {log(max($id0, 1e-12))}] 0.0 [expr {log(1.05 * $idmax)}] 12.0 [expr {log(0.3e-6)}]]] \
        {1.0 0.1 0.3 2.0 0.5} 3 1500] x
    lassign $x lilc lgc licap mc liq
    dict set par ilc [expr {exp($lilc)}]; dict set par gc [expr {exp($lgc)}]
    dict set par icap [expr {exp($licap)}]; dict set par mc $mc; dict set par iq [expr {exp($liq)}]
    # kb, ibmax: the bias branches' supply, fcap(kb I0, ibmax), against the core's supply less the
    # bias diode's I0 (M13, the model's rbias) and the four composites' currents, codes 1-15 and
    # beyond (relative errors)
    set dsup {}
    dict for {c p} $ops {
        if {$c < 1} continue
        set i0 [dict get $p i0]
        lappend dsup $i0 [expr {[dict get $p isupply] - $i0 - 4 * [dict get [dineg::hand::composite $p] id]}]
    }
    set i0max [tcl::mathfunc::max {*}[lmap {a b} $dsup {set a}]]
    lassign [multistart [list dineg::va::cost_sup $dsup] [list [list 4.0 [expr {log(20 * $i0max)}]] [list 4.0 [expr {log(5 * $i0max)}]]] \
        {0.2 0.5} 2 600] x
    dict set par kb [lindex $x 0]; dict set par ibmax [expr {exp([lindex $x 1])}]
    # Ie: the effective current, fitted to R12 at every code; starts over where the top codes
    # collapse (ic) and how steeply (m); the gentler compression before it (icc, mcc) starts at
    # code 15
    set g0 [expr {abs([dict get $ops 0 g12])}]
    set ie0 [expr {$g0 > 0 ? $g0 * $n * $ut / 2 : 1e-12}]
    set starts {}
    foreach icf {0.5 0.9} {
        foreach m0 {4 12} {
            set icx [expr {$icf * [dict get $ops 15 i0]}]
            lappend starts [list [expr {log(max($ie0, 1e-15))}] 0.0 0.0 [expr {log(0.2e-6)}] 2.0 \
                [expr {log($icx)}] [expr {log($m0)}] [expr {log(0.6 * $icx)}] [expr {log([dict get $ops 15 i0])}] [expr {log(3)}]]
        }
    }
    lassign [multistart [list dineg::va::cost_ie [cost_ie_data $dg] $k $n $ut] $starts {1.0 0.1 0.1 1.0 0.5 0.3 0.5 0.5 0.3 0.5} 3 3000] x
    set par [dict merge $par [par_ie $x]]
    # vt: the composites' threshold where the followers hold their sources (codes 1-15 with M16
    # and M18 saturated): S0 = Vcm - vt - x0(Ic)
    set is [ekv_is $k $n $ut]
    set vts {}
    dict for {c p} $ops {
        if {$c < 1 || [dict get $p dev M16 region] ne "sat" || [dict get $p dev M18 region] ne "sat"} continue
        set s0 [expr {([dict get $p vsa] + [dict get $p vsb]) / 2}]
        lappend vts [expr {$vcm - $s0 - [x_ekv [law_ic $par [dict get $p i0]] $is [expr {$n * $ut}]]}]
    }
    if {![llength $vts]} { error "va fit: no code with both followers saturated to take vt from" }
    dict set par vt [expr {[tcl::mathop::+ {*}$vts] / [llength $vts]}]
    # theta, sfl, gam, gamd, kfl, kp, an, imx0, imx1: the transistors' DC sweep of vd over
    # +-lsrange at codes 1-15 and at code 0 within +-lsnear (ls_data), the points within +-lsnear
    # every lsfine, beyond it every lscoarse, weighted lsweight and 1 (error in % of each code's
    # full scale), the edge sweep (lsedge), and R12 as measured at every I0 of the op points
    set dls [ls_data $ops $iv 1]
    set gs {}
    dict for {c p} $ops { dict set gs [dict get $p i0] [dict get $p g12] }
    # the edge's points per code, by I0 (edge: dict code -> {v1 v2 i1 i2} points)
    set es {}
    dict for {c ps} $edge { dict set es [dict get $ops $c i0] [concat {*}[lmap p $ps {lrange $p 0 2}]] }
    set dlsl [concat {*}[lmap {i0 fs pts} $dls {list $i0 $fs $pts [model_laws $par $i0] [dict get $gs $i0] \
        [expr {[dict exists $es $i0] ? [dict get $es $i0] : {}}]}]]
    # the I0 beyond code 15: no sweep there, their R12 and the sink's capacity held all the same
    dict for {c p} $ops {
        if {$c > [lindex [dineg::kit::design codes] 1]} { lappend dlsl [dict get $p i0] 1.0 {} [model_laws $par [dict get $p i0]] [dict get $p g12] {} }
    }
    set d [dict get $ops 8 dev M9]
    set lkp0 [expr {log([dict get $d gm] ** 2 / (2 * [dict get $d id]))}]
    # the sink's capacity starts at twice the largest balance current of the data
    set limx0 [expr {log(2 * [tcl::mathfunc::max {*}[lmap {i0 fs pts laws g edge} $dlsl {lindex $laws 1}]])}]
    lassign [multistart [list dineg::va::cost_ls $par $dlsl $vcm $ut] \
        [list [list 0.3 0.0 2.0 2.0 8.0 $lkp0 1.0 $limx0 2.0] [list 0.0 -0.02 5.0 5.0 20.0 [expr {$lkp0 + 0.5}] 0.7 [expr {$limx0 + 1.0}] 0.5]] \
        {0.3 0.03 1.0 1.0 4.0 0.5 0.3 0.5 1.0} 3 300] x
    foreach k {theta sfl gam gamd kfl} v [lrange $x 0 4] { dict set par $k $v }
    dict set par kp [expr {exp([lindex $x 5])}]
    dict set par an [lindex $x 6]
    dict set par imx0 [expr {exp([lindex $x 7])}]
    dict set par imx1 [lindex $x 8]
    # the mirror node at code 8: M9's and M10's gates, M9's drain and M1's drain; the pole
    # gm9/cmir with gm9 = pmir sqrt(ID9). A gate = cgg + both overlaps; a drain = cdd + junction +
    # overlap.
    set d [dict get $ops 8 dev]
    dict set par cmir [expr {[cgate [dict get $d M9]] + [cgate [dict get $d M10]] + [dict get $d M9 cdd] + [dict get $d M9 cjd] \
        - [dict get $d M9 cgdol] + [cdrain [dict get $d M1]]}]
    dict set par pmir [expr {[dict get $d M9 gm] / sqrt([dict get $d M9 id])}]
    # the port capacitance: the gates of C1, C2 (their sources SB move against V1: cgq below) and
    # the drains of M4 and M10 (the gates of the follower CF1 and of the bootstrap MB1 see SA,
    # which follows V1 below the loop's bandwidth and not above: cboot, fitted below)
    dict set par cport [expr {[cgate [dict get $d M1]] + [cgate [dict get $d M5]] + [cgate [dict get $d M2]] \
        + [cgate [dict get $d M6]] + [cdrain [dict get $d M4]] + [cdrain [dict get $d M10]]}]
    # the ac terms, at code 8: the gates of C1, C2 (part of cport, they see V1 - SB) from the op
    # point; the loop's tracking, the bootstrap and the mirror's zero fitted to the ac run
    dict set par cgq [expr {[cgate [dict get $d M1]] + [cgate [dict get $d M5]] + [cgate [dict get $d M2]] + [cgate [dict get $d M6]]}]
    dict set par ic8 [expr {max([law_ic $par $i08], 1e-18)}]
    set par [acfit $par $ac $i08 $vcm $ut]
    # how well the model reproduces the transistors (informative)
    set worst 0.0
    foreach {i0 g} $dg {
        set e [expr {(-[lindex [model $par $i0 0 $vcm $ut] 1] / $g - 1) * 100}]
        if {abs($e) > abs($worst)} { set worst $e }
    }
    dict set par fit_r12_maxerr $worst
    set worst 0.0
    foreach {i0 fs pts} [ls_data $ops $iv 0] {
        set b [model_bias $par $i0 $vcm $ut]
        foreach {vd i w} $pts {
            set e [expr {([model_i1 $b $vd] - $i) / $fs * 100}]
            if {abs($e) > abs($worst)} { set worst $e }
        }
    }
    dict set par fit_ls_maxerr $worst
    return $par
}

# ---- The ac terms: the model's small signal about the balance point (vd = 0), and their fit.
# With the source excursion XB = Ht vd/2, Ht = tau (kboot + (1 - kboot) Q(s)),
# Q = (1 + tz s)/(1 + t1 s + t1 t2 s^2), and the mirror Hm = (1 + tmz s)/(1 + taum s), the port
# current i1 = Y12 vd of negres_core.va is
#   Y12 = -gmc/2 (1 + Ht)(1 + Hm) + s/2 [cport + cgq Ht + cboot (1 - Ht)]
# (gmc = f'(x0), tau = 2 lambda - 1; the direct half of i1 is -gmc/2 (1 + Ht), the mirrored half
# the same through Hm). Y12 here is id/vd of the ac bench, id = (i1 - i2)/2.

# The small-signal constants at I0 = i0: the times scaled from code 8 as sqrt(ic8/Ic).
proc dineg::va::acconst {par i0 vcm ut} {
    set b [model_bias $par $i0 $vcm $ut]
    lassign $b ie ic gme lam h x0 is nut theta tau z gam gamd kfl ku u0 ke vt sfl hsoft vdd vclip vcm kp an vmo imax ibal
    set sc [expr {sqrt([dict get $par ic8] / $ic)}]
    # the outputs' headroom at the balance point (negres_core.va gn4, gp1): C4's u4 = VDS4/Vdsat4
    # and M10's up = VSD/Vov, their factors and slopes; Vdsat4 moves with the overdrive x4 (b4)
    set vd4 [expr {$an * 2 * $nut * [softplus [expr {$x0 / (2 * $nut)}]]}]
    set u4 [expr {($vt + $x0) / $vd4}]
    set sg [expr {1.0 / (1 + exp(-$x0 / (2 * $nut)))}]
    set vov [expr {sqrt(2 * $ibal / $kp + 4 * $nut * $nut)}]
    set up [expr {($vdd - $vcm) / $vov}]
    return [dict create gmc [expr {$gme / $lam}] tau $tau \
        taum [expr {[dict get $par cmir] / ([dict get $par pmir] * sqrt($ic))}] tmz [expr {[dict get $par tmz] * $sc}] \
        t1 [expr {[dict get $par tsrc] * $sc}] t2 [expr {[dict get $par tsr2] * $sc}] tz [expr {[dict get $par tsz] * $sc}] \
        kboot [dict get $par kboot] cboot [dict get $par cboot] cgq [dict get $par cgq] cport [dict get $par cport] \
        gn0 [sat $u4] a4 [expr {$ibal * [dsat $u4] / $vd4}] b4 [expr {1 - $u4 * $an * $sg}] \
        gp0 [sat $up] ap [expr {$ibal * [dsat $up] / $vov}] cp [expr {$up / ($kp * $vov)}]]
}
# d sat / du
proc dineg::va::dsat {u} {
    set s [expr {$u / (1 + $u * $u * $u * $u) ** 0.25}]
    return [expr {(2 - 2 * abs($s)) / (1 + $u * $u * $u * $u) ** 1.25}]
}
# Y12 (re im, siemens) at frequency f (Hz) from acconst's constants. Per volt of vd (V1 = +vd/2,
# V2 = -vd/2) the port current into V1 of negres_core.va in small signal about the balance point:
#   direct (C4):   gn0 gmc X4 + a4 (1 + b4 X4)
#   mirrored (M10): -gmc X1 Hp (gp0 + s tmz) + ap (1/2 + cp gmc X1 Hp)
#   capacitance:   s/2 [cport + cgq Ht + cboot (1 - Ht)]
# with the overdrives' excursions X4 = -(1 + Ht)/2, X1 = (1 + Ht)/2 (Ht the sources' tracking,
# tau (kboot + (1 - kboot) Q(s))), Hp = 1/(1 + s taum) the mirror's pole, and the headroom terms
# a4, b4, ap, cp of acconst (gn0 = gp0 = 1 and a4 = ap = 0 give -gmc/2 (1 + Ht)(1 + Hp (1 + s tmz))).
proc dineg::va::yac {k f} {
    dict with k {}
    set w [expr {2 * acos(-1) * $f}]
    set dr [expr {1 - $w * $w * $t1 * $t2}]; set di [expr {$w * $t1}]; set dd [expr {$dr * $dr + $di * $di}]
    set qr [expr {($dr + $w * $tz * $di) / $dd}]; set qi [expr {($w * $tz * $dr - $di) / $dd}]
    set hr [expr {$tau * ($kboot + (1 - $kboot) * $qr)}]; set hi [expr {$tau * (1 - $kboot) * $qi}]
    # X1 = (1 + Ht)/2 (X4 = -X1), Hp = 1/(1 + j w taum)
    set xr [expr {(1 + $hr) / 2}]; set xi [expr {$hi / 2}]
    set pd [expr {1 + $w * $w * $taum * $taum}]
    set pr [expr {1 / $pd}]; set pim [expr {-$w * $taum / $pd}]
    # X1 Hp
    set yr [expr {$xr * $pr - $xi * $pim}]; set yi [expr {$xr * $pim + $xi * $pr}]
    # the direct half, the mirrored half (gp0 + j w tmz), the headroom terms
    set re [expr {-$gn0 * $gmc * $xr + $a4 * (1 - $b4 * $xr)}]
    set im [expr {-$gn0 * $gmc * $xi - $a4 * $b4 * $xi}]
    set re [expr {$re - $gmc * ($yr * $gp0 - $yi * $w * $tmz) + $ap * (0.5 + $cp * $gmc * $yr)}]
    set im [expr {$im - $gmc * ($yi * $gp0 + $yr * $w * $tmz) + $ap * $cp * $gmc * $yi}]
    return [list [expr {$re - $w * ($cgq - $cboot) / 2 * $hi}] \
        [expr {$im + $w * ($cport + $cgq * $hr + $cboot * (1 - $hr)) / 2}]]
}
# |Z12| of the model at the frequencies fs (Hz), I0 = i0.
proc dineg::va::zac {par i0 vcm ut fs} {
    set k [acconst $par $i0 $vcm $ut]
    return [lmap f $fs {lassign [yac $k $f] yr yi; expr {1.0 / hypot($yr, $yi)}}]
}
# The squared complex log error of a model value (mr, mi) against a target (tr, ti)
proc dineg::va::clog2 {mr mi tr ti} {
    set tt [expr {$tr * $tr + $ti * $ti}]
    set rr [expr {($mr * $tr + $mi * $ti) / $tt}]; set ri [expr {($mi * $tr - $mr * $ti) / $tt}]
    return [expr {0.25 * log($rr * $rr + $ri * $ri) ** 2 + atan2($ri, $rr) ** 2}]
}
# The loop's tracking against the transistors' source response SA/V1 normalised to its value
# at the lowest frequency: H = kr + (1 - kr) Q(s), kr = kboot. data: {w re im ...};
# x = {ln t1, ln t2, tz (ns), kr}.
proc dineg::va::cost_src {data x} {
    lassign $x lt1 lt2 tzn kr
    if {$lt1 < -25.3 || $lt1 > -16.1 || $lt2 < -25.3 || $lt2 > -16.1 || abs($tzn) > 50 || $kr < -1 || $kr > 0.98} { return 1e9 }
    set t1 [expr {exp($lt1)}]; set t2 [expr {exp($lt2)}]; set tz [expr {$tzn * 1e-9}]
    set s 0.0
    foreach {w tr ti} $data {
        set dr [expr {1 - $w * $w * $t1 * $t2}]; set di [expr {$w * $t1}]; set dd [expr {$dr * $dr + $di * $di}]
        set qr [expr {($dr + $w * $tz * $di) / $dd}]; set qi [expr {($w * $tz * $dr - $di) / $dd}]
        set s [expr {$s + [clog2 [expr {$kr + (1 - $kr) * $qr}] [expr {(1 - $kr) * $qi}] $tr $ti]}]
    }
    return $s
}
# cboot and the mirror's zero against the transistors' Y12. data: {f re im ...};
# x = {ln cboot, tmz (ns)}.
proc dineg::va::cost_y {k data x} {
    lassign $x lcb tmzn
    if {$lcb < -36.8 || $lcb > -27.6 || abs($tmzn) > 10} { return 1e9 }
    dict set k cboot [expr {exp($lcb)}]; dict set k tmz [expr {$tmzn * 1e-9}]
    set s 0.0
    foreach {f tr ti} $data {
        lassign [yac $k $f] mr mi
        set s [expr {$s + [clog2 $mr $mi $tr $ti]}]
    }
    return $s
}
# |Z12| errors (%) of a curve zm against the transistors' zs, both at the frequencies fs (Hz):
# at each of acfreqs and at the -3 dB edge (bench ac_edge, against each curve's 100 kHz value).
# Returns a list {where err ...}: where "1 MHz" .. or "-3 dB edge"; err Inf when an edge lies
# beyond the sweep.
proc dineg::va::ac_errors {fs zs zm} {
    variable acfreqs
    set out {}
    foreach f $acfreqs {
        lappend out "[format %g [expr {$f / 1e6}]] MHz" \
            [expr {([dineg::bench::ac_at $fs $zm $f] / [dineg::bench::ac_at $fs $zs $f] - 1) * 100}]
    }
    set es [dineg::bench::ac_edge $fs $zs 1e5]; set em [dineg::bench::ac_edge $fs $zm 1e5]
    lappend out "-3 dB edge" [expr {[dict get $es beyond] || [dict get $em beyond] ? Inf : ([dict get $em f3db] / [dict get $es f3db] - 1) * 100}]
    return $out
}
# The worst of ac_errors: {err where}.
proc dineg::va::ac_worst {fs zs zm} {
    set worst 0.0; set at ""
    foreach {w e} [ac_errors $fs $zs $zm] { if {abs($e) >= abs($worst)} { set worst $e; set at $w } }
    return [list $worst $at]
}
# The ac agreement of the view: the errors of ac_errors beyond aclimit (%), each as
# "<where> <err> %"; empty when the curve holds.
proc dineg::va::ac_check {fs zs zm} {
    variable aclimit
    set bad {}
    foreach {w e} [ac_errors $fs $zs $zm] {
        if {!(abs($e) <= $aclimit)} { lappend bad [format "%s %+.1f %%" $w $e] }
    }
    return $bad
}
# The fit of the ac terms at code 8 (I0 = i0). ac: dict fs mags phs (z12.dat of the ac run),
# sf sr si (its source response SA/V1). Returns par with tsrc tsr2 tsz kboot cboot tmz and
# fit_ac_maxerr.
proc dineg::va::acfit {par ac i0 vcm ut} {
    variable srcband; variable yband
    lassign [lmap k {sf sr si} {dict get $ac $k}] sf sr si
    set r0 [lindex $sr 0]; set i0r [lindex $si 0]; set n0 [expr {$r0 * $r0 + $i0r * $i0r}]
    if {$r0 <= 0} { error "va fit: the source node does not follow the port at [lindex $sf 0] Hz (SA/V1 = $r0)" }
    set data {}
    foreach f $sf r $sr i $si {
        if {$f < [lindex $srcband 0] || $f > [lindex $srcband 1]} continue
        # the target normalised to the low-frequency value (complex division)
        lappend data [expr {2 * acos(-1) * $f}] [expr {($r * $r0 + $i * $i0r) / $n0}] [expr {($i * $r0 - $r * $i0r) / $n0}]
    }
    set starts [list [list [expr {log(2e-9)}] [expr {log(0.7e-9)}] -5.0 0.6] [list [expr {log(4e-9)}] [expr {log(0.5e-9)}] -2.0 0.4] \
        [list [expr {log(1.5e-9)}] [expr {log(1e-9)}] 0.0 0.7]]
    lassign [multistart [list dineg::va::cost_src $data] $starts {0.3 0.3 1.0 0.1} 3 800] x
    lassign $x lt1 lt2 tzn kr
    dict set par tsrc [expr {exp($lt1)}]; dict set par tsr2 [expr {exp($lt2)}]; dict set par tsz [expr {$tzn * 1e-9}]
    dict set par kboot $kr; dict set par tmz 0.0; dict set par cboot 0.0
    set k [acconst $par $i0 $vcm $ut]
    # cboot and tmz: Y12 = 1/Z12 of the run
    set data {}
    foreach f [dict get $ac fs] m [dict get $ac mags] p [dict get $ac phs] {
        if {$f < [lindex $yband 0] || $f > [lindex $yband 1]} continue
        set ph [expr {$p * acos(-1) / 180}]
        lappend data $f [expr {cos($ph) / $m}] [expr {-sin($ph) / $m}]
    }
    lassign [multistart [list dineg::va::cost_y $k $data] [list [list [expr {log(100e-15)}] 0.0] [list [expr {log(50e-15)}] -1.0]] \
        {0.3 0.3} 3 800] x
    lassign $x lcb tmzn
    dict set par cboot [expr {exp($lcb)}]; dict set par tmz [expr {$tmzn * 1e-9}]
    set fs [dict get $ac fs]
    lassign [ac_worst $fs [dict get $ac mags] [zac $par $i0 $vcm $ut $fs]] worst at
    if {$worst in {Inf -Inf}} { error "va fit: a -3 dB edge of |Z12| lies beyond the ac run ([format %g [lindex $fs end]] Hz)" }
    dict set par fit_ac_maxerr $worst
    return $par
}

# The transistors' ac run of one point for the fit of the ac terms: the ac bench's deck
# (benches/ac.spice, schematic, code 8, I0 under the design law) written into dir, whose probe
# lines write the source node's response SA/V1 beside the bench's z12.dat. Returns the deck.
proc dineg::va::acdeck {dir corner temp} {
    variable acrun
    file delete -force $dir; file mkdir $dir
    file copy -force [dineg::kit::path libs.tech/ngspice/.spiceinit] [file join $dir .spiceinit]
    set d [dineg::bench::dut sch $corner $dir]
    lassign [dineg::bench::ibias_nodes [dineg::bench::cellfile sch]] ibp ibn
    set probes [join {"* the source node's response SA/V1 (tcl/va.tcl: the loop's tracking and the bootstrap)"
        "let vsrc=v(xdut.sa)/v(v1)" "wrdata src.dat real(vsrc) imag(vsrc)"} \n]
    set ilsb [dineg::bench::ilsb $temp ref]
    set bias [dict get [dineg::bench::codelines {dut core} 8 $ilsb $ibp $ibn] bias]
    set fields [dict create BIAS $bias CORNERLIBS [dineg::kit::corner_libs $corner] \
        INCLUDE [dict get $d include] DUT [dict get $d dut] TEMP $temp VDD [dineg::kit::design vdd] \
        VCM [dineg::kit::design vcm] CODE 8 PPD [dict get $acrun ppd] \
        FSTART [dict get $acrun fstart] FSTOP [dict get $acrun fstop] OPS $probes]
    set deck [file join $dir ac.sp]
    set fh [open $deck w]; puts -nonewline $fh [dineg::sim::fill [dineg::path benches ac.spice] $fields]; close $fh
    return $deck
}
# The ac run of acdeck: dict fs mags phs (z12.dat) sf sr si (src.dat).
proc dineg::va::acread {dir} {
    lassign [dineg::bench::ac_read [file join $dir z12.dat]] fs mags phs
    lassign [dineg::bench::freq_table [file join $dir src.dat] "source response" {frequency re im}] sf sr si
    return [dict create fs $fs mags $mags phs $phs sf $sf sr $sr si $si]
}

# The rows of a parameter table (va_params.tsv, bias_params.tsv): a header line that must be
# head, then tab-separated rows of as many fields, every field but the text columns (text) a
# finite number, and each of the columns in positive above 0, in nonneg at 0 or above. Any
# malformed line is an error naming file:line. Returns a list of {line-number row-dict}.
proc dineg::va::table_rows {file head text positive nonneg} {
    set fh [open $file]; set lines [split [read $fh] \n]; close $fh
    set out {}; set n 0; set seen 0
    foreach l $lines {
        incr n
        if {[string trim $l] eq "" || [string index $l 0] eq "#"} continue
        set f [split $l \t]
        if {!$seen} {
            if {$f ne $head} { error "$file:$n: header '[join $f { }]' is not '[join $head { }]'" }
            set seen 1; continue
        }
        if {[llength $f] != [llength $head]} { error "$file:$n: [llength $f] fields, expected [llength $head] ([join $head { }])" }
        set r {}
        foreach k $head v $f {
            if {$k ni $text && (![string is double -strict $v] || [regexp -nocase {nan|inf} $v])} {
                error "$file:$n: $k '$v' is not a finite number"
            }
            dict set r $k $v
        }
        foreach k $positive { if {[dict get $r $k] <= 0} { error "$file:$n: $k [dict get $r $k] is out of the model's range (> 0)" } }
        foreach k $nonneg { if {[dict get $r $k] < 0} { error "$file:$n: $k [dict get $r $k] is out of the model's range (>= 0)" } }
        lappend out [list $n $r]
    }
    if {!$seen} { error "$file: no header line (expected '[join $head { }]')" }
    return $out
}

# Read va_params.tsv: dict corner -> temp -> params. Any malformed line is an error naming it.
proc dineg::va::params {{file ""}} {
    variable cols; variable temps; variable info; variable positive; variable nonneg; variable unit
    if {$file eq ""} { set file [paramfile] }
    if {![file readable $file]} { error "va view: parameter file $file is missing (run 'make vaparams')" }
    set out {}
    foreach nr [table_rows $file [concat corner temp $cols $info] corner $positive $nonneg] {
        lassign $nr n r
        foreach k $unit { if {abs([dict get $r $k]) > 1} { error "$file:$n: $k [dict get $r $k] is out of the model's range (-1..1)" } }
        set c [dict get $r corner]; set t [expr {[dict get $r temp]}]
        if {$t ni [lmap x $temps {expr {$x}}]} { error "$file:$n: corner $c at $t C: the model interpolates between [join $temps {, }] C only" }
        if {[dict exists $out $c $t]} { error "$file:$n: a second row for corner $c at $t C" }
        dict set out $c $t $r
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
    variable cols; variable temps; variable module; variable fixed
    set all [params $file]
    if {![dict exists $all $corner]} {
        error "va view: unknown corner '$corner' (the Verilog-A parameters in [expr {$file eq "" ? [paramfile] : $file}] cover [join [dict keys $all] {, }])"
    }
    set kv [list t_lo=[lindex $temps 0] t_mid=[lindex $temps 1] t_hi=[lindex $temps 2]]
    dict for {k v} $fixed { lappend kv $k=$v }
    foreach k $cols {
        foreach t $temps sfx {lo mid hi} { lappend kv ${k}_$sfx=[dict get $all $corner [expr {$t}] $k] }
    }
    set o ".model nrva_$corner $module"
    foreach x $kv { append o "\n+ $x" }
    return $o\n
}

# The compiled model (.osdi) of a Verilog-A source, shared by the points of a run root: OpenVAF
# compiles a source once into runs/osdi/<name>-<key>, key a SHA-256 of the source's content, of
# the project files it includes (`include "..." found beside it, and theirs) and of the compiler
# (its path, size and time), and every point that asks for the same content reuses it (a sweep
# compiles in its _prepare hook, before its points start: tcl/bench_agree.tcl). So an edited
# source or another OpenVAF gets a folder of its own, never the old .osdi. The folder keeps the
# text it was compiled from (<name>.va) and is taken only when that is byte for byte the source as
# it stands and the .osdi is there; it is built under a temporary name and renamed whole, so no
# point sees a half-written one, and of two points compiling the same content at once the first
# folder stays. Returns the .osdi's path.
proc dineg::va::osdi {src name} {
    if {![file readable $src]} { error "va view: $src is missing" }
    # the compiler first: a missing OpenVAF is named whatever the run root holds
    set ovaf [dineg::kit::tool openvaf]
    set src [file normalize $src]
    set fh [open $src rb]; set text [read $fh]; close $fh
    file stat $ovaf st
    set keytext "$name\n$ovaf $st(size) $st(mtime)\n$text"
    set todo [list $src]; set seen {}
    while {[llength $todo]} {
        set f [lindex $todo 0]; set todo [lrange $todo 1 end]
        set fh [open $f rb]; set x [read $fh]; close $fh
        foreach {- inc} [regexp -all -inline -line {^\s*`include\s+"([^"]+)"} $x] {
            set g [file normalize [file join [file dirname $f] $inc]]
            if {![file isfile $g] || $g in $seen} continue
            lappend seen $g; lappend todo $g
            set fh [open $g rb]; append keytext "\n$g\n" [read $fh]; close $fh
        }
    }
    set dir [dineg::runs osdi $name-[string range [digest $keytext] 0 15]]
    set osdi [file join $dir $name.osdi]
    if {[osdi_ok $dir $name $text]} { return $osdi }
    file mkdir [file dirname $dir]
    set tmp $dir.tmp[pid]
    file delete -force $tmp; file mkdir $tmp
    set fh [open [file join $tmp $name.va] wb]; puts -nonewline $fh $text; close $fh
    if {[catch {exec $ovaf $src -o [file join $tmp $name.osdi] 2>@1} out] || ![file exists [file join $tmp $name.osdi]]} {
        file delete -force $tmp
        error "openvaf failed to compile $src: [string trim $out]"
    }
    # the source must be what was read (and keyed) before the compiler ran
    set fh [open $src rb]; set now [read $fh]; close $fh
    if {$now ne $text} { file delete -force $tmp; error "va view: $src changed while OpenVAF compiled it" }
    if {![file exists $dir]} { catch {file rename $tmp $dir} }
    # another point renamed its folder first (file rename then moves ours inside theirs): theirs
    # holds the same content, ours goes
    file delete -force $tmp [file join $dir [file tail $tmp]]
    if {![osdi_ok $dir $name $text]} { error "va view: the compiled model of $src in $dir does not hold its source" }
    return $osdi
}
# A compiled model's folder holds the .osdi and, byte for byte, the source text it was made from.
proc dineg::va::osdi_ok {dir name text} {
    set f [file join $dir $name.va]
    if {![file isfile [file join $dir $name.osdi]] || ![file isfile $f]} { return 0 }
    set fh [open $f rb]; set x [read $fh]; close $fh
    return [string equal $x $text]
}
# SHA-256 of a text, hex (sha256sum, or tcllib's sha256 where coreutils are missing).
proc dineg::va::digest {text} {
    if {[auto_execok sha256sum] ne "" && ![catch {exec sha256sum << $text} out]} { return [lindex $out 0] }
    package require sha256
    return [sha2::sha256 -hex -- $text]
}

# The va view for a bench: the compiled model (shared, dineg::va::osdi), the card written into
# rundir; returns {include .. dut .. spiceinit ..}. src: another source of the module (a mutant).
proc dineg::va::dut {rundir corner {file ""} {src ""}} {
    set card [card $corner $file]
    set osdi [osdi [expr {$src eq "" ? [dineg::path cells negres_core negres_core.va] : $src}] negres_core_va]
    set rundir [file normalize $rundir]
    file mkdir $rundir
    set mod [file join $rundir negres_core_va.mod]
    set fh [open $mod w]; puts -nonewline $fh $card; close $fh
    return [dict create include ".include $mod" dut "Ndut V1 V2 IB VDD 0 nrva_$corner" spiceinit "osdi $osdi"]
}

namespace eval dineg::step {}

# tclsh tcl/flow.tcl vaparams ?-out cells/negres_core/va_params.tsv -corners .. -temps ..? (a subset
# of the model's corners and temperatures writes those rows only, for the test that holds the
# committed table to the netlist)
proc dineg::step::vaparams {argv} {
    set o [dineg::flow::opts $argv [dict create out [dineg::va::paramfile] corners [dineg::kit::corner_names] temps $dineg::va::temps]]
    foreach t [dict get $o temps] {
        if {$t ni $dineg::va::temps} { error "vaparams: temperature '$t' is not one of the model's ([join $dineg::va::temps {, }] C)" }
    }
    set pts {}
    foreach c [dict get $o corners] { foreach t [dict get $o temps] { lappend pts [list [dineg::kit::corner $c] $t] } }
    set t0 [clock milliseconds]
    dineg::va::write_params [dineg::hand::ops $pts {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} "" $dineg::va::beyond] $pts [dict get $o out]
    puts [format "vaparams: %d points in %.1f s -> %s" [llength $pts] [expr {([clock milliseconds] - $t0) / 1000.0}] [dict get $o out]]
}

# The parameter table from op points (ops: hand::ops at codes 0-15 and beyond for pts, each {corner temp}
# at the model's temperatures), each point's ac run and fit, into file out.
proc dineg::va::write_params {ops pts out} {
    set cols $dineg::va::cols
    set ls [join [lmap t $dineg::va::temps {format %.3g [expr {[dineg::bench::ilsb $t ref] * 1e6}]}] " / "]
    set lines [list \
        "# Verilog-A parameters of negres_core_va, one row per corner x temperature. Written by" \
        "# `make vaparams` (tcl/va.tcl, dineg::step::vaparams) from the transistor op points of" \
        "# benches/op.spice: codes 0-15 and I0 = [join $dineg::va::beyond {, }] x I_LSB beyond code 15 (the bcs resistor" \
        "# corner's I0 at code 15), I0 = code x I_LSB(T) under the design law, $ls uA at" \
        "# [join $dineg::va::temps { / }] C, Vcm 0.6 V; never edited by hand. The laws: cells/negres_core/negres_core.va." \
        "# rbias: (VDD - V(IBIAS))/I0 at code 8. ileak g0 p iw q ic m ip: the effective-current law Ie" \
        "# (G12 = 2 gm_EKV(Ie)), fitted to the simulated R12 at those I0. ilc gc icap mc iq: the" \
        "# composites' balance-current law Ic, fitted to their op ID. kb ibmax: the bias branches'" \
        "# supply fcap(kb I0, ibmax), fitted to the core's supply less M13's I0 and 4 Ic (codes 1-15 and" \
        "# beyond). k n: EKV gm(ID) of the composites (codes 1-15). vt: their threshold where the" \
        "# followers hold the sources. sfl theta gam gamd kfl kp an imx0 imx1: the source floor, the" \
        "# high-overdrive compression, the tracking away from balance, the floor's sharpness, the mirror" \
        "# outputs' square-law constant (A/V^2), the direct halves' saturation voltage (in EKV" \
        "# overdrives) and the sinks' capacity per composite imx0 + imx1 I0 (A, A/A), fitted to i1 of the" \
        "# core's DC sweep of vd over +-1.2 V at codes 1-15 (benches/ivsweep.spice," \
        "# runs/ivsweep-sch-*-core-vafit) and along V2 = VDD (benches/edge.spice," \
        "# runs/edge-sch-*-core-vafit). cport cmir: port and mirror-node capacitance at code 8 (F), pmir" \
        "# = gm9/sqrt(ID9) at code 8, cgq: the C1/C2 gates within cport (F, they see V1 - SB). From the" \
        "# transistors' ac run at code 8 (benches/ac.spice, runs/vaparams/ac-*): tsrc tsr2 tsz the" \
        "# follower loop's tracking Q = (1 + tsz s)/(1 + tsrc s + tsrc tsr2 s^2) (s) and kboot the" \
        "# bootstrap's share of it above the loop's bandwidth, fitted to the source response SA/V1;" \
        "# cboot (F, port onto its source node) and tmz (s, the mirror's zero) fitted to Y12; ic8: the" \
        "# Ic law at code 8 (A), the times' reference. fit_r12_maxerr: worst R12 error of the model over" \
        "# those I0 (%); fit_ls_maxerr: worst large-signal error over that sweep at codes 0-15 (% of the" \
        "# code's full scale, code 0 of code 1's); fit_ac_maxerr: worst |Z12| error of the model's small" \
        "# signal at 1, 10, 50, 100 MHz and the -3 dB edge (%, code 8); all for information." \
        "# fixed: [join [lmap {k v} $dineg::va::fixed {string cat $k = $v}] {, }]"]
    lappend lines [join [concat corner temp $cols $dineg::va::info] \t]
    # the fits run in parallel, one process per point (tclsh tcl/flow.tcl vafit), each from the
    # op points written to runs/vaparams/ and the point's ac run (runs/vaparams/ac-<corner><temp>)
    set dir [dineg::runs vaparams]
    file delete -force $dir; file mkdir $dir
    set decks [lmap pt $pts {lassign $pt c t; dineg::va::acdeck [file join $dir ac-$c$t] $c $t}]
    set ivdecks [lmap pt $pts {lassign $pt c t; ivdeck $c $t}]
    set edecks [lmap pt $pts {lassign $pt c t; edgedeck $c $t}]
    dineg::hand::run_decks [concat $decks $ivdecks $edecks]
    set cmds {}
    foreach pt $pts d $decks iv $ivdecks ed $edecks {
        lassign $pt c t
        set f [file join $dir $c$t.ops]
        set fh [open $f w]; puts $fh [dict get $ops $pt]; close $fh
        lappend cmds [list [info nameofexecutable] [dineg::path tcl flow.tcl] vafit -ops $f -ac [file dirname $d] \
            -iv [file dirname $iv] -edge [file dirname $ed] -temp $t -out $f.par]
    }
    foreach r [dineg::pool::run $cmds] pt $pts {
        lassign $pt c t
        lassign $r st text
        set f [file join $dir $c$t.ops.par]
        if {$st || ![file readable $f]} { error "vaparams: the fit of $c $t C failed: [string trim $text]" }
        set fh [open $f]; set par [read $fh]; close $fh
        set row [list $c $t]
        foreach k [concat $cols $dineg::va::info] { lappend row [format %.6g [dict get $par $k]] }
        lappend lines [join $row \t]
        puts [format "%-3s %4s C: EKV k %.1f uA/V^2 n %.3f, vt %.3f V, sfl %.3f V, theta %.3f, gam %.2f/%.2f, kfl %.1f kp %.0f uA/V^2 an %.2f, Ie law ic %.3g A m %.3g ip %.3g A, Ic law icap %.3g A, cport %.1f fF; loop tsrc %.2f ns tsr2 %.2f ns tsz %+.2f ns, bootstrap kboot %.3f cboot %.1f fF, mirror zero %+.2f ns; R12 within %+.2f %%, large signal within %+.1f %% FS, |Z12| within %+.1f %%" \
            $c $t [expr {[dict get $par k] * 1e6}] [dict get $par n] [dict get $par vt] [dict get $par sfl] [dict get $par theta] \
            [dict get $par gam] [dict get $par gamd] [dict get $par kfl] [expr {[dict get $par kp] * 1e6}] [dict get $par an] [dict get $par ic] [dict get $par m] [dict get $par ip] [dict get $par icap] \
            [expr {[dict get $par cport] * 1e15}] [expr {[dict get $par tsrc] * 1e9}] [expr {[dict get $par tsr2] * 1e9}] \
            [expr {[dict get $par tsz] * 1e9}] [dict get $par kboot] [expr {[dict get $par cboot] * 1e15}] [expr {[dict get $par tmz] * 1e9}] \
            [dict get $par fit_r12_maxerr] [dict get $par fit_ls_maxerr] [dict get $par fit_ac_maxerr]]
    }
    set fh [open $out.tmp w]; puts $fh [join $lines \n]; close $fh
    file rename -force $out.tmp $out
}

# The transistors' DC sweep a point's large-signal terms are fitted to (lssweep): the agreement
# bench's deck (benches/ivsweep.spice) on the core alone under the design law, codes 0-15, written
# into runs/ivsweep-sch-<corner>-<temp>-core-vafit. Returns the deck.
proc dineg::va::ivdeck {corner temp} {
    variable lssweep
    set o [dict create view sch corner $corner temp $temp law ref dut core cell "" variant vafit norecord 1]
    return [dineg::bench::deck ivsweep $o [dict create CODES {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} \
        VDMAX [dict get $lssweep lsrange] VDSTEP [dict get $lssweep lsstep]]]
}

# The transistors' sweep along the edge of the ports' square (lsedge): benches/edge.spice on the
# core alone under the design law, V2 at VDD, codes 1-15, written into
# runs/edge-sch-<corner>-<temp>-core-vafit. Returns the deck.
proc dineg::va::edgedeck {corner temp} {
    variable lsedge
    set o [dict create view sch corner $corner temp $temp law ref dut core cell "" variant vafit norecord 1]
    return [dineg::bench::deck edge $o [dict create CODES {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} \
        V1LO 0 V1MID 0.6 V1HI [dineg::kit::design vdd] V1STEP [dict get $lsedge edgestep] V2LIST [dineg::kit::design vdd]]]
}
# its points: dict code -> {v1 v2 i1 i2} points
proc dineg::va::edgeread {dir} {
    variable lsedge
    set vdd [dineg::kit::design vdd]
    return [edge_read $dir {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} \
        [dict create lo 0 mid 0.6 hi $vdd step [dict get $lsedge edgestep] v2 $vdd]]
}

# benches/edge.spice's files in dir -> dict code -> list of {v1 v2 i1 i2}; grid {lo mid hi step v2}
# as the deck's fields (V2 a list). Any file missing, short or malformed is an error naming it.
proc dineg::va::edge_read {dir codes grid} {
    set out {}
    dict with grid {}
    foreach c $codes {
        set pts {}
        set k 0
        foreach vb $v2 {
            foreach side {up dn} end [list $hi $lo] {
                set n [expr {int(round(abs($end - $mid) / $step)) + 1}]
                set f [file join $dir edge_c${c}_k${k}_$side.dat]
                if {![file readable $f]} { error "edge: sweep file $f was not written" }
                set fh [open $f]; set lines [split [string trim [read $fh]] \n]; close $fh
                set m 0
                foreach l [lrange $lines 1 end] {
                    lassign $l v1 i1 - i2
                    foreach x [list $v1 $i1 $i2] {
                        if {![string is double -strict $x] || [regexp -nocase {nan|inf} $x]} { error "edge: $f: malformed line '$l'" }
                    }
                    lappend pts [list $v1 $vb $i1 $i2]
                    incr m
                }
                if {$m != $n} { error "edge: $f holds $m points, the sweep makes $n" }
            }
            incr k
        }
        dict set out $c $pts
    }
    return $out
}

# One point's fit, for vaparams' parallel runs: tclsh tcl/flow.tcl vafit -ops <file> -ac <dir>
# -iv <dir> -edge <dir> -temp <t> -out <file> (the op points as hand::ops gives them, the folders
# of the point's ac run, DC sweep and edge sweep; the parameters written as a Tcl dict)
proc dineg::step::vafit {argv} {
    set o [dineg::flow::opts $argv [dict create ops "" ac "" iv "" edge "" temp "" out ""]]
    foreach k {ops ac iv edge temp out} { if {[dict get $o $k] eq ""} { error "vafit: give -$k" } }
    set fh [open [dict get $o ops]]; set ops [read $fh]; close $fh
    # the sweep holds the DAC's codes (ivdeck), the op points those and the I0 beyond them
    set hi [lindex [dineg::kit::design codes] 1]
    set iv [dineg::bench::agree_curves [dict get $o iv] [lmap c [lsort -integer [dict keys $ops]] {expr {$c <= $hi ? $c : [continue]}}]]
    set par [dineg::va::fit $ops [dineg::kit::temp [dict get $o temp]] [dineg::va::acread [dict get $o ac]] $iv \
        [dineg::va::edgeread [dict get $o edge]]]
    set fh [open [dict get $o out].tmp w]; puts $fh $par; close $fh
    file rename -force [dict get $o out].tmp [dict get $o out]
}
