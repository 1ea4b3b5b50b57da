# Operating-point uniqueness bench: the top cell must have one operating point per code. At one
# point (corner, temperature) and for every code asked (-codes, default 0..15) the same top is
# solved four ways in one ngspice process (benches/opcheck.spice):
#   fresh  an op at the code from the zero state
#   up     continuation from code 0: a transient at full supply that walks the code up from 0,
#          each code held after a 10 ns edge and sampled at the end of its hold
#   down   continuation from code 15: the same walk down from 15
#   power  the end of a power-up transient at the code (VDD 0 -> 1.2 V in 1 us, then held to
#          10 us; code 0 to 5 ms)
# Why transients continue and a DC sweep does not: in ngspice 45 on this top, an op (or a `dc`
# point) that starts from a non-zero solution gets NaN at its first iteration in the npn13G2's
# self-heating temperature limiter and falls back to gmin stepping, which zeroes every node and
# device state before it starts: every point of a `dc` over the code and every op without reset
# went through it (measured at tt 27 C and ss -40 C, with itl1/itl2 up to 1000), so neither
# continues from the previous code's solution. A transient starts each time point from the last.
# The compared quantities, each a 0 V probe of the top's probed copy (tcl/top.tcl), so the bench
# names no net inside a block (the core may change under it):
#   i0         I0, out of the core's IBIAS into the DAC (vpi0)
#   isup_ref   the reference's supply (vp<ref instance>): its branch currents and I_REF
#   isup_core  the core's supply (vp<core instance>)
#   isup_dac   the DAC's supply (vp<dac instance>): its cascode bias and the units it dumps, all
#              copies of I_REF, so the reference current into the DAC shows at every code
# The disagreement of a method at a code, for a quantity, is |x(method) - x(fresh)| over
# max(|x(fresh)|, 1 uA), in %: relative above 1 uA, and below it an absolute difference that the
# gate turns into a floor of 1 nA. The floor: an op is converged to reltol (1e-3) of its branch
# currents plus abstol, so a supply that sums uA branches is known to about 1e-3 x 1 uA = 1 nA,
# and currents near zero differ between methods by up to that (I0 at code 0 is the switches'
# leakage, 1e-13..1e-10 A; the core's supply at code 0 is 73 nA at ss -40 C, where the fresh op
# and the down walk differ by 0.01 nA). The second states this check is for move uA: the
# reference off (its supply from uA to pA), or, as an independent sweep once saw at ss -40 C,
# at 3.8x its current.
# Code 0 is slow: it leaves the core unbiased, and its supply creeps for milliseconds after a
# power-up (measured at ss -40 C: 20 nA at 20 us, 71.9 nA at 1 ms, 74.33 nA at 5 ms, the op
# 74.42 nA; tt 27 C: 3.19 uA at 10 us, 3.5009 uA at 300 us, the op 3.5022 uA), so the power-up at
# code 0 and the down walk's last hold (code 0) last tslow (5 ms); the other codes settle to the
# op's digits within 2 us of an edge.
# The holds against the settling, measured at every code of the 15 named points (the worst of the
# four quantities against the fresh op, on the gate's own scale; Release 2 top):
#   power-up, codes 1..15: within 0.01 % (a tenth of the gate) 5.4 us after the ramp's start at
#     worst (ss 125 C, code 15), within 0.001 % after 6.3 us: the power-up ends at tpower 10 us
#     (it was 20 us), its earlier sample at 8.2 us
#   walks: within 0.01 % 1.57 us after an edge at worst (code 1 after code 0, the walk up; the
#     other codes 0.26..1.31 us): the hold stays 2 us. A shorter one would save a step or two a
#     code only: after each edge (a breakpoint) ngspice cuts the step to a tenth of the edge and
#     doubles it from there, 15 to 24 steps a 2 us hold
#   code 0: ss -40 C, the core's supply 0.17 % off at 1 ms, 0.061 % at 2 ms, 0.023 % at 3 ms,
#     0.0089 % at 4 ms, 0.0033 % at 5 ms: tslow stays 5 ms, and its largest step tmax 10 us: with
#     50 or 100 us the gear steps run the creep ahead (the down walk's 0.0166 % became 0.0156 and
#     0.0139 %), a check less strict than the finer steps'
# The walk's edges (VSTAIR's points) are breakpoints of the walks only: VSTAIR's points lie 1 s
# later (parameter woff) in the power-ups, where each edge cut the steps near it to a tenth (about
# 75 of the 325 steps of a 20 us power-up).
# Each transient sample is also taken a fifth of its hold earlier: a sample that moved by more
# than a quarter of the limit in that window is named "still moving" in the message (too short a
# hold rather than a second state). A transient that stops early (ngspice: timestep too small)
# runs again in shorter steps (opcheck_steps); one whose last attempt stops too fails the bench,
# naming it, and the point files no record.
# Gate: every code, quantity and method within 0.1 %; else the bench fails after the record is
# written, naming the point and the worst disagreement's code, method and quantity, and how many
# there are. The planted fault faults/ref_startup_removed.tcl fails it at every named corner and
# temperature: at -40 and 27 C and at ss 125 C the power-up leaves the reference off; at tt, ff,
# sf and fs 125 C leakage starts the reference, but not within the 10 us power-up, and the
# message names the power-up still moving (with the 20 us power-up of before it had started
# there and the check passed).
# Record: op_unique_worst (%, the worst disagreement at the point). Files: opcheck.tsv in the run
# folder: every value of every code, quantity and method, the value a window earlier, and the
# disagreement.
#   tclsh tcl/flow.tcl opcheck -corner ss -temp -40 [-codes {0 8 15}] [-ref <netlist>]
# -ref <netlist>: a mutant reference (a planted fault, e.g. faults/ref_startup_removed.tcl): a
# netlist with subckt ref_dvbe and the committed cell's pins, included in place of
# cells/ref_dvbe/ref_dvbe.spice; run in <point>-mutant and filed under runs/meas-mutant, never as
# the cell's figure (as the loop-gain bench's -ref). A mutant top (-top) or core (-cell) runs as in
# every bench. (A mutant top cannot carry a mutant reference: the probed copy keeps only the
# subckt dineg_top, the deck includes the cell's ref_dvbe, and tcl/top.tcl wants an instance of
# ref_dvbe.)

