# DAC bench: the transfer of the bias chain, I0 against the code on B0..B3, on the top cell
# (the reference's I_LSB through idac4 into the core's IBIAS, as the core loads it).
#   tclsh tcl/flow.tcl dac -corner tt -temp 27 [-n 60 -seed0 1 -split 1|0]
# With -n 0 the corner's plain section: I0 at codes 0..15, monotonicity, DNL and INL against the
# endpoint line (LSB = (I0(15) - I0(0))/15), gain against code x I_LSB of the design (0.6 uA at
# 27 C under the design law). With -n N the corner's _mismatch sections over seeds
# seed0..seed0+N-1 (one setseed and reset per seed; every code of a seed sees the same draw):
# the worst |DNL| and |INL| of each seed, their mean and sigma, and |mean| + 3 sigma.
# Records: dac_dnl, dac_inl (LSB, worst signed), dac_monotonic (1/0), dac_ilsb (uA), dac_gain
# (%, I0(15) against 15 x the design I_LSB at the temperature) for -n 0; dac_dnl3s, dac_inl3s
# (LSB) and dac_lsb_sigma (%, the spread of I_LSB: a gain error) for -n N, filed under the
# point's name with -mc, and with -split 1 beside them the two shares of dac_lsb_sigma:
# dac_lsb_sigma_ref (%, the reference's output current) and dac_lsb_sigma_dac (%, the DAC's copy
# of it, LSB / I_ref). Files: i0.dat (code, I0 per seed; the Monte Carlo's in its first chunk's
# folder <point>-mc0, with iref.dat beside it under -split 1).
# The gate: the issue's limits below, on the nominal monotonicity and on the 3-sigma figures.
#
# How the Monte Carlo simulates (-split):
#   -split 0  every seed on the whole top: reference, DAC and core solved together at all 16
#             codes, a fresh op each. The reference method, and slow (6..10 s a seed on one core:
#             every op of the top needs gmin stepping).
#   -split 1  (default) the same seeds and the same figures from three kinds of run, at about a
#             third of the cost a seed (one op of the reference, 16 ops of the DAC alone):
#     nominal   the whole top on the plain section, once: V(IBIAS), the voltage the core's bias
#               diode holds the DAC's output at, per code (<point>-mcnom/nominal.dat).
#     reference the reference under mismatch, one op per seed, its output current I_ref(seed)
#               through a 0 V probe into the DAC's IREF (the DAC simulated as its load, so its
#               reference diode's own draw sets V(IREF) as in the top; the DAC's output held at
#               Vcm, which no current into IREF depends on; <point>-mcref<k>).
#     DAC       the DAC alone under mismatch at all 16 codes, a fresh op each: its IREF fed by a
#               bench current source at that seed's I_ref, its IOUT held by a bench voltage
#               source at the nominal V(IBIAS) of each code (<point>-mc<k>).
#   The draws are the top's own, seed by seed: ngspice draws the mismatch of every device as the
#   netlist is expanded, in order, so each deck instantiates every block of the top in the top's
#   order; the blocks a run does not simulate are connected to ground only (no supply: they sit
#   at 0 V and add no current anywhere) and only take their draws, so the DAC's devices (and the
#   reference's) get exactly the values they get in the whole top at that seed. The only effect
#   the split leaves out is the core's own mismatch moving V(IBIAS) by a few mV at a seed, which
#   the DAC's cascoded output (12..98 Mohm) turns into about 1e-5 of I0, at the level of the
#   solver's own tolerance. Measured at tt 27 C against the whole top as it ran before the split
#   (seeds 1..60): I0 per seed within 2.1e-5 at every code 1..15, the LSB within 2.1e-5, DNL and
#   INL per seed and code within 1.2e-4 LSB; the records dac_dnl3s 0.126850 -> 0.126855 LSB,
#   dac_inl3s 0.077620 -> 0.077627 LSB, dac_lsb_sigma 8.9344 -> 8.9352 % (printed 0.1268 -> 0.1269
#   and 8.93 -> 8.94: both sat on a rounding boundary); 276 -> 98 s on 2 jobs, a loaded machine.
#   Test dac_mismatch_against_pelgrom holds two seeds against -split 0 at every run.
#   The split needs the top's wiring as drawn: the DAC's IREF net joining only the reference's
#   IREF pin, its IOUT net only the core's IBIAS pin, its other pins on the top's VDD, VSS and
#   B0..B3; a top that wires them otherwise is refused by name (run it with -split 0).

