# negres_core design study (issue 6)

`make explore` (tcl/explore.tcl) runs every candidate core through the Release 1 benches — I–V
(codes 1, 8, 15), transient THD (code 8, 250 mVpp, 1 MHz, coherent FFT), AC impedance (code 8),
temperature (code 8, −40..125 °C) and a 60-seed mismatch Monte Carlo (tt, 27 °C) — over the five
MOS corners at −40/27/125 °C, each candidate in its own run root, and writes the tables below the
marker. Every candidate is drawn in `sg13_lv_nmos`/`sg13_lv_pmos` on 1.2 V with the common mode at
0.6 V, keeps the brief's self-cascode composites M1–M4 over M5–M8, and takes the same bias:
I0 = code × 0.6 µA × law(T) at IBIAS, law(T) = α·PTAT(T) + β·CTAT(T) with the kit's npn13G2
and rppd shapes (tcl/law.tcl). The temperature bench also finds each candidate's best α.

## The I0 law: α and β

R12 = −(c·K·I0)^−1/2 in every candidate (c = 2 for the tail pairs, 8 for the quads), so a constant
R12 needs I0 ∝ 1/K(T). The winner's K falls as T^−1.45 cold and T^−1.84 hot (ilaw.md §2), i.e.
1/K rises 0.69× → 1 → 1.68× from −40 to 125 °C, steeper than PTAT (0.775 → 1 → 1.322). With
PTAT and CTAT normalised at 27 °C (CTAT 1.134 → 1 → 0.793, Vbe of the kit's npn13G2 at 1.5 µA
over rppd, whose tc1 is only +165 ppm/K), α + β = 1 and by hand:

    zero drift at −40 °C:   α = (C − 1/k)/(C − P) = 1.23
    zero drift at 125 °C:   α = (1/k − C)/(P − C) = 1.68
    equal drift at both ends, with R12 ∝ I0^−m (m = 0.573 cold, 0.532 hot, measured): α = 1.31

A straight PTAT/CTAT mix cannot follow the convex 1/K, so α balances the two ends; simulated with
the ideal-source law over the five corners, α from 1.19 to 1.38 keeps every corner within ±8 %.
**The design takes α = 1.2, β = −0.2**: a *difference*, the reference's PTAT current less one
fifth of it in CTAT current (ilaw.md §5 gives the mirror ratios). 1.2 rather than the 1.31 that
minimises the drift alone: a lower α gives I0 more current cold and less hot, and the quad's two
tightest binding rows are the THD at −40 °C (its overdrive is smallest there) and the tuning ratio
at 125 °C (its VGS at code 15 is largest there). Drift at α = 1.2: +7.2 … +7.7 % (within the ±8 %
target); at α = 1.31 it would be +5.2 … +5.9 %, with THD at −40 °C 1.05 … 1.08 % (a binding miss
at every corner) and the ratio at tt 125 °C 3.4 (a miss at the typical corner).

## Candidates

| candidate | netlist | what it is |
|---|---|---|
| release1 | explore/release1.spice | the Release 1 core as landed: two tail-biased cross-coupled pairs, tails copying 2 × 1.5 µA per code |
| tailpair | explore/tailpair.spice | the same topology resized: 1.6× the current per code, tails 64 µm wide (moderate inversion), a = 6 |
| quad_fvf | explore/quad_fvf.spice | threshold-cancelling quad: the sources of the cross composites held at V − VGS0 by composite followers in plain flipped voltage followers (sink gate on the follower's drain), loop compensated as the winner |
| negres_core | negres_core.spice | the winner: the same quad with a level shifter between the follower's drain and the sink's gate |

## Reading the tables

**The tail pairs cannot be linear cold and hold R12 over temperature.** A tail pair is linear only
for vd ≪ Vov: HD3 = A²/(32 Vov²), so 1 % at A = 125 mV needs Vov ≥ 0.22 V. Holding R12 makes
Vov ∝ 1/K, smallest at −40 °C, and under the law I0 is smallest there too: release1 reads THD
2.0 … 2.3 % at −40 °C. Resizing moves the miss around but cannot remove it: 1.6× the current
(tailpair) still leaves 1.5 % cold, because the tail's VDS = 0.6 V − VGS(composite) shrinks as the
overdrive grows, and the tails leave saturation at the top codes hot (ratio 2.0 … 2.7 at 125 °C).
Their drift at the best law stays +8.5 … +22 %: the tail compression changes with temperature, so
no PTAT/CTAT mix fits it.

**The quad is linear by topology.** With each source node following the opposite port's follower,
I4 − I1 = −2 K Vov0 vd exactly in the square law for |vd| < Vov0: the squares cancel instead of
being kept small. At 27 °C the quad reads 0.2 … 0.3 % THD against 0.9 … 1.0 % for the tail pair,
and its drift follows K alone, which the law fits to ±8 %. It has no tail, so the 0.6 V common
mode feeds only VGS0 plus the sink's triode drop (30 … 150 mV).

**The follower loop needs its level shifter.** In quad_fvf the sink's gate is the follower's
drain FA, so FA = VGS(sink) must stay above SA + Vov0 (follower saturated) at the smallest sink
current and below VDD − VSDsat at the largest. One sink size cannot do both over corners and
temperature: THD reaches 1.2 … 3.4 % at 125 °C (tt, ss, ff, sf) and the drift at the design law
+12 … +24 %, as the follower's current slips out of the window. The level shifter puts FA one
VGS above the sink's gate and opens the window; the loop (three poles: FA, the sink's gate, the
source node) is then compensated by a series RC at FA and bootstrap capacitors from the ports
onto the source nodes (design.md).

