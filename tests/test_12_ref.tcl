# The reference's loop stability (tcl/bench_loopgain.tcl): ref_dvbe alone with the DAC's reference
# diode, each loop broken by Tian's probe in a bench copy of the cell. Bad input refused by name
# with nothing written, the figure extraction against transfers with known margins, the gate on
# each side of 45 deg and a planted fault that misses it, every named corner x -40/27/125 C, and
# the PTAT loop's DC gain against a hand product from operating points.

# Helper of this file only: a mutant of the committed reference written into the run root.
proc t12_mutant {name map} {
    set fh [open [dineg::top::block_file ref_dvbe]]; set x [read $fh]; close $fh
    set y [string map $map $x]
    if {$y eq $x} { error "mutant $name: nothing of '$map' in the reference netlist" }
    set f [R t12 $name.spice]
    file mkdir [file dirname $f]
    set fh [open $f w]; puts -nonewline $fh $y; close $fh
    return $f
}

# T = a0 / prod over ps of (1 + jf/p), sampled as the bench samples (20 per decade, 0.1 Hz to
# 10 GHz), the phase shifted by shift deg: {freqs gains(dB) phases(deg)}
proc t12_sample {ps a0 {shift 0}} {
    set fs {}; set ms {}; set phs {}
    for {set k 0} {$k <= 220} {incr k} {
        set f [expr {0.1 * 10 ** ($k / 20.0)}]
        set m [expr {20 * log10($a0)}]; set p $shift
        foreach q $ps { set m [expr {$m - 10 * log10(1 + ($f / $q) ** 2)}]; set p [expr {$p - atan($f / $q) * 180 / acos(-1)}] }
        lappend fs $f; lappend ms $m; lappend phs $p
    }
    return [list $fs $ms $phs]
}

# Refused before anything is written: the records and run folders other tests left are the
# baseline and stay as they were.
test lg_bad_input {
    set before [run_files loopgain]
    fails {-loop 'other' is not ptat, ctat or both} loopgain -loop other
    fails {view 'pex': the reference is not laid out} loopgain -view pex
    fails {view 'va': the Verilog-A bias [^ ]* has no loops} loopgain -view va
    fails {unknown corner 'xx'} loopgain -corner xx
    fails {unknown corner 'xx'} sweep -bench loopgain -views sch -corners xx
    fails {-law '[^']*' sets the core's ideal I0} loopgain -dut core -law pow:0
    fails {-cell \(a mutant core netlist\) does not reach the reference} loopgain -cell [dineg::path cells negres_core negres_core.spice]
    fails {reference netlist '[^']*nosuch.spice' \(-ref\) is not readable} loopgain -ref [R nosuch.spice]
    # a reference the break cannot be made in: the device, or the net of its drain, named
    set src [dineg::top::block_file ref_dvbe]
    fails {the CTAT loop's break at VC \(OTA2's output\) needs device XML4 in [^ ]*noxml4.spice: it is not there} \
        loopgain -ref [t12_mutant noxml4 {"XML4 VC D2" "* XML4 VC D2"}]
    fails {the PTAT loop's break at VP \(OTA1's output\) needs the drain of XMN2C on net VP; [^ ]* has it on 'VPX'} \
        loopgain -ref [t12_mutant vpx {"XMN2C VP A" "XMN2C VPX A"}]
    check {[dict size [run_files loopgain]] == [dict size $before] && [run_files loopgain] eq $before} \
        "a refused run left or touched a record or run folder: [dict keys [run_files loopgain]] (before: [dict keys $before])"
    # the bench copy of the committed cell is the cell but for the four drains and the probes
    set fh [open $src]; set cell [split [read $fh] \n]; close $fh
    set copy [split [dineg::bench::loopgain_copy $src {ptat ctat}] \n]
    set diff {}
    foreach l $copy { if {$l ni $cell} { lappend diff [lindex $l 0] } }
    check {[lsort $diff] eq [lsort {* XMN2C XML2 XMN4C XML4 * VLGPTAT ILGPTAT * VLGCTAT ILGCTAT}]} "bench copy differs from the cell in: $diff"
    check {[llength $copy] == [llength $cell] + 7} "bench copy has [llength $copy] lines, the cell [llength $cell]"
    foreach l {{XMN2C VP_lgd A M2} {XML2 VP_lgd D1 VDD} {XMN4C VC_lgd A M4} {XML4 VC_lgd D2 VDD}
               {VLGPTAT VP_lgd VP dc 0 ac 0} {ILGPTAT VSS VP dc 0 ac 0} {VLGCTAT VC_lgd VC dc 0 ac 0} {ILGCTAT VSS VC dc 0 ac 0}} {
        check {[lsearch -glob $copy "$l*"] >= 0} "bench copy has no line '$l'"
    }
    return "-loop other, -view pex/va, unknown corner, -law, -cell, unreadable -ref, a missing XML4 and XMN2C off VP refused; nothing written"
}