namespace eval dineg::bench {
    # DNL and INL at 3 sigma, in LSB (the bias chain's own figure; not a row of the brief)
    variable dac_limits {dnl 0.5 inl 0.5}
}

proc dineg::bench::dac_defaults {} { return {n 0 seed0 1 split 1} }

# The gate on a 3-sigma figure (k: dnl or inl, v in LSB): 1 when within the limit.
proc dineg::bench::dac_gate {k v} {
    variable dac_limits
    return [expr {abs($v) <= [dict get $dac_limits $k]}]
}

# DNL and INL of a transfer (I0 per code 0..15, in order) against the endpoint line.
# Returns {dnl {per code 1..15} inl {per code 0..15} lsb <A> monotonic 0|1}.
proc dineg::bench::dac_linearity {is} {
    if {[llength $is] != 16} { error "dac: a transfer has 16 codes, got [llength $is]" }
    set lsb [expr {([lindex $is 15] - [lindex $is 0]) / 15.0}]
    if {$lsb <= 0} { error "dac: I0(15) [lindex $is 15] A is not above I0(0) [lindex $is 0] A: no transfer" }
    set dnl {}; set inl {}; set mono 1
    for {set k 0} {$k < 16} {incr k} {
        lappend inl [expr {([lindex $is $k] - [lindex $is 0] - $k * $lsb) / $lsb}]
        if {$k} {
            set step [expr {[lindex $is $k] - [lindex $is $k-1]}]
            lappend dnl [expr {$step / $lsb - 1}]
            if {$step <= 0} { set mono 0 }
        }
    }
    return [dict create dnl $dnl inl $inl lsb $lsb monotonic $mono]
}

# The control lines of one seed's walk over the codes on the top: the bit sources altered, then
# a fresh op per code. (A DC sweep of one code source, each point starting from the last, was
# tried: it landed on points that are not the circuit's solution, I0 off by up to 15 % at the
# upper codes with the reference's supply current jumping between 2.7 and 12.6 uA, worse with
# tighter tolerances; a fresh op per code is exact and takes about 0.3 s.) vout: a node whose
# voltage is echoed too, as <tagpfx>v<code>.
proc dineg::bench::dac_walk {tagpfx {vout ""}} {
    set vdd [dineg::kit::design vdd]
    set o {}
    for {set c 0} {$c < 16} {incr c} {
        for {set i 0} {$i < 4} {incr i} { lappend o "alter VB$i dc=[expr {(($c >> $i) & 1) * $vdd}]" }
        lappend o "op" "let i0x=i(v.xdut.vpi0)" "echo \"@@RES ${tagpfx}c$c \$&i0x\""
        if {$vout ne ""} { lappend o "let vox=v($vout)" "echo \"@@RES ${tagpfx}v$c \$&vox\"" }
    }
    return $o
}

# The first control line of every deck of the whole top: every op goes straight to dynamic gmin
# stepping, which starts from zero node voltages and device states (ngspice cktop.c). Without it
# each op first tried a plain Newton solve from the initial junction guesses, which failed at
# every code of the top (gmin stepping followed at 16 ops of 16) and cost a fifth of the run:
# the op each code lands on is the one gmin stepping finds either way. Measured over the 15
# named points: I0 the same to all 6 printed digits at 221 of the 225 codes 1..15, one unit of
# the 6th digit at the other four and in the code-0 leakage (pA, at the solver's 1e-12 A
# abstol); the records dac_dnl, dac_ilsb, dac_gain, dac_monotonic within 4e-9 (LSB, uA, %),
# dac_inl within 1.2e-5 LSB, every printed figure unchanged; the sweep 71 -> 58 s on 2 jobs.
# Set once: no reset drops it (benches/iv.spice).
proc dineg::bench::dac_noopiter {} { return "option noopiter" }