namespace eval dineg::bench {
    # the gate (%), and the current below which it holds an absolute difference instead (A): the
    # floor is their product, 1 nA
    variable opcheck_limit 0.1
    variable opcheck_scale 1e-6
    # the quantities: name -> the model of the block whose supply probe gives it ("": vpi0, I0)
    variable opcheck_quantities {i0 "" isup_ref ref_dvbe isup_core negres_core isup_dac idac4}
    # the methods, and how the report names them
    variable opcheck_methods {fresh "fresh op" up "walk up from code 0" down "walk down from code 15" power "power-up"}
    # times (s; the holds against the settling: the header): the VDD ramp; the end of a power-up; a
    # code's hold in the walks and its edge;
    # tslow, the hold of code 0 (its power-up and the down walk's last hold); tstep, the print step
    # and the largest step of a power-up; tmax, the largest step of the walks and of the power-up at
    # code 0; twindow, the start of that power-up, where VTICK's breakpoints hold its steps short
    variable opcheck_times {tramp 1e-6 tpower 10e-6 thold 2e-6 tedge 10e-9 tslow 5e-3 tstep 100e-9 tmax 10e-6 twindow 5e-6}
    # A transient that stops early runs again in shorter steps, and fails the bench only if the last
    # attempt stops too. The npn13G2's self-heating (VBIC) gets NaN in some steps of the reference's
    # start-up and ngspice stops the transient ("timestep too small"): seen in power-ups at fs 27 C
    # code 3 and tt -40 C code 15 with steps up to 1 or 10 us, at tt -40 C code 12 (and codes 9, 12
    # with breakpoints every 100 ns) with steps up to 100 ns; which code, chaotically, depends on the
    # steps. The largest step of each attempt (s): a power-up; the power-up at code 0 in its first
    # twindow (VTICK's breakpoints), up to tmax after it; a walk.
    variable opcheck_steps {power {100e-9 20e-9 5e-9} power0 {100e-9 20e-9 5e-9} walk {10e-6 1e-6}}
}

proc dineg::bench::opcheck_defaults {} { return {codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} ref ""} }