# The figures from sampled transfers whose margins are known in closed form, and the gate on each
# side of its floor.
test lg_gate_edges {
    check {[dineg::bench::loopgain_gate 44.9] == 0} "44.9 deg passed the gate"
    check {[dineg::bench::loopgain_gate 45.1] == 1} "45.1 deg failed the gate"
    check {[dineg::bench::loopgain_gate 45] == 1} "45 deg failed the gate"
    set e [catch {dineg::bench::loopgain_gate x} msg]
    check {$e && [string match "*not a number*" $msg]} "a non-number: $msg"
    # T = A0 / prod (1 + jf/p) sampled as the bench samples (t12_sample)
    # two poles, the second at the unity-gain frequency: PM = 135 - atan(sqrt(A0^2/2 - 1)) deg
    set a0 1000.0; set fu 1e5
    set p1 [expr {$fu / sqrt($a0 ** 2 / 2 - 1)}]
    set f [dineg::bench::loopgain_figures {*}[t12_sample [list $p1 $fu] $a0] two-pole]
    set pm2 [expr {135 - atan(sqrt($a0 ** 2 / 2 - 1)) * 180 / acos(-1)}]
    check {abs([dict get $f pm] - $pm2) < 0.3 && abs([dict get $f ugf] / $fu - 1) < 0.02 && abs([dict get $f a0] - 60) < 1e-3} "two-pole: $f, expected PM $pm2 at $fu Hz"
    check {[dict get $f gm] eq ""} "two-pole: a gain margin without a phase crossover: $f"
    set two $f
    # three equal poles, A0 = 4: phase crossover at sqrt(3) p, GM = 20 log10(8/4) = 6.02 dB;
    # unity gain at x = sqrt(4^(2/3) - 1) p, PM = 180 - 3 atan(x)
    set p 1e5
    set f [dineg::bench::loopgain_figures {*}[t12_sample [list $p $p $p] 4.0 -360] three-pole]
    set x [expr {sqrt(4 ** (2 / 3.0) - 1)}]
    set pm3 [expr {180 - 3 * atan($x) * 180 / acos(-1)}]
    check {abs([dict get $f pm] - $pm3) < 0.3 && abs([dict get $f ugf] / ($x * $p) - 1) < 0.02} "three-pole: $f, expected PM $pm3 at [expr {$x * $p}] Hz"
    check {abs([dict get $f gm] - 20 * log10(2)) < 0.1 && abs([dict get $f fgm] / (sqrt(3) * $p) - 1) < 0.02} "three-pole: $f, expected GM 6.02 dB at [expr {sqrt(3) * $p}] Hz"
    check {![dineg::bench::loopgain_gate [dict get $f pm]]} "three-pole PM [dict get $f pm] deg passed the gate"
    set three $f
    # positive feedback (phase 180 deg at DC), no gain at DC, a pole below the first frequency
    foreach {what ps a0 shift want} {"positive feedback" 1e3 100.0 180 "*negative feedback*" "no gain at DC" 1e3 0.5 0 "*no unity-gain crossing*"
                                     "a pole below 0.1 Hz" 0.05 100.0 0 "*not flat*"} {
        set e [catch {dineg::bench::loopgain_figures {*}[t12_sample $ps $a0 $shift] $what} msg]
        check {$e && [string match $want $msg]} "$what: [expr {$e ? $msg : "passed"}]"
    }
    return [format "gate: 44.9 fails, 45/45.1 pass; two-pole PM %.2f deg (exact %.2f); three-pole PM %.2f (exact %.2f), GM %.2f dB (exact 6.02)" \
        [dict get $two pm] $pm2 [dict get $three pm] $pm3 [dict get $three gm]]
}