# The bench sources of V1 and V2 on the top: both at the common mode.
proc dineg::bench::dac_ports {} {
    set vcm [dineg::kit::design vcm]
    return "V1 V1 0 $vcm\nV2 V2 0 $vcm"
}

# The top as the split Monte Carlo takes it apart (see the header): its instances in order and
# the two nets the split drives from bench sources, each checked to be wired as drawn. Returns
# {insts <the top's instances> iref <the DAC's IREF net> iout <the DAC's IOUT net>}.
proc dineg::bench::dac_split_top {o} {
    set f [topfile $o]
    set insts [dineg::top::lint $f]
    # net -> the block pins on it (model.PIN); an instance of anything else counts as ?.?
    set on {}; set blk {}
    foreach i $insts {
        lassign $i name nodes model
        if {$model in {negres_core ref_dvbe idac4}} {
            set pins [dineg::subckt_pins [dineg::top::block_file $model] $model]
            if {[dict exists $blk $model]} { error "dac -split 1: the top '$f' has two instances of $model (run -split 0)" }
            set map {}
            foreach p $pins n $nodes { dict set map [string toupper $p] [string toupper $n] }
            dict set blk $model $map
        } else {
            set pins [lrepeat [llength $nodes] ?]
            set model ?
        }
        foreach p $pins n $nodes { dict lappend on [string toupper $n] "$model.[string toupper $p]" }
    }
    foreach m {ref_dvbe idac4 negres_core} { if {![dict exists $blk $m]} { error "dac -split 1: the top '$f' has no instance of $m" } }
    set dac [dict get $blk idac4]
    set iref [dict get $dac IREF]; set iout [dict get $dac IOUT]
    foreach {net want what} [list $iref {idac4.IREF ref_dvbe.IREF} "the reference's output" \
                                  $iout {idac4.IOUT negres_core.IBIAS} "the core's bias"] {
        set have [lsort [dict get $on $net]]
        if {$have ne [lsort $want]} {
            error "dac -split 1: the DAC's net $net in '$f' joins [join $have {, }], not $what alone ([join $want {, }]): the split cannot stand in for this top (run -split 0)"
        }
    }
    dict for {p n} $dac {
        if {$p in {IREF IOUT}} continue
        if {$n ni {VDD VSS B0 B1 B2 B3}} { error "dac -split 1: the DAC's pin $p in '$f' is on $n, not on the top's VDD, VSS or a code pin (run -split 0)" }
    }
    dict for {p n} [dict get $blk ref_dvbe] {
        if {$p ne "IREF" && $n ni {VDD VSS}} { error "dac -split 1: the reference's pin $p in '$f' is on $n, not on VDD or VSS (run -split 0)" }
    }
    return [dict create insts $insts iref $iref iout $iout]
}

# The instance lines of a split deck: every instance of the top in the top's order (so every
# device takes the draw it takes in the top); live: the blocks simulated (idac4, and ref_dvbe in
# the reference's run), wired to the bench's nets (VSS -> 0; the reference's IREF pin behind the
# 0 V probe VBREF); every other instance with all its pins on ground.
proc dineg::bench::dac_split_lines {top live} {
    set o {}
    foreach i [dict get $top insts] {
        lassign $i name nodes model params
        if {$model ni $live} {
            lappend o "$name [lrepeat [llength $nodes] 0] $model [join $params]"
            continue
        }
        set nets {}
        foreach n $nodes {
            set u [string toupper $n]
            if {$u eq "VSS"} { set n 0 } elseif {$model eq "ref_dvbe" && $u eq [dict get $top iref]} { set n ${u}_ref }
            lappend nets $n
        }
        lappend o "$name [join $nets] $model [join $params]"
        if {$model eq "ref_dvbe"} { lappend o "VBREF [dict get $top iref]_ref [dict get $top iref] 0" }
    }
    return $o
}