**What no candidate reaches: the hot, slow-NMOS corners.** Holding R12 makes Vov0 ∝ 1/K, which
spans 2.6× over −40..125 °C, and code 15 asks √(15/8) more than code 8. The quad's VGS0 = VT +
Vov0 must stay below V1 − |vd|/2 − SA(min) ≈ 0.6 − 0.0625 − 0.03 ≈ 0.51 V; at ss/sf 125 °C VT is
high enough that code 15 (ratio) and, at ss, code 8 under signal (THD) pass that bound. hand.md
gives the op-point numbers. Lowering Vov0 to buy that headroom costs THD at −40 °C at every
corner (more I_LSB: 0.7 µA gives 0.8 % cold but a ratio of 2.5 at tt 125 °C); the design point
takes the slow-corner misses instead of a typical-corner miss.

**Decision.** negres_core is the quad with the level-shifted, compensated follower loops: THD
within 1 % everywhere but ss 125 °C, drift within ±8 % at every corner, ratio ≥ 3.5 everywhere
but ss/sf 125 °C, bandwidth about 200 MHz before extraction (about 150 MHz after), supply
≤ 111 µA at code 15. The offset (3σ about 6.6 mV, stretch) would need about twice the composite
area, which halves the bandwidth (BW ∝ Vov0/L²); it stays open.

<!-- generated by make explore: do not edit below -->

Generated by `make explore` (tcl/explore.tcl): worst value of each figure and where
(corner/temperature), schematic view, I0 = code x I_LSB x law(T) with the benches' design law.

## Summary

| candidate | THD, code 8 (%) | ratio R12(1)/R12(15) (-) | drift, design law (%) | drift, best law (%) | BW, code 8 (schematic) (MHz) | supply, code 15 (uA) | 3-sigma offset (tt, 27 C) (mV) |
|---|---|---|---|---|---|---|---|
| release1 | 2.279 (ss/-40) | 2.00 (sf/125) | +17.6 (ss/-40..125) | +14.6 (ss/-40..125) | 205 (ss/125) | 93.3 (ff/125) | 9.40 (tt/27) |
| tailpair | 1.531 (sf/-40) | 2.25 (ss/125) | +25.8 (ss/-40..125) | +22.4 (ss/-40..125) | 176 (ss/125) | 103.9 (ff/125) | 10.18 (tt/27) |
| quad_fvf | 3.359 (ss/125) | 2.45 (ss/125) | +24.2 (ff/-40..125) | +12.0 (ss/-40..125) | 135 (ff/125) | 91.5 (ff/125) | 6.34 (tt/27) |
| negres_core | 1.610 (ss/125) | 2.16 (ss/125) | +7.7 (ff/-40..125) | +5.7 (ff/-40..125) | 197 (ss/125) | 110.5 (ff/125) | 6.56 (tt/27) |

## Per candidate (worst over -40/27/125 C, temperature in brackets)

### release1

