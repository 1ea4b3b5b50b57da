# law.tcl: the temperature law of the core's bias current I0, as the Release 2 reference will
# make it. The reference is an npn13G2 delta-Vbe cell with rppd resistors; it mixes
#   a PTAT current  dVbe/R1  (dVbe of a unit npn13G2 against 8 in parallel, same current) and
#   a CTAT current  Vbe/R2   (Vbe of the unit device at that PTAT current),
# so that I0(T) = code * I_LSB * (alpha * PTAT(T) + beta * CTAT(T)), alpha + beta = 1, with
# PTAT(27 C) = CTAT(27 C) = 1: I_LSB is the value at 27 C. beta < 0 is a difference of the two
# currents, beta > 0 a sum. Why the core wants this: cells/negres_core/ilaw.md.
#
# Law strings (the benches' option -law):
#   ref        the design law: mix with the kit's design alpha (dineg::kit::design alpha)
#   mix:<a>    alpha * PTAT + (1 - alpha) * CTAT, alpha a number
#   pow:<n>    (T / 300.15 K)^n, the power law of Release 1, kept for comparison; pow:0 is a
#              constant I0 (the uncompensated cell)
#
# The closed forms below use the kit's typical sections (hbt_typ, res_typ). Every constant was
# measured with ngspice by the reference-shape bench (tclsh tcl/flow.tcl refshape -corner tt:
# benches/refshape.spice, an ideal-amplifier delta-Vbe core with an ideal 1:1 mirror, unit
# npn13G2 Nx=1 against Nx=1 m=8, R1 = rppd w=0.5u l=70u, R2 = rppd w=0.5u l=840u, DC sweep of
# temperature -40..125 C by 1 K), as least-squares quadratics in x = T - 27 C over that range.
# tests/test_7_temp_mc.tcl holds these closed forms against that bench's simulated shapes.

namespace eval dineg::law {
    # 27 C in kelvin: the normalisation point (PTAT = CTAT = 1)
    variable t0k 300.15
    # Vbe of the unit npn13G2 (Nx=1) at 27 C at its PTAT bias, 1.543 uA (R1 = 35.69 kohm):
    # 0.676847 V simulated (the quadratic's own intercept is 0.676839 V)
    variable vbe0 0.676847
    # its temperature slope and curvature, V/K and V/K^2 (fit over -40..125 C): -1.278 mV/K,
    # -0.420 uV/K^2 (hbt_bcs: -1.290 mV/K at 0.6735 V; hbt_wcs: -1.259 mV/K at 0.6823 V)
    variable vbe_s1 -1.278179e-3
    variable vbe_s2 -0.41978e-6
    # dVbe / T is not constant: it grows by 167.8 ppm/K (the model's nf has tnf = 150 ppm/K);
    # dVbe at 27 C is 55.076 mV = nf kT/q ln 8 with nf = 1.018. The quadratic term (0.012
    # ppm/K^2) is left out: it moves PTAT by 1.2e-4 at the ends.
    variable dvbe_tc1 167.804e-6
    # rppd R(T)/R(27 C) = 1 + tc1 x + tc2 x^2 for the l = 70 um resistor: 165.4 ppm/K and
    # 0.381 ppm/K^2 (the model's body has tc1 170 ppm/K, tc2 0.4 ppm/K^2; its end contacts,
    # -950 ppm/K, pull the sum down). res_bcs / res_wcs: 164.9 / 165.8 ppm/K.
    variable rtc1 165.3965e-6
    variable rtc2 0.38146e-6
    # bounds of the numbers a law string may carry (a wider alpha drives I0 negative inside
    # the kit's -55..150 C range long before it reaches these)
    variable amax 10
    variable nmax 4
}

# A temperature in C as a number, or an error naming the input and what asked for it.
proc dineg::law::num {t what} {
    if {![string is double -strict $t] || [regexp -nocase {nan|inf} $t]} {
        error "$what: temperature '$t' is not a number of degrees C"
    }
    return [expr {double($t)}]
}

# rppd resistance at t C relative to 27 C
proc dineg::law::rnorm {t} {
    variable rtc1; variable rtc2
    set x [expr {[num $t "rppd R(T)"] - 27.0}]
    return [expr {1.0 + $rtc1 * $x + $rtc2 * $x * $x}]
}