# The disagreement (%) of a value x against the fresh op's xf: |x - xf| over max(|xf|, 1 uA).
proc dineg::bench::opcheck_disagreement {x xf} {
    variable opcheck_scale
    foreach v [list $x $xf] {
        if {![string is double -strict $v] || [regexp -nocase {nan|inf} $v]} { error "opcheck: '$v' is not a number" }
    }
    return [expr {100.0 * abs($x - $xf) / max(abs($xf), $opcheck_scale)}]
}

# The gate on a disagreement (%): 1 when within the limit.
proc dineg::bench::opcheck_gate {d} {
    variable opcheck_limit
    if {![string is double -strict $d]} { error "opcheck: disagreement '$d' is not a number" }
    return [expr {$d <= $opcheck_limit}]
}

# The probe of each quantity in a deck: name -> the vector (a 0 V source of the probed copy, named
# by the top netlist's instance of each block: tcl/top.tcl writes vp<instance> on its VDD).
proc dineg::bench::opcheck_probes {o} {
    variable opcheck_quantities
    set insts [lindex [dineg::top::instances [topfile $o]] 1]
    set out {}
    foreach {q model} $opcheck_quantities {
        if {$model eq ""} { dict set out $q "i(v.xdut.vpi0)"; continue }
        set hit [lmap i $insts {expr {[lindex $i 2] eq $model ? [string tolower [lindex $i 0]] : [continue]}}]
        if {[llength $hit] != 1} { error "opcheck: top netlist '[topfile $o]' has [llength $hit] instances of $model, the bench probes one" }
        dict set out $q "i(v.xdut.vp[lindex $hit 0])"
    }
    return $out
}

# A walk of the code through codes (in order, the first held from t = 0): {pwl <the points of
# VSTAIR: stair x k at step k> samples <{code time hold} per step> tstop <s>}. Each step holds for
# thold (code 0 for tslow when it is not the start: the down walk's end) after its edge; the
# sample is the end of the hold, a breakpoint of the pwl; the run goes one edge past the last.
proc dineg::bench::opcheck_walk {codes} {
    variable opcheck_times
    dict with opcheck_times {}
    set pts [list 0 0]; set samples {}
    set t 0.0; set k 0
    foreach c $codes {
        if {$k > 0} {
            set t [expr {$t + $tedge}]
            lappend pts [format %.9g $t] "{$k*stair}"
        }
        set hold [expr {$c == 0 && $k > 0 ? $tslow : $thold}]
        set t [expr {$t + $hold}]
        lappend pts [format %.9g $t] [expr {$k ? "{$k*stair}" : 0}]
        lappend samples [list $c $t $hold]
        incr k
    }
    return [dict create pwl [join $pts] samples $samples tstop [expr {$t + $tedge}]]
}

# The transients of a run, for codes cs: a list of {method code0 stair samples tstop}, samples a
# list of {code time hold}. power: one per code, stair 0; up: from code 0 to the highest code
# asked; down: from 15 to the lowest.
proc dineg::bench::opcheck_transients {cs} {
    variable opcheck_times
    dict with opcheck_times {}
    set out {}
    foreach c $cs {
        set hold [expr {$c == 0 ? $tslow : $tpower - $tramp}]
        lappend out [list power $c 0 [list [list $c [expr {$tramp + $hold}] $hold]] [expr {$tramp + $hold + $tedge}]]
    }
    set up {}; for {set c 0} {$c <= [lindex $cs end]} {incr c} { lappend up $c }
    set down {}; for {set c 15} {$c >= [lindex $cs 0]} {incr c -1} { lappend down $c }
    foreach {m c0 stair codes} [list up 0 1 $up down 15 -1 $down] {
        set w [opcheck_walk $codes]
        lappend out [list $m $c0 $stair [dict get $w samples] [dict get $w tstop]]
    }
    return $out
}