# A split deck in its own run folder <point>-<variant>: the blocks' netlists, the instance lines,
# the bench sources and the control lines. Returns the deck path.
proc dineg::bench::dac_split_deck {o variant lines body} {
    set files [list [cellfile [dict get $o view] [dict get $o cell]] [dineg::top::block_file ref_dvbe] [dineg::top::block_file idac4]]
    set cl [codelines $o 0 0 IB 0]
    set fields [dict create CORNERLIBS [dineg::kit::corner_libs [dict get $o corner] 1] \
        INCLUDE [join [lmap f $files {string cat ".include " $f}] \n] TEMP [dict get $o temp] \
        DUT [join $lines \n] VDD [dineg::kit::design vdd] BIAS [dict get $cl bias] \
        PORTS "* V1, V2: on the core only, which this run does not simulate" BODY [join $body \n]]
    return [dineg::sim::deck [dineg::runs [tag dac [dict replace $o variant $variant]]] [dineg::path benches dac.spice] $fields]
}

# Parse every deck's output, each expecting its keys; returns one dict.
proc dineg::bench::dac_parse {texts decks keys} {
    set res {}
    foreach text $texts d $decks k $keys { set res [dict merge $res [dineg::sim::parse $text $k $d]] }
    return $res
}

# The Monte Carlo on the whole top (-split 0): every seed a walk over the codes, the seeds in
# chunks, one deck each, run in parallel over the cores. A seed of the whole top costs about
# 6 s, far above a run's start: one chunk per job. Returns the I0 dict (s<seed>_c<code>) and the
# first chunk's deck.
proc dineg::bench::dac_mc_top {o seeds} {
    set decks {}; set keys {}
    set nch [expr {min([dineg::pool::jobs], [llength $seeds])}]
    set k 0
    foreach ch [seed_chunks $seeds $nch] {
        set body [list [dac_noopiter]]
        foreach s $ch { lappend body "setseed $s" "reset" {*}[dac_walk s${s}_] }
        lappend decks [deck dac [dict replace $o variant mc$k] [dict create PORTS [dac_ports] BODY [join $body \n]] 1]
        lappend keys [concat {*}[lmap s $ch {lmap c [lsearch -all [lrepeat 16 x] x] {string cat s${s}_c $c}}]]
        incr k
    }
    return [list [dac_parse [dineg::hand::run_decks $decks] $decks $keys] [lindex $decks 0]]
}