# Vbe of the unit npn13G2 at t C (V), at its PTAT bias
proc dineg::law::vbe {t} {
    variable vbe0; variable vbe_s1; variable vbe_s2
    set x [expr {[num $t "Vbe(T)"] - 27.0}]
    return [expr {$vbe0 + $vbe_s1 * $x + $vbe_s2 * $x * $x}]
}

# PTAT(T) = [dVbe(T)/R(T)] / [dVbe(27)/R(27)]
proc dineg::law::ptat {t} {
    variable t0k; variable dvbe_tc1
    set t [num $t "PTAT(T)"]
    set x [expr {$t - 27.0}]
    return [expr {($t + 273.15) / $t0k * (1.0 + $dvbe_tc1 * $x) / [rnorm $t]}]
}

# CTAT(T) = [Vbe(T)/R(T)] / [Vbe(27)/R(27)]
proc dineg::law::ctat {t} {
    variable vbe0
    set t [num $t "CTAT(T)"]
    return [expr {[vbe $t] / $vbe0 / [rnorm $t]}]
}

# alpha as a number, or an error naming the input
proc dineg::law::alpha {a {what "mix"}} {
    variable amax
    if {![string is double -strict $a] || [regexp -nocase {nan|inf} $a] || abs($a) > $amax} {
        error "$what: alpha '$a' is not a number in -$amax..$amax"
    }
    return [expr {double($a)}]
}

# alpha * PTAT(T) + (1 - alpha) * CTAT(T)
proc dineg::law::mix {a t} {
    set a [alpha $a "mix(alpha, T)"]
    set t [num $t "mix(alpha, T)"]
    return [expr {$a * [ptat $t] + (1.0 - $a) * [ctat $t]}]
}

# The design alpha (kit.tcl's design dict) and its beta = 1 - alpha.
proc dineg::law::design_alpha {} { return [alpha [dineg::kit::design alpha] "kit design alpha"] }

# A law string -> {kind value}: kind mix (value alpha) or pow (value n). ref is the design mix.
# Anything else is an error naming the string and the syntax.
proc dineg::law::parse {law} {
    variable nmax
    set syntax "use ref, mix:<alpha> or pow:<n>"
    if {$law eq "ref"} { return [list mix [design_alpha]] }
    if {[regexp {^(mix|pow):(.*)$} $law -> kind v]} {
        if {$kind eq "mix"} { return [list mix [alpha $v "I0 law '$law'"]] }
        if {![string is double -strict $v] || [regexp -nocase {nan|inf} $v] || abs($v) > $nmax} {
            error "I0 law '$law': exponent '$v' is not a number in -$nmax..$nmax"
        }
        return [list pow [expr {double($v)}]]
    }
    error "I0 law '$law' is not understood ($syntax)"
}

# The canonical string of a law: "ref" for the design law (also when written as mix:<design
# alpha>), else mix:<a> or pow:<n> with short numbers. Points are named and filed by it.
proc dineg::law::canon {law} {
    lassign [parse $law] kind v
    if {$kind eq "mix" && abs($v - [design_alpha]) < 1e-12} { return ref }
    return $kind:[format %.6g $v]
}

# I0(T)/I0(27 C) under a law; an error when the law drives I0 to zero or below at t.
proc dineg::law::factor {law t} {
    lassign [parse $law] kind v
    set tc [num $t "I0 law '$law'"]
    if {$kind eq "pow"} {
        variable t0k
        set f [expr {pow(($tc + 273.15) / $t0k, $v)}]
    } else {
        set f [mix $v $tc]
    }
    if {$f <= 0} { error "I0 law '$law' gives a current of [format %.3g $f] x I_LSB at $t C: not positive" }
    return $f
}

# The law's constants as bench fields (the temperature bench's deck computes the mix itself,
# and the bench holds it against factor above).
proc dineg::law::fields {} {
    variable t0k; variable vbe0; variable vbe_s1; variable vbe_s2; variable dvbe_tc1; variable rtc1; variable rtc2
    return [dict create T0K $t0k VS1 [expr {$vbe_s1 / $vbe0}] VS2 [expr {$vbe_s2 / $vbe0}] \
        DTC1 $dvbe_tc1 RTC1 $rtc1 RTC2 $rtc2]
}