# A planted fault that misses the gate: the CTAT loop's compensation cut from 4 PMOS caps to 1 (its
# PM falls to about 37 deg). The bench fails naming the loop, corner and temperature, after it has
# filed the figures, as a mutant's.
test lg_gate_miss_fault {
    dineg::kit::require
    set mut [t12_mutant mcomp1 {mcomp=4 mcomp=1}]
    fails {the CTAT loop's phase margin is [0-9.]+ deg at tt 27 C \(floor 45 deg\)} loopgain -corner tt -temp 27 -ref $mut
    set m [R meas-mutant loopgain-sch-tt-27-mutant.tsv]
    set pmc [meas_value $m ref_pm_ctat]; set pmp [meas_value $m ref_pm_ptat]
    check {$pmc < 45 && $pmp >= 45} "mutant: PM CTAT $pmc, PTAT $pmp deg"
    check {![file exists [R meas loopgain-sch-tt-27-mutant.tsv]]} "a mutant filed under runs/meas"
    return [format "mcomp 4 -> 1: CTAT PM %.1f deg, bench failed naming the loop, tt and 27 C; PTAT PM %.1f deg; filed under meas-mutant" $pmc $pmp]
}

# Every named corner at -40/27/125 C: both loops' phase margins at least 45 deg, each record the
# figure of the transfer the run wrote (read back and extracted again here), and the figures in
# the range the design note's hand analysis gives (cells/ref_dvbe/design.md section 2).
test lg_corners_temps {
    dineg::kit::require
    set out [ok sweep -bench loopgain -views sch]
    regexp {sweep loopgain: [^\n]*} $out line
    set rows {}; set worst {ptat {999 ""} ctat {999 ""}}
    foreach c [dineg::kit::corner_names] {
        foreach t {-40 27 125} {
            set m [R meas loopgain-sch-$c-$t.tsv]
            set row "$c/$t"
            foreach loop {ptat ctat} {
                foreach k {a0 ugf pm} { set lgv($k) [meas_value $m ref_${k}_$loop] }
                check {$lgv(pm) >= 45} "$c $t C: $loop phase margin $lgv(pm) deg"
                lassign [dineg::bench::freq_table [R loopgain-sch-$c-$t loop_$loop.dat] $loop {f m p}] fs ms ps
                set f [dineg::bench::loopgain_figures $fs $ms $ps "$loop $c $t"]
                foreach k {a0 ugf pm} {
                    check {abs([dict get $f $k] - $lgv($k)) <= 1e-6 * abs($lgv($k))} "$c $t C: $loop $k recorded $lgv($k), from loop_$loop.dat [dict get $f $k]"
                }
                lassign [dict get {ptat {30 55} ctat {45 75}} $loop] lo hi
                check {$lgv(a0) > $lo && $lgv(a0) < $hi && $lgv(ugf) > 1e5 && $lgv(ugf) < 2e6} "$c $t C: $loop A0 $lgv(a0) dB, UGF $lgv(ugf) Hz out of the hand range"
                if {$lgv(pm) < [lindex [dict get $worst $loop] 0]} { dict set worst $loop [list $lgv(pm) "$c $t C"] }
                append row [format "  %s %.1f dB %.0f kHz %.1f deg" $loop $lgv(a0) [expr {$lgv(ugf) / 1e3}] $lgv(pm)]
            }
            lappend rows $row
        }
    }
    return "$line\n[join $rows \n]\nworst PM: PTAT [format %.1f [lindex [dict get $worst ptat] 0]] deg at [lindex [dict get $worst ptat] 1], CTAT [format %.1f [lindex [dict get $worst ctat] 0]] deg at [lindex [dict get $worst ctat] 1]"
}

# The PTAT loop's DC gain against a hand product from the committed cell's operating point (its own
# deck, tests/cases/lg_op.spice: no probe, no break). Broken at VP, a gate-line signal v moves both
# branch PMOS currents by -gm_p v; node A (diode Q1) and node B (diode Q2 over R1) turn that into
# -gm_p v Z_A and -gm_p v Z_B, with Z_B - Z_A = R1 (the two npn diodes carry the same current, so
# their 1/gm cancel; the PMOS and OTA-input loading is negligible at DC). OTA1 (in+ B, in- A, out
# VP) returns A_ota (vB - vA), so
#   T0 = A_ota gm_p R1,   R1 = V(E2) / I(XMPB),   A_ota = Gm / (Gout + gds(XML2))
# with the composite input (bottom XMN2: gm1 gds1, top XMN2C: gm2 gmb2 gds2, gates tied; solving
# the middle node): Gm = gm1 + gds1 (gm2 - gm1) / (gds1 + gm2 + gmb2 + gds2) and its output
# conductance Gout = gds1 gds2 / (gds1 + gds2 + gm2 + gmb2); the mirror XML1/XML2 turns the
# differential current into the output (ideal mirror). Held within +-40 % of the simulated gain
# (a factor of 2 in any term shows), at tt -40/27/125 C.
test lg_hand_dc_gain {
    dineg::kit::require
    set load ""
    foreach d [dict get [dineg::netlist::read [dineg::top::block_file idac4] idac4] devices] { if {[dict get $d name] eq "MR"} { set load $d } }
    set rep {}
    foreach t {-40 27 125} {
        set m [R meas loopgain-sch-tt-$t.tsv]
        if {![file exists $m]} { ok loopgain -corner tt -temp $t -loop ptat; set m [R meas loopgain-sch-tt-$t-ptat.tsv] }
        set a0 [meas_value $m ref_a0_ptat]
        set deck [dineg::sim::deck [R t12-op-$t] [file join $::here cases lg_op.spice] [dict create \
            LIBS [dineg::kit::corner_libs tt] CELL [dineg::top::block_file ref_dvbe] TEMP $t VDD [dineg::kit::design vdd] \
            LOADW [dineg::netlist::um [dict get $load w]]u LOADL [dineg::netlist::um [dict get $load l]]u]]
        set op [dineg::sim::parse [dineg::sim::run $deck] {gm1 gds1 gm2 gmb2 gds2 gdsl gmp ip ve2} $deck]
        dict with op {}
        set Gm [expr {$gm1 + $gds1 * ($gm2 - $gm1) / ($gds1 + $gm2 + $gmb2 + $gds2)}]
        set Gout [expr {$gds1 * $gds2 / ($gds1 + $gds2 + $gm2 + $gmb2)}]
        set aota [expr {$Gm / ($Gout + $gdsl)}]
        set r1 [expr {$ve2 / abs($ip)}]
        set hand [expr {$aota * $gmp * $r1}]
        set sim [expr {10 ** ($a0 / 20.0)}]
        check {$hand / $sim > 0.6 && $hand / $sim < 1.4} [format "tt %s C: hand T0 %.1f (A_ota %.1f x gm_p %.2f uS x R1 %.2f kohm) against %.1f simulated (%.2f dB)" \
            $t $hand $aota [expr {$gmp * 1e6}] [expr {$r1 / 1e3}] $sim $a0]
        lappend rep [format "tt %4s C: Gm %.2f uS, Gout %.1f nS + gds(XML2) %.1f nS -> A_ota %.0f; gm_p %.2f uS, R1 %.2f kohm -> T0 %.1f (%.2f dB) against %.1f (%.2f dB), ratio %.3f" \
            $t [expr {$Gm * 1e6}] [expr {$Gout * 1e9}] [expr {$gdsl * 1e9}] $aota [expr {$gmp * 1e6}] [expr {$r1 / 1e3}] \
            $hand [expr {20 * log10($hand)}] $sim $a0 [expr {$hand / $sim}]]
    }
    return [join $rep \n]
}