# The split Monte Carlo (-split 1, see the header) of the top as dac_split_top took it apart.
# Returns the I0 dict (s<seed>_c<code>), the first DAC chunk's deck and a dict of the split's own
# data: iref, viref (per seed), vout and i0nom (per code).
proc dineg::bench::dac_mc_split {o top seeds} {
    set n [llength $seeds]
    set jobs [dineg::pool::jobs]
    set vdd [dineg::kit::design vdd]
    set codes [lsearch -all [lrepeat 16 x] x]
    # 1. the nominal top and the reference's runs, in parallel
    set nomdeck [deck dac [dict replace $o variant mcnom] [dict create PORTS [dac_ports] \
        BODY [join [concat [list [dac_noopiter]] [dac_walk n_ xdut.[string tolower [dict get $top iout]]]] \n]]]
    set decks [list $nomdeck]
    set keys [list [concat [lmap c $codes {string cat n_c $c}] [lmap c $codes {string cat n_v $c}]]]
    set reflines [dac_split_lines $top {ref_dvbe idac4}]
    lappend reflines "VBOUT [dict get $top iout] 0 [dineg::kit::design vcm]"
    set k 0
    foreach ch [seed_chunks $seeds [expr {max(1, min($jobs, $n / 5))}]] {
        set body {}
        foreach s $ch {
            lappend body "setseed $s" "reset" "op" "let irx=i(VBREF)" "echo \"@@RES s${s}_iref \$&irx\"" \
                "let vrx=v([dict get $top iref])" "echo \"@@RES s${s}_viref \$&vrx\""
        }
        lappend decks [dac_split_deck $o mcref$k $reflines $body]
        lappend keys [concat {*}[lmap s $ch {list s${s}_iref s${s}_viref}]]
        incr k
    }
    set r1 [dac_parse [dineg::hand::run_decks $decks] $decks $keys]
    set split [dict create]
    foreach c $codes { dict set split vout $c [dict get $r1 n_v$c]; dict set split i0nom $c [dict get $r1 n_c$c] }
    foreach s $seeds {
        foreach q {iref viref} { dict set split $q $s [dict get $r1 s${s}_$q] }
        if {[dict get $split iref $s] <= 0} { error "dac: the reference delivers [dict get $split iref $s] A at seed $s (log: [file dirname [lindex $decks 1]])" }
    }
    # 2. the DAC alone at each seed's I_ref and each code's nominal V(IBIAS), in parallel
    set daclines [dac_split_lines $top idac4]
    lappend daclines "IBREF 0 [dict get $top iref] dc=[dict get $split iref [lindex $seeds 0]]" \
        "VBOUT [dict get $top iout] 0 dc=[dict get $split vout 0]"
    set decks {}; set keys {}
    set k 0
    foreach ch [seed_chunks $seeds [expr {max(1, min($jobs, $n / 5))}]] {
        set body {}
        foreach s $ch {
            lappend body "setseed $s" "reset" "alter IBREF dc=[dict get $split iref $s]"
            foreach c $codes {
                for {set i 0} {$i < 4} {incr i} { lappend body "alter VB$i dc=[expr {(($c >> $i) & 1) * $vdd}]" }
                lappend body "alter VBOUT dc=[dict get $split vout $c]" "op" "let i0x=-i(VBOUT)" "echo \"@@RES s${s}_c$c \$&i0x\""
            }
        }
        lappend decks [dac_split_deck $o mc$k $daclines $body]
        lappend keys [lmap x [concat {*}[lmap s $ch {lmap c $codes {list $s $c}}]] {string cat s[lindex $x 0]_c [lindex $x 1]}]
        incr k
    }
    set res [dac_parse [dineg::hand::run_decks $decks] $decks $keys]
    return [list $res [lindex $decks 0] $split]
}