# The step-control sources: per attempt k of the power-up at code 0, VTICK<k> with a pwl point every
# dt (its largest step) over the first twindow, each a breakpoint a transient must step onto; its
# points lie at their times when the parameter ticks is k, 1 s later (beyond every run) otherwise.
# Each drives nothing but its own resistor.
proc dineg::bench::opcheck_ticks {} {
    variable opcheck_times; variable opcheck_steps
    set o {}; set k 0
    foreach dt [dict get $opcheck_steps power0] {
        incr k
        set n [expr {int(round([dict get $opcheck_times twindow] / $dt))}]
        set pts {}
        for {set i 0} {$i <= $n} {incr i} { lappend pts "{[format %.9g [expr {$i * $dt}]]+min(abs(ticks-$k),1)}" 0 }
        lappend o "VTICK$k OCTICK$k 0 dc 0 pwl([join $pts])" "RTICK$k OCTICK$k 0 1k"
    }
    return [join $o \n]
}

# The bit sources: bit i of the code at CODEV, moving linearly between neighbouring codes.
proc dineg::bench::opcheck_bits {} {
    set o {}
    for {set i 0} {$i < 4} {incr i} {
        set p [expr {1 << $i}]
        set k "floor(v(CODEV))"
        lappend o "BB$i B$i 0 V=v(VDD)*(ocbit($k,$p)+(v(CODEV)-$k)*(ocbit($k+1,$p)-ocbit($k,$p)))"
    }
    return [join $o \n]
}

# The control lines: the ops, then the transients. Results (@@RES): oc_fresh_<quantity>_c<code>
# (A); per transient oc_tend_<method>_c<code0> (s, the time it reached); per sample of a code asked
# that it reached, oc_<method>_<quantity>_c<code> and oc_<method>_<quantity>_c<code>_d (A, at the
# sample and a fifth of its hold earlier).
proc dineg::bench::opcheck_body {cs probes trans} {
    variable opcheck_times; variable opcheck_steps
    set tstep [format %.6g [dict get $opcheck_times tstep]]
    set tmax [format %.6g [dict get $opcheck_times tmax]]
    set vdd [dineg::kit::design vdd]
    set b {}
    lappend b "* fresh: an op per code from the zero state (option noopiter), first, on the circuit as parsed"
    foreach c $cs {
        lappend b "alter VCODE dc=$c" "op"
        dict for {q p} $probes { lappend b "let ocx=$p" "echo \"@@RES oc_fresh_${q}_c$c \$&ocx\"" }
    }
    # the power-ups (code 0, which resets the deck, last), then the walks
    set trans [concat [lsearch -all -inline -not -index 1 [lsearch -all -inline -index 0 $trans power] 0] \
        [lsearch -all -inline -index 1 [lsearch -all -inline -index 0 $trans power] 0] \
        [lsearch -all -inline -not -index 0 $trans power]]
    foreach tr $trans {
        lassign $tr m c0 stair samples tstop
        set tt [format %.9g $tstop]
        # the attempts: {setup lines, the tran line} each
        set tries {}; set k 0
        if {$m eq "power" && $c0 != 0} {
            lappend b "* power-up at code $c0"
            foreach dt [dict get $opcheck_steps power] {
                lappend tries [list [expr {$k ? {} : [list "alter VCODE dc=$c0"]}] "tran $tstep $tt 0 [format %.6g $dt]"]
                incr k
            }
        } elseif {$m eq "power"} {
            lappend b "* power-up at code 0: steps up to tmax, but short in the first twindow (VTICK<attempt>)"
            foreach dt [dict get $opcheck_steps power0] {
                incr k
                lappend tries [list [concat [expr {$k == 1 ? [list "alterparam code=0"] : {}}] [list "alterparam ticks=$k" "reset"]] "tran $tstep $tt 0 $tmax"]
            }
        } else {
            lappend b "* $m: the walk from code $c0 at full supply"
            foreach dt [dict get $opcheck_steps walk] {
                set setup [expr {$k ? {} : [list "alterparam ticks=0" "alterparam woff=0" "alterparam vdd0=$vdd" "alterparam code=$c0" "alterparam stair=$stair" "reset"]}]
                lappend tries [list $setup "tran $tstep $tt 0 [format %.6g $dt]"]
                incr k
            }
        }
        set end [format %.9g [expr {[lindex $samples end 1] * (1 - 1e-9)}]]
        set k 0
        foreach try $tries {
            lassign $try setup tran
            incr k
            set l [concat $setup [list $tran "let octend=time\[length(time)-1\]" "let octry=$k"]]
            if {$k == 1} {
                lappend b {*}$l
            } else {
                # a transient that stopped early runs again in shorter steps
                lappend b "if octend < $end" {*}[lmap x $l {string cat "  " $x}] "end"
            }
        }
        lappend b "echo \"@@RES oc_tend_${m}_c$c0 \$&octend\"" "echo \"@@RES oc_try_${m}_c$c0 \$&octry\""
        foreach s $samples {
            lassign $s c t hold
            if {$c ni $cs} continue
            lappend b "if octend >= [format %.9g $t]"
            dict for {q p} $probes {
                set n oc_${m}_${q}_c$c
                lappend b "  let ocw=$p" "  meas tran $n find ocw at=[format %.9g $t]" \
                    "  meas tran ${n}_d find ocw at=[format %.9g [expr {$t - $hold / 5.0}]]" \
                    "  echo \"@@RES $n \$&$n\"" "  echo \"@@RES ${n}_d \$&${n}_d\""
            }
            lappend b "end"
        }
    }
    # a run whose last analysis fails (a transient that stops early) makes ngspice report an empty
    # netlist, which would hide which one stopped: the last is an op with the supply off, which
    # cannot fail
    lappend b "* the last analysis: an op with the supply off" "alter VDD dc=0" "op"
    return [join $b \n]
}