| corner | THD, code 8 (%) | ratio R12(1)/R12(15) (-) | drift, design law (%) | drift, best law (%) | BW, code 8 (schematic) (MHz) | supply, code 15 (uA) | 3-sigma offset (tt, 27 C) (mV) |
|---|---|---|---|---|---|---|---|
| tt | 2.141 (-40) | 2.72 (125) | +14.4 (-40..125) | +11.6 (-40..125) | 220 (125) | 79.0 (125) | 9.40 (27) |
| ss | 2.279 (-40) | 2.66 (125) | +17.6 (-40..125) | +14.6 (-40..125) | 205 (125) | 65.4 (125) | — |
| ff | 2.018 (-40) | 2.55 (125) | +11.2 (-40..125) | +8.5 (-40..125) | 231 (125) | 93.3 (125) | — |
| sf | 2.216 (-40) | 2.00 (125) | +16.1 (-40..125) | +13.1 (-40..125) | 214 (125) | 72.3 (125) | — |
| fs | 2.076 (-40) | 2.67 (125) | +12.8 (-40..125) | +10.2 (-40..125) | 224 (125) | 85.6 (125) | — |

### tailpair

| corner | THD, code 8 (%) | ratio R12(1)/R12(15) (-) | drift, design law (%) | drift, best law (%) | BW, code 8 (schematic) (MHz) | supply, code 15 (uA) | 3-sigma offset (tt, 27 C) (mV) |
|---|---|---|---|---|---|---|---|
| tt | 1.528 (-40) | 2.40 (125) | +25.0 (-40..125) | +21.5 (-40..125) | 190 (125) | 86.9 (125) | 10.18 (27) |
| ss | 1.467 (-40) | 2.25 (125) | +25.8 (-40..125) | +22.4 (-40..125) | 176 (125) | 71.2 (125) | — |
| ff | 1.464 (-40) | 2.44 (125) | +22.0 (-40..125) | +18.5 (-40..125) | 202 (125) | 103.9 (125) | — |
| sf | 1.531 (-40) | 2.33 (125) | +25.7 (-40..125) | +22.1 (-40..125) | 185 (125) | 79.1 (125) | — |
| fs | 1.499 (-40) | 2.44 (125) | +23.8 (-40..125) | +20.2 (-40..125) | 195 (125) | 94.8 (125) | — |

### quad_fvf

| corner | THD, code 8 (%) | ratio R12(1)/R12(15) (-) | drift, design law (%) | drift, best law (%) | BW, code 8 (schematic) (MHz) | supply, code 15 (uA) | 3-sigma offset (tt, 27 C) (mV) |
|---|---|---|---|---|---|---|---|
| tt | 1.374 (125) | 3.02 (125) | +14.8 (-40..125) | +8.4 (-40..125) | 178 (125) | 83.8 (125) | 6.34 (27) |
| ss | 3.359 (125) | 2.45 (125) | +13.9 (-40..125) | +12.0 (-40..125) | 184 (125) | 68.3 (125) | — |
| ff | 1.193 (125) | 4.43 (125) | +24.2 (-40..125) | +10.4 (-40..125) | 135 (125) | 91.5 (125) | — |
| sf | 2.459 (125) | 2.68 (125) | +12.3 (-40..125) | +8.6 (-40..125) | 189 (125) | 76.3 (125) | — |
| fs | 0.739 (-40) | 4.26 (125) | +22.0 (-40..125) | +10.6 (-40..125) | 153 (125) | 88.4 (125) | — |

### negres_core

| corner | THD, code 8 (%) | ratio R12(1)/R12(15) (-) | drift, design law (%) | drift, best law (%) | BW, code 8 (schematic) (MHz) | supply, code 15 (uA) | 3-sigma offset (tt, 27 C) (mV) |
|---|---|---|---|---|---|---|---|
| tt | 0.955 (-40) | 4.77 (125) | +7.2 (-40..125) | +5.2 (-40..125) | 202 (125) | 107.3 (125) | 6.56 (27) |
| ss | 1.610 (125) | 2.16 (125) | +7.5 (-40..125) | +5.7 (-40..125) | 197 (125) | 92.0 (125) | — |
| ff | 0.924 (-40) | 5.06 (125) | +7.7 (-40..125) | +5.7 (-40..125) | 204 (125) | 110.5 (125) | — |
| sf | 0.932 (-40) | 2.69 (125) | +7.3 (-40..125) | +5.3 (-40..125) | 202 (125) | 101.2 (125) | — |
| fs | 0.962 (-40) | 5.09 (27) | +7.2 (-40..125) | +5.2 (-40..125) | 201 (125) | 108.5 (125) | — |