proc dineg::bench::dac {argv} {
    variable dac_limits
    set o [options [dac_defaults] $argv]
    if {[dutof $o] ne "top"} { error "dac: the DAC is part of the top cell (-dut top)" }
    if {[dict get $o view] eq "va"} { error "dac: the Verilog-A view's DAC is code x I_LSB by construction (use -view sch)" }
    set n [dict get $o n]
    if {![string is integer -strict $n] || $n < 0 || $n > 10000} { error "dac: seed count -n '$n' is not an integer in 0..10000" }
    set seed0 [dict get $o seed0]
    if {![string is integer -strict $seed0] || $seed0 < 1 || $seed0 > 2000000000} {
        error "dac: first seed -seed0 '$seed0' is not an integer in 1..2000000000"
    }
    set split [dict get $o split]
    if {$split ni {0 1}} { error "dac: -split '$split' must be 1 (the reference and the DAC run apart, the default) or 0 (every seed on the whole top)" }
    dict unset o split
    set mm [expr {$n > 0}]
    set t0 [clock milliseconds]
    if {$mm} {
        set seeds {}
        for {set s $seed0} {$s < $seed0 + $n} {incr s} { lappend seeds $s }
        dict set o variant mc
        # the split takes the top's wiring apart: checked before anything is written
        if {$split} { set top [dac_split_top $o] }
        # the record and every run folder of an earlier Monte Carlo of this point (<point>-mc*:
        # chunks, nominal, reference) go first: none may outlive this run or mix into its files
        file delete -force [measfile dac $o]
        foreach d [glob -nocomplain [dineg::runs [tag dac [dict replace $o variant mc*]]]] { file delete -force $d }
        if {$split} {
            lassign [dac_mc_split $o $top $seeds] res deck sp
        } else {
            lassign [dac_mc_top $o $seeds] res deck
        }
    } else {
        set seeds 0
        set deck [deck dac $o [dict create PORTS [dac_ports] BODY [join [concat [list [dac_noopiter]] [dac_walk s0_]] \n]]]
        set res [run $deck {}]
    }
    foreach s $seeds {
        for {set c 0} {$c < 16} {incr c} {
            if {![dict exists $res s${s}_c$c] || ![string is double -strict [dict get $res s${s}_c$c]]} {
                error "dac: no I0 for seed $s code $c (log: [file dirname $deck]/ngspice.log)"
            }
        }
    }
    set dir [file dirname $deck]
    set fh [open [file join $dir i0.dat] w]
    puts $fh "# I0 (A) per code, [dict get $o corner] [dict get $o temp] C, [expr {$mm ? "mismatch seeds $seed0..[expr {$seed0 + $n - 1}]" : "plain section"}]"
    puts $fh "code [join [lmap s $seeds {string cat s $s}]]"
    for {set c 0} {$c < 16} {incr c} { puts $fh "$c [join [lmap s $seeds {dict get $res s${s}_c$c}]]" }
    close $fh
    set pt "[dict get $o corner] [dict get $o temp] C"
    if {!$mm} {
        set is {}
        for {set c 0} {$c < 16} {incr c} { lappend is [dict get $res s0_c$c] }
        set lin [dac_linearity $is]
        set dnl [dineg::spec::worst absmax [dict get $lin dnl]]
        set inl [dineg::spec::worst absmax [dict get $lin inl]]
        set ideal [expr {15 * [ilsb [dict get $o temp]]}]
        set gain [expr {([lindex $is 15] / $ideal - 1) * 100}]
        record dac $o [list [list dac_dnl $dnl] [list dac_inl $inl] [list dac_monotonic [dict get $lin monotonic]] \
            [list dac_ilsb [expr {[dict get $lin lsb] * 1e6}]] [list dac_gain $gain]]
        puts [format "DAC %s %s: I0 %s uA" [dict get $o view] $pt [join [lmap i $is {format %.3f [expr {$i * 1e6}]}] " "]]
        puts [format "  LSB %.4f uA, gain %+.2f %% against the design law, worst DNL %+.4f LSB, worst INL %+.4f LSB, %s" \
            [expr {[dict get $lin lsb] * 1e6}] $gain $dnl $inl [expr {[dict get $lin monotonic] ? "monotonic" : "NOT monotonic"}]]
        if {![dict get $lin monotonic]} { error "dac: the transfer at $pt is not monotonic" }
        return [dict create is $is dnl $dnl inl $inl gain $gain]
    }
    set wd {}; set wi {}; set lsbs {}
    foreach s $seeds {
        set is {}
        for {set c 0} {$c < 16} {incr c} { lappend is [dict get $res s${s}_c$c] }
        set lin [dac_linearity $is]
        lappend wd [dineg::spec::worst absmax [dict get $lin dnl]]
        lappend wi [dineg::spec::worst absmax [dict get $lin inl]]
        lappend lsbs [dict get $lin lsb]
    }
    # the spread of I_LSB itself (the reference's offsets and the DAC's reference diode): a gain
    # error of the whole transfer, which moves R12 by half of it and no DNL or INL
    set lsig [dac_rsigma $lsbs]
    set out {}
    foreach k {dnl inl} v [list $wd $wi] {
        set a [lmap x $v {expr {abs($x)}}]
        # one seed has no spread
        if {$n > 1} { lassign [mean_sigma $a] mean sig } else { set mean [expr {double([lindex $a 0])}]; set sig 0.0 }
        dict set out $k [expr {$mean + 3 * $sig}]
        dict set out ${k}_mean $mean; dict set out ${k}_sigma $sig
        dict set out ${k}_max [tcl::mathfunc::max {*}$a]
    }
    set recs [list [list dac_dnl3s [dict get $out dnl]] [list dac_inl3s [dict get $out inl]] [list dac_mc_n $n] \
        [list dac_lsb_sigma $lsig]]
    if {$split} {
        # the two shares of the I_LSB spread: the reference's output current, and the DAC's copy
        # of it (LSB over the I_ref it was fed); independent devices, so their squares add up
        # to the whole within the sampling of the seeds
        set irefs [lmap s $seeds {dict get $sp iref $s}]
        set gs [lmap l $lsbs i $irefs {expr {$l / $i}}]
        dict set out lsb_sigma_ref [dac_rsigma $irefs]; dict set out lsb_sigma_dac [dac_rsigma $gs]
        lappend recs [list dac_lsb_sigma_ref [dict get $out lsb_sigma_ref]] [list dac_lsb_sigma_dac [dict get $out lsb_sigma_dac]]
        set fh [open [file join $dir iref.dat] w]
        puts $fh "# the reference's output current I_ref (A, the DAC's IREF source in this point's split runs) and V(IREF) (V) per mismatch seed, [dict get $o corner] [dict get $o temp] C"
        puts $fh "seed iref viref"
        foreach s $seeds { puts $fh "$s [dict get $sp iref $s] [dict get $sp viref $s]" }
        close $fh
        set fh [open [dineg::runs [tag dac [dict replace $o variant mcnom]] nominal.dat] w]
        puts $fh "# the whole top on the plain section, [dict get $o corner] [dict get $o temp] C: I0 (A) and V(IBIAS) (V, the DAC's output: its voltage source in the split runs) per code"
        puts $fh "code i0 vibias"
        foreach c [lsearch -all [lrepeat 16 x] x] { puts $fh "$c [dict get $sp i0nom $c] [dict get $sp vout $c]" }
        close $fh
    }
    record dac $o $recs
    puts [format "DAC mismatch %s, %d seeds from %d: worst |DNL| mean %.4f sigma %.4f -> 3 sigma %.4f LSB (largest %.4f);\
 worst |INL| mean %.4f sigma %.4f -> 3 sigma %.4f LSB (largest %.4f); I_LSB sigma %.2f %%" $pt $n $seed0 \
        [dict get $out dnl_mean] [dict get $out dnl_sigma] [dict get $out dnl] [dict get $out dnl_max] \
        [dict get $out inl_mean] [dict get $out inl_sigma] [dict get $out inl] [dict get $out inl_max] $lsig]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    if {$split} {
        puts [format "  I_LSB sigma of the reference's current %.2f %%, of the DAC's copy %.2f %%; split runs: the nominal top, the reference and the DAC apart (%.1f s)" \
            [dict get $out lsb_sigma_ref] [dict get $out lsb_sigma_dac] $secs]
    } else {
        puts [format "  every seed on the whole top (%.1f s)" $secs]
    }
    foreach k {dnl inl} {
        if {![dac_gate $k [dict get $out $k]]} {
            error [format "dac: %s at 3 sigma %.3f LSB at %s is beyond the %.2f LSB limit" [string toupper $k] [dict get $out $k] $pt [dict get $dac_limits $k]]
        }
    }
    return $out
}

# The sample sigma of a list relative to its mean, in %.
proc dineg::bench::dac_rsigma {xs} {
    if {[llength $xs] < 2} { return 0.0 }
    lassign [mean_sigma $xs] m s
    return [expr {$s / $m * 100}]
}