proc dineg::bench::opcheck {argv} {
    variable opcheck_methods; variable opcheck_times; variable opcheck_limit; variable opcheck_steps
    set o [options [opcheck_defaults] $argv]
    if {[dutof $o] ne "top"} { error "opcheck: the operating points checked are the top cell's, its reference and DAC included (-dut top)" }
    if {[dict get $o view] eq "va"} { error "opcheck: view 'va': the Verilog-A bias has one state by construction and no start-up (use -view sch or pex)" }
    set cs [lsort -integer -unique [codes [dict get $o codes]]]
    set ref [dict get $o ref]
    if {$ref ne ""} {
        set ref [file normalize $ref]
        if {![file readable $ref]} { error "opcheck: reference netlist '$ref' (-ref) is not readable" }
        set want [dineg::subckt_pins [dineg::top::block_file ref_dvbe] ref_dvbe]
        if {[catch {dineg::subckt_pins $ref ref_dvbe} pins]} { error "opcheck: reference netlist '$ref' (-ref) has no subckt ref_dvbe" }
        if {[string toupper $pins] ne [string toupper $want]} {
            error "opcheck: reference netlist '$ref' (-ref): subckt ref_dvbe has pins '$pins', the cell's are '$want'"
        }
        dict set o variant mutant
    }
    set probes [opcheck_probes $o]
    set at "[dict get $o view] [dict get $o corner] [dict get $o temp] C"
    set t0 [clock milliseconds]
    set trans [opcheck_transients $cs]
    set deck [deck opcheck $o [dict create CODE [lindex $cs 0] BITS [opcheck_bits] STAIR [opcheck_pwl $trans] TICKS [opcheck_ticks] \
        TRAMP [dict get $opcheck_times tramp] VCMFRAC [expr {[dineg::kit::design vcm] / [dineg::kit::design vdd]}] \
        BODY [opcheck_body $cs $probes $trans]]]
    set dir [file dirname $deck]
    if {$ref ne ""} {
        # the mutant reference in place of the cell's: the one include line topdut wrote for it
        set fh [open $deck]; set text [read $fh]; close $fh
        set line ".include [dineg::top::block_file ref_dvbe]"
        set n [llength [lsearch -all -exact [split $text \n] $line]]
        if {$n != 1} { error "opcheck: the deck $deck has $n lines '$line', expected one to replace with the -ref netlist" }
        set text [string map [list $line ".include $ref"] $text]
        set fh [open $deck w]; puts -nonewline $fh "* -ref: the reference is the mutant $ref\n$text"; close $fh
    }
    set want {}
    foreach c $cs { foreach q [dict keys $probes] { lappend want oc_fresh_${q}_c$c } }
    foreach tr $trans { lappend want oc_tend_[lindex $tr 0]_c[lindex $tr 1] oc_try_[lindex $tr 0]_c[lindex $tr 1] }
    set res [run $deck $want]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    # the transients that stopped early (ngspice: timestep too small), and the samples each reached
    set stopped {}; set stops {}; set retried {}
    foreach tr $trans {
        lassign $tr m c0 stair samples tstop
        set tend [dict get $res oc_tend_${m}_c$c0]
        set try [expr {int([dict get $res oc_try_${m}_c$c0])}]
        if {$try > 1} {
            set kind [expr {$m ne "power" ? "walk" : $c0 == 0 ? "power0" : "power"}]
            lappend retried [format "%s (attempt %d, steps up to %g ns)" [expr {$m eq "power" ? "the power-up at code $c0" : "the [dict get $opcheck_methods $m]"}] \
                $try [expr {[lindex [dict get $opcheck_steps $kind] $try-1] * 1e9}]]
        }
        set lost {}
        foreach s $samples {
            lassign $s c t
            if {$c ni $cs} continue
            if {$tend < $t * (1 - 1e-9)} { lappend lost $c; dict set stopped $m,$c 1; continue }
            foreach q [dict keys $probes] {
                foreach k [list oc_${m}_${q}_c$c oc_${m}_${q}_c${c}_d] {
                    if {![dict exists $res $k] || ![string is double -strict [dict get $res $k]]} { error "opcheck: $deck: result '$k' is missing or not a number (log: $dir/ngspice.log)" }
                }
            }
        }
        if {[llength $lost]} {
            set what [expr {$m eq "power" ? "the power-up at code $c0" : "the [dict get $opcheck_methods $m]"}]
            lappend stops [format "%s stopped at %.4g us of %.4g us (code%s %s unchecked)" $what [expr {$tend * 1e6}] \
                [expr {$tstop * 1e6}] [expr {[llength $lost] > 1 ? "s" : ""}] [join $lost { }]]
        }
    }
    # every disagreement against the fresh op
    set rows {}; set worst 0.0; set wat ""; set bad {}
    set fh [open [file join $dir opcheck.tsv] w]
    puts $fh "# [dict get $o corner] [dict get $o temp] C: per code, quantity and method the value (A), the value a fifth of the hold earlier (A, transients) and the disagreement with the fresh op (%)"
    puts $fh "code\tquantity\tmethod\tvalue\tearlier\tdisagreement"
    foreach c $cs {
        set cw 0.0; set cwat ""
        foreach q [dict keys $probes] {
            set xf [dict get $res oc_fresh_${q}_c$c]
            puts $fh "$c\t$q\tfresh\t$xf\t\t0"
            foreach m [lrange [dict keys $opcheck_methods] 1 end] {
                if {[dict exists $stopped $m,$c]} { puts $fh "$c\t$q\t$m\t\t\t"; continue }
                set x [dict get $res oc_${m}_${q}_c$c]
                set xd [dict get $res oc_${m}_${q}_c${c}_d]
                set d [opcheck_disagreement $x $xf]
                puts $fh "$c\t$q\t$m\t$x\t$xd\t[format %.6g $d]"
                if {$d > $cw || $cwat eq ""} { set cw $d; set cwat [list $m $q] }
                if {![opcheck_gate $d]} { lappend bad [list $d $c $m $q $x $xf $xd] }
            }
        }
        lappend rows [list $c $cw {*}$cwat]
        if {$cw > $worst || $wat eq ""} { set worst $cw; set wat [list $c {*}$cwat] }
    }
    close $fh
    set recs [list [list op_unique_worst $worst]]
    # a point with samples missing has no worst figure to file; a -ref run is filed as a mutant's
    # (bench.tcl measfile)
    if {![llength $stops]} { record opcheck $o $recs }
    set lines {}
    foreach r $rows {
        lassign $r c cw m q
        lappend lines [format "  code %2d  I0 %8.4f uA  ref %7.3f uA  core %7.3f uA  dac %7.3f uA  worst %.2e %% (%s, %s)" $c \
            [expr {[dict get $res oc_fresh_i0_c$c] * 1e6}] [expr {[dict get $res oc_fresh_isup_ref_c$c] * 1e6}] \
            [expr {[dict get $res oc_fresh_isup_core_c$c] * 1e6}] [expr {[dict get $res oc_fresh_isup_dac_c$c] * 1e6}] \
            $cw [dict get $opcheck_methods $m] $q]
    }
    lassign $wat wc wm wq
    puts [format "op uniqueness %s%s, %d codes x %d methods x %d quantities in %.1f s: worst %.3g %% (code %d, %s, %s; limit %g %%)" \
        $at [expr {$ref ne "" ? " (mutant reference $ref)" : ""}] [llength $cs] [dict size $opcheck_methods] [dict size $probes] \
        $secs $worst $wc [dict get $opcheck_methods $wm] $wq $opcheck_limit]
    puts [join $lines \n]
    if {[llength $retried]} { puts "  run again in shorter steps, having stopped early: [join $retried {, }]" }
    set msgs {}
    if {[llength $bad]} {
        set bad [lsort -real -decreasing -index 0 $bad]
        lassign [lindex $bad 0] d c m q x xf xd
        set moving [expr {[opcheck_disagreement $x $xd] > $opcheck_limit / 4 ? \
            [format "still moving: %.4g uA a fifth of the hold before" [expr {$xd * 1e6}]] : "settled"}]
        set codes [lsort -integer -unique [lmap b $bad {lindex $b 1}]]
        lappend msgs [format "the top has more than one operating point at %s: code %d, %s, %s %.4g uA against %.4g uA from the fresh op (%.3g %% off, limit %g %%; %s); %d disagreement(s) beyond the limit at code(s) %s" \
            $at $c [dict get $opcheck_methods $m] $q [expr {$x * 1e6}] [expr {$xf * 1e6}] $d $opcheck_limit $moving \
            [llength $bad] [join $codes { }]]
    }
    if {[llength $stops]} {
        lappend msgs "at $at [join $stops {; }]: a transient that stops early checks nothing (see the log), no record filed"
    }
    if {[llength $msgs]} { error "opcheck: [join $msgs {; }] (table: [file join $dir opcheck.tsv], log: $dir/ngspice.log)" }
    return [dict create worst $worst at $wat seconds $secs]
}

# The pwl of VSTAIR: the longer of the two walks (the sign is the parameter stair, the shorter
# walk stops early).
proc dineg::bench::opcheck_pwl {trans} {
    set best ""
    foreach tr $trans {
        lassign $tr m c0 stair samples
        if {$m eq "power"} continue
        set codes [lmap s $samples {lindex $s 0}]
        if {$best eq "" || [llength $codes] > [llength $best]} { set best $codes }
    }
    # each time 1 s later (beyond every run) but when the parameter woff is 0 (the walks), so the
    # walk's edges are no breakpoints of the power-ups
    set pts {}
    foreach {t v} [dict get [opcheck_walk $best] pwl] { lappend pts "{$t+woff}" [expr {[string is double -strict $v] ? $v : "{$v}"}] }
    return [join $pts]
}

# The sweep's summary (tcl/flow.tcl sweep): the worst disagreement at every point, corner x
# temperature, per view; a sweep of a mutant reference (-ref in the bench's args) reads the mutant's
# records.
proc dineg::bench::opcheck_summary {views corners temps {bargs ""}} {
    variable opcheck_limit
    set mutant [expr {[llength $bargs] % 2 == 0 && [dict exists $bargs -ref] && [dict get $bargs -ref] ne ""}]
    set dir [dineg::runs [expr {$mutant ? "meas-mutant" : "meas"}]]
    set out {}
    foreach v $views {
        lappend out "op uniqueness, view $v[expr {$mutant ? " (mutant reference)" : ""}]: the worst disagreement per point (%, limit $opcheck_limit %)"
        lappend out [format "  %-12s%s" corner [join [lmap t $temps {format "%12s" "$t C"}] ""]]
        foreach c $corners {
            set row [format "  %-12s" $c]
            foreach t $temps {
                set o [dict create view $v corner $c temp $t law ref dut top]
                if {$mutant} { dict set o variant mutant }
                set f [file join $dir [tag opcheck $o].tsv]
                set w ""
                if {[file readable $f]} {
                    set fh [open $f]; set x [read $fh]; close $fh
                    regexp -line {^op_unique_worst\t(\S+)\t} $x -> w
                }
                append row [format "%12s" [expr {$w eq "" ? "-" : [format "%.3g%s" $w [expr {[opcheck_gate $w] ? "" : " X"}]]}]]
            }
            lappend out $row
        }
    }
    return [join $out \n]
}
