# negres_core design studies (issue 6, and attempt 3 of issue 13)

`make explore` (tcl/explore.tcl) runs every candidate core through the Release 1 benches — I–V
(codes 1, 8, 15), transient THD (code 8, 250 mVpp, 1 MHz, coherent FFT), AC impedance (code 8),
temperature (code 8, −40..125 °C) and a 60-seed mismatch Monte Carlo (tt, 27 °C) — over the five
MOS corners at −40/27/125 °C, each candidate in its own run root, and writes the tables below the
marker. Every candidate is drawn in `sg13_lv_nmos`/`sg13_lv_pmos` on 1.2 V with the common mode at
0.6 V, keeps the specification's self-cascode composites M1–M4 over M5–M8, and takes the same bias:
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
| quad | explore/quad.spice | the winner of this study (negres_core until issue 13): the same quad with a level shifter between the follower's drain and the sink's gate |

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

**Decision.** The core became the quad with the level-shifted, compensated follower loops: THD
within 1 % everywhere but ss 125 °C, drift within ±8 % at every corner, ratio ≥ 3.5 everywhere
but ss/sf 125 °C, bandwidth about 200 MHz before extraction (about 150 MHz after), supply
≤ 111 µA at code 15. The offset (3σ about 6.6 mV, stretch) would need about twice the composite
area, which halves the bandwidth (BW ∝ Vov0/L²); it stays open.

## Attempt 3 (issue 13): the quad at every corner triple, and what moves its headroom

The quad above went to the top cell (Release 2) and was measured there at all 45 MOS × RES × HBT
triples: the hot slow-NMOS corners it missed in the core-alone study got worse with the
reference's own I0 (the bcs rppd corner raises I0 by 11 %), and the cold THD missed 1 % wherever
the resistor is wcs (I0 − 9 %). The tables below (attempt 3) run every candidate the same way: the
candidate core inside the top cell, its own reference and DAC, at every triple and −40/27/125 °C,
the I–V bench at every code (the tuning ratio, |R12| falling from code 1 to 15, code 0 against
code 1, the supply at code 15), THD at code 8, the drift at code 8 and, at the named triples, the
|Z12| bandwidth and peaking. Targets are the issue's (ratio 3.7, THD 0.85 %, drift 8 %, 140 µA).

| candidate | netlist | what it is |
|---|---|---|
| quad | explore/quad.spice | the core issue 6 left (Release 2), the reference |
| sink_range | explore/sink_range.spice | the FVF sink path widened: sinks 3×, PMOS sources 2×, level shifters 4× wider |
| fbb_probe | explore/fbb_probe.spice | a probe, not a circuit: the composites in an isolated p-well held 0.5 V above VSS by an ideal source |
| fbb_iso | explore/fbb_iso.spice | the well biased by I0/2 into a rhigh resistor (about 31 mV per code, flat in temperature) |
| fbb_lowk | explore/fbb_lowk.spice | K lowered (bottom 1.0 µm) for the cold THD, the well biased harder: I0/2 into rppd (5 × 50.6 µm) |
| negres_core | negres_core.spice | the winner: K lowered, the well biased by I0/2 into a long NMOS diode (VBW = VGS) |

**What the bind is.** Under each port the quad stacks a composite's VGS0 = VT + Vov0 over the sink's
triode drop SA: VGS0 + SA = 0.6 V. Vov0 is set by the cold THD (the quad is linear for |vd| < Vov0,
and |vd| reaches 125 mV; holding R12 over temperature makes Vov0 ∝ 1/K, 2.35× larger at 125 °C than
at −40 °C), so the headroom at 125 °C can only come from VT, the common mode (fixed), or a level
shift of the composites' gates above the ports (issue 13's probe: it works with an ideal shifter,
but a real one that tracks VT, keeps a gain of 0.98 at 200 MHz and matches to 0.5 mV costs more
supply than the 150 µA row leaves).

**The FVF sink's range is not the bind (sink_range).** A sink three times wider, PMOS sources and
level shifters wider: the ratio gets worse (2.35 at tt_bcs_bcs 125 °C), the THD at ss_bcs_bcs
125 °C 4.5 %, and the fast corners lose the follower's window (drift +36 % at ff_wcs_wcs): SA is
already at 10–20 mV at code 15 hot, and a lower level shift puts FA below the follower's
saturation at the fast corners. Its THD bench did not converge at 49 of its 135 points; the table
holds the rest.

**The body is the lever (fbb_*).** The kit's isolated p-well (nBuLay under an nwell ring) lets the
composites' well sit above their sources; a forward bias of 0.4 / 0.5 V lowers a composite's VGS at
14 µA by 66 / 85 mV at ss 125 °C, and every composite of the quad sees the same well, so the
cancellation is kept. The ideal 0.5 V (fbb_probe) lifts the worst ratio from 1.97 to 3.94 and
brings the hot THD down, but costs the cold THD (1.20 % at ss −40 °C) and the drift at ff (+11.1 %):
a forward bias held everywhere pays where it is not needed. The buildable well biases follow I0: a
rhigh resistor (fbb_iso: ratio 3.00, but the cold THD 1.15 % with the 1.2 µm composites) gives about
31 mV per code and hardly moves with temperature (rhigh's negative tc against the law's rising I0);
a long NMOS diode (negres_core) gives VGS(I0/2), which rises with the code and with temperature
through I0 and is higher at the slow-NMOS corners, where the headroom is short. The headroom it
buys pays for the lower K (bottom 1.0 µm instead of 1.2 µm, Vov0 + 9.5 %) that brings the cold THD
inside 1 % at every triple; rppd in place of the diode (fbb_lowk) does as well on the THD but
drifts +10.8 % at ff.

**Decision.** negres_core becomes the quad with its composites in a forward-biased isolated
p-well, the well biased by I0/2 into a 2 × 0.5 µm / 2.5 µm NMOS diode, and the bottom device 1.0 µm
wide: a binding row is missed at 3 of the 135 points (the quad: 33), the tuning ratio at ss with
the bcs resistor at 125 °C (2.58 against 1.97); the THD is inside 1 % everywhere (2.98 % before);
|R12| falls strictly from code 1 to 15 everywhere but at 125 °C at ss (from code 13, 14 or 15) and
sf_bcs (from 14), where the quad broke off from code 10; the drift stays inside 10 % (+9.8 %: it
rises at the fast corners, whose lowered threshold leaves the composites less VDS hot), for I0/2
more supply. The diode's length trades the ratio against the drift: 3 µm gives ss_typ 125 °C a
ratio of 3.79 and ff_wcs_wcs a drift of 10.08 %, 2.2 µm 3.57 and 9.68 %. attempts.md holds the
row left open and what would close it.

<!-- generated by make explore: do not edit below -->

Generated by `make explore` (tcl/explore.tcl): worst value of each figure and where
(corner/temperature), schematic view, I0 = code x I_LSB x law(T) with the benches' design law.

## Summary

| candidate | THD, code 8 (%) | ratio R12(1)/R12(15) (-) | drift, design law (%) | drift, best law (%) | BW, code 8 (schematic) (MHz) | supply, code 15 (uA) | 3-sigma offset (tt, 27 C) (mV) |
|---|---|---|---|---|---|---|---|
| release1 | 2.279 (ss/-40) | 2.00 (sf/125) | +17.6 (ss/-40..125) | +14.6 (ss/-40..125) | 205 (ss/125) | 93.3 (ff/125) | 9.40 (tt/27) |
| tailpair | 1.531 (sf/-40) | 2.25 (ss/125) | +25.8 (ss/-40..125) | +22.4 (ss/-40..125) | 176 (ss/125) | 103.9 (ff/125) | 10.18 (tt/27) |
| quad_fvf | 3.359 (ss/125) | 2.45 (ss/125) | +24.2 (ff/-40..125) | +12.0 (ss/-40..125) | 135 (ff/125) | 91.5 (ff/125) | 6.34 (tt/27) |
| quad | 1.610 (ss/125) | 2.16 (ss/125) | +7.7 (ff/-40..125) | +5.7 (ff/-40..125) | 197 (ss/125) | 110.5 (ff/125) | 6.56 (tt/27) |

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

### quad

| corner | THD, code 8 (%) | ratio R12(1)/R12(15) (-) | drift, design law (%) | drift, best law (%) | BW, code 8 (schematic) (MHz) | supply, code 15 (uA) | 3-sigma offset (tt, 27 C) (mV) |
|---|---|---|---|---|---|---|---|
| tt | 0.955 (-40) | 4.77 (125) | +7.2 (-40..125) | +5.2 (-40..125) | 202 (125) | 107.3 (125) | 6.56 (27) |
| ss | 1.610 (125) | 2.16 (125) | +7.5 (-40..125) | +5.7 (-40..125) | 197 (125) | 92.0 (125) | — |
| ff | 0.924 (-40) | 5.06 (125) | +7.7 (-40..125) | +5.7 (-40..125) | 204 (125) | 110.5 (125) | — |
| sf | 0.932 (-40) | 2.69 (125) | +7.3 (-40..125) | +5.3 (-40..125) | 202 (125) | 101.2 (125) | — |
| fs | 0.962 (-40) | 5.09 (27) | +7.2 (-40..125) | +5.2 (-40..125) | 201 (125) | 108.5 (125) | — |

<!-- attempt 3 (issue 13): generated by make explore -->

## Attempt 3 (issue 13): the candidates on the top cell at every corner triple

Generated by `make explore` (tcl/explore.tcl, study 3): each candidate core inside the top cell
dineg_top (its npn13G2 reference and DAC: I0 and its law the circuit's own), schematic view, at all
45 MOS x RES x HBT triples and -40/27/125 C (the drift over -40..125 C; bandwidth and peaking at the
five named triples). Worst value and where (triple/temperature); ✗ misses the specification's limit, † meets
it but misses the issue's target (ratio 3.7, |R12| strictly falling from code 1 to 15, G12(0) <= 1 % of
G12(1), THD 0.85 %, drift 8 %, supply 140 uA, bandwidth 150 MHz, peaking 2 dB). The last column
counts the triple x temperature points that miss a binding row of the brief (ratio, THD, supply).

### Summary

| candidate | ratio R12(1)/R12(15) (-) | first code where R12 stops falling (-) | G12(0)/G12(1) (%) | THD, code 8 (%) | drift, code 8 (%) | supply, code 15 (uA) | BW, code 8, schematic (MHz) | peaking, code 8 (dB) | points missing a binding row |
|---|---|---|---|---|---|---|---|---|---|
| quad | 1.97 ✗ (ss_bcs_bcs/125) | 10 † (ss_bcs_bcs/125) | 106.1 † (ff_wcs_wcs/125) | 2.977 ✗ (ss_bcs_bcs/125) | +8.7 † (ss_bcs_bcs/-40..125) | 133.6 (ff/125) | 190 (ss/125) | 1.44 (sf/125) | 33 of 135 |
| sink_range | 2.35 ✗ (tt_bcs_bcs/125) | 10 † (ss_bcs_bcs/125) | 154.4 † (ff_wcs_wcs/27) | 4.535 ✗ (ss_bcs_bcs/125) | +36.5 ✗ (ff_wcs_wcs/-40..125) | 137.1 (ff/125) | 158 (ff/125) | 2.80 † (sf/125) | 39 of 135 |
| fbb_probe | 3.94 (ss_bcs_bcs/125) | 14 † (ss_bcs_bcs/125) | 137.9 † (ff_wcs_wcs/27) | 1.199 ✗ (ss/-40) | +11.1 ✗ (ff_wcs_wcs/-40..125) | 133.9 (ff/125) | 195 (ss/125) | 0.86 (ff/125) | 29 of 135 |
| fbb_iso | 3.00 ✗ (ss_bcs_typ/125) | 13 † (ss_bcs_bcs/125) | 104.9 † (ff_wcs_wcs/125) | 1.146 ✗ (ss/-40) | +9.3 † (ff_wcs_bcs/-40..125) | 141.2 † (ff/125) | 194 (ss/125) | 0.97 (ff/125) | 18 of 135 |
| fbb_lowk | 2.51 ✗ (ss_bcs_bcs/125) | 13 † (ss_bcs_bcs/125) | 100.8 † (ff_wcs_wcs/125) | 0.874 † (fs_wcs_wcs/-40) | +10.8 ✗ (ff_wcs_bcs/-40..125) | 141.2 † (ff/125) | 193 (ss/125) | 0.95 (ff/125) | 3 of 135 |
| negres_core | 2.58 ✗ (ss_bcs_bcs/125) | 13 † (ss_bcs_bcs/125) | 98.6 † (ff_wcs_wcs/125) | 0.915 † (ss/-40) | +9.8 † (ff_wcs_bcs/-40..125) | 141.6 † (ff/125) | 193 (ss/125) | 0.98 (ff/125) | 3 of 135 |

### quad

| corner MOS_RES | ratio R12(1)/R12(15) (-) | first code where R12 stops falling (-) | G12(0)/G12(1) (%) | THD, code 8 (%) | drift, code 8 (%) | supply, code 15 (uA) | BW, code 8, schematic (MHz) | peaking, code 8 (dB) |
|---|---|---|---|---|---|---|---|---|
| tt_typ | 4.75 (tt_typ_bcs/125) | 14 † (tt/125) | 81.3 † (tt_typ_wcs/125) | 0.955 † (tt_typ_wcs/-40) | +7.2 (tt_typ_bcs/-40..125) | 117.7 (tt_typ_bcs/125) | 202 (tt/125) | 0.95 (tt/125) |
| tt_wcs | 5.07 (tt_wcs_bcs/27) | none | 86.6 † (tt_wcs_wcs/125) | 1.090 ✗ (tt_wcs_wcs/-40) | +6.9 (tt_wcs_bcs/-40..125) | 108.4 (tt_wcs_bcs/125) | — | — |
| tt_bcs | 3.07 ✗ (tt_bcs_bcs/125) | 13 † (tt_bcs_bcs/125) | 75.2 † (tt_bcs_wcs/125) | 0.821 (tt_bcs_wcs/-40) | +7.7 (tt_bcs_bcs/-40..125) | 125.3 (tt_bcs_bcs/125) | — | — |
| ss_typ | 2.16 ✗ (ss_typ_bcs/125) | 11 † (ss_typ_bcs/125) | 37.7 † (ss_typ_wcs/125) | 1.608 ✗ (ss_typ_bcs/125) | +7.5 (ss_typ_bcs/-40..125) | 102.1 (ss_typ_bcs/125) | — | — |
| ss_wcs | 2.40 ✗ (ss_wcs_bcs/125) | 12 † (ss/125) | 40.6 † (ss/125) | 1.082 ✗ (ss/-40) | +6.9 (ss_wcs_bcs/-40..125) | 98.2 (ss_wcs_bcs/125) | 190 (ss/125) | 1.30 (ss/125) |
| ss_bcs | 1.97 ✗ (ss_bcs_bcs/125) | 10 † (ss_bcs_bcs/125) | 34.9 † (ss_bcs_wcs/125) | 2.977 ✗ (ss_bcs_bcs/125) | +8.7 † (ss_bcs_bcs/-40..125) | 106.6 (ss_bcs_bcs/125) | — | — |
| ff_typ | 5.06 (ff_typ_wcs/125) | none | 104.4 † (ff_typ_wcs/125) | 0.922 † (ff_typ_wcs/-40) | +7.8 (ff_typ_bcs/-40..125) | 121.2 (ff_typ_bcs/125) | — | — |
| ff_wcs | 4.96 (ff_wcs_wcs/125) | none | 106.1 † (ff_wcs_wcs/125) | 1.053 ✗ (ff_wcs_wcs/-40) | +7.6 (ff_wcs_bcs/-40..125) | 110.9 (ff_wcs_bcs/125) | — | — |
| ff_bcs | 5.05 (ff/125) | none | 102.2 † (ff_bcs_wcs/125) | 0.790 (ff_bcs_wcs/-40) | +8.1 † (ff/-40..125) | 133.6 (ff/125) | 213 (ff/125) | 1.13 (ff/125) |
| sf_typ | 2.69 ✗ (sf_typ_bcs/125) | 13 † (sf/125) | 55.2 † (sf_typ_wcs/125) | 0.934 † (sf_typ_wcs/-40) | +7.3 (sf_typ_bcs/-40..125) | 111.4 (sf_typ_bcs/125) | 202 (sf/125) | 1.44 (sf/125) |
| sf_wcs | 3.74 (sf_wcs_bcs/125) | 14 † (sf_wcs_bcs/125) | 60.3 † (sf_wcs_wcs/125) | 1.068 ✗ (sf_wcs_wcs/-40) | +6.9 (sf_wcs_bcs/-40..125) | 106.3 (sf_wcs_bcs/125) | — | — |
| sf_bcs | 2.33 ✗ (sf_bcs_bcs/125) | 11 † (sf_bcs_bcs/125) | 50.2 † (sf_bcs_wcs/125) | 1.113 ✗ (sf_bcs_bcs/125) | +8.0 † (sf_bcs_bcs/-40..125) | 116.3 (sf_bcs_bcs/125) | — | — |
| fs_typ | 5.09 (fs_typ_bcs/27) | none | 98.4 † (fs_typ_wcs/125) | 0.961 † (fs_typ_wcs/-40) | +7.3 (fs_typ_bcs/-40..125) | 119.0 (fs_typ_bcs/125) | 201 (fs/125) | 0.67 (fs/125) |
| fs_wcs | 5.22 (fs_wcs_bcs/27) | none | 101.7 † (fs_wcs_wcs/125) | 1.097 ✗ (fs_wcs_wcs/-40) | +7.0 (fs_wcs_bcs/-40..125) | 108.9 (fs_wcs_bcs/125) | — | — |
| fs_bcs | 4.89 (fs_bcs_bcs/125) | 14 † (fs_bcs_bcs/125) | 94.1 † (fs_bcs_wcs/125) | 0.825 (fs_bcs_wcs/-40) | +7.7 (fs_bcs_bcs/-40..125) | 130.6 (fs_bcs_bcs/125) | — | — |

### sink_range

| corner MOS_RES | ratio R12(1)/R12(15) (-) | first code where R12 stops falling (-) | G12(0)/G12(1) (%) | THD, code 8 (%) | drift, code 8 (%) | supply, code 15 (uA) | BW, code 8, schematic (MHz) | peaking, code 8 (dB) |
|---|---|---|---|---|---|---|---|---|
| tt_typ | 3.60 † (tt_typ_bcs/125) | 14 † (tt/125) | 116.0 † (tt_typ_wcs/125) | 0.904 † (tt_typ_wcs/-40) | +12.7 ✗ (tt_typ_wcs/-40..125) | 121.4 (tt_typ_bcs/125) | 193 (tt/125) | 2.35 † (tt/125) |
| tt_wcs | 4.14 (tt_wcs_bcs/125) | none | 117.3 † (tt_wcs_wcs/125) | 1.033 ✗ (tt_wcs_wcs/-40) | +14.6 ✗ (tt_wcs_wcs/-40..125) | 111.2 (tt_wcs_bcs/125) | — | — |
| tt_bcs | 2.35 ✗ (tt_bcs_bcs/125) | 13 † (tt_bcs_bcs/125) | 114.3 † (tt_bcs_wcs/125) | 0.776 (tt_bcs_wcs/-40) | +11.1 ✗ (tt_bcs_wcs/-40..125) | 130.9 (tt_bcs_bcs/125) | — | — |
| ss_typ | 2.58 ✗ (ss_typ_bcs/125) | 11 † (ss_typ_bcs/125) | 101.7 † (ss_typ_wcs/125) | 1.927 ✗ (ss_typ_bcs/125) | +7.4 (ss_typ_bcs/-40..125) | 106.9 (ss_typ_bcs/125) | — | — |
| ss_wcs | 2.72 ✗ (ss_wcs_bcs/125) | 12 † (ss/125) | 106.6 † (ss/125) | 1.033 ✗ (ss/-40) | +6.9 (ss_wcs_bcs/-40..125) | 102.9 (ss_wcs_bcs/125) | 197 (ss/125) | 2.69 † (ss/125) |
| ss_bcs | 2.43 ✗ (ss_bcs_bcs/125) | 10 † (ss_bcs_bcs/125) | 95.9 † (ss_bcs_wcs/125) | 4.535 ✗ (ss_bcs_bcs/125) | +8.4 † (ss_bcs_bcs/-40..125) | 111.7 (ss_bcs_bcs/125) | — | — |
| ff_typ | 3.04 ✗ (ff_typ_wcs/125) | none | 151.1 † (ff_typ_wcs/27) | 0.869 † (ff_typ_wcs/-40) | +35.4 ✗ (ff_typ_wcs/-40..125) | 124.4 (ff_typ_bcs/125) | — | — |
| ff_wcs | 2.84 ✗ (ff_wcs_wcs/125) | none | 154.4 † (ff_wcs_wcs/27) | 0.995 † (ff_wcs_wcs/-40) | +36.5 ✗ (ff_wcs_wcs/-40..125) | 114.2 (ff_wcs_bcs/125) | — | — |
| ff_bcs | 3.22 ✗ (ff_bcs_wcs/125) | none | 146.8 † (ff_bcs_wcs/27) | 0.744 (ff_bcs_wcs/-40) | +33.4 ✗ (ff_bcs_wcs/-40..125) | 137.1 (ff/125) | 158 (ff/125) | 2.23 † (ff/27) |
| sf_typ | 2.54 ✗ (sf_typ_bcs/125) | 13 † (sf/125) | 110.3 † (sf_typ_wcs/125) | 0.887 † (sf_typ_wcs/-40) | +7.9 (sf_typ_bcs/-40..125) | 116.6 (sf_typ_bcs/125) | 207 (sf/125) | 2.80 † (sf/125) |
| sf_wcs | 3.43 ✗ (sf_wcs_bcs/125) | 14 † (sf_wcs_bcs/125) | 113.0 † (sf_wcs_wcs/125) | — | +7.9 (sf_wcs_bcs/-40..125) | 110.2 (sf_wcs_bcs/125) | — | — |
| sf_bcs | 2.43 ✗ (sf_bcs_bcs/125) | 12 † (sf_bcs_bcs/125) | 106.9 † (sf_bcs_wcs/125) | — | +8.2 † (sf_bcs_bcs/-40..125) | 121.7 (sf_bcs_bcs/125) | — | — |
| fs_typ | 3.67 † (fs_typ_wcs/125) | none | 139.8 † (fs_typ_wcs/27) | — | +24.0 ✗ (fs_typ_wcs/-40..125) | 122.0 (fs_typ_bcs/125) | 168 (fs/125) | 1.96 (fs/27) |
| fs_wcs | 3.57 † (fs_wcs_wcs/125) | none | 147.4 † (fs_wcs_wcs/27) | — | +26.7 ✗ (fs_wcs_wcs/-40..125) | 111.5 (fs_wcs_bcs/125) | — | — |
| fs_bcs | 3.35 ✗ (fs_bcs_bcs/125) | 15 † (fs_bcs_bcs/125) | 131.0 † (fs_bcs_wcs/27) | — | +21.1 ✗ (fs_bcs_wcs/-40..125) | 134.5 (fs_bcs_bcs/125) | — | — |

### fbb_probe

| corner MOS_RES | ratio R12(1)/R12(15) (-) | first code where R12 stops falling (-) | G12(0)/G12(1) (%) | THD, code 8 (%) | drift, code 8 (%) | supply, code 15 (uA) | BW, code 8, schematic (MHz) | peaking, code 8 (dB) |
|---|---|---|---|---|---|---|---|---|
| tt_typ | 5.20 (tt_typ_bcs/27) | none | 105.4 † (tt_typ_wcs/125) | 1.044 ✗ (tt_typ_wcs/-40) | +8.2 † (tt_typ_bcs/-40..125) | 119.0 (tt_typ_bcs/125) | 204 (tt/125) | 0.45 (tt/125) |
| tt_wcs | 5.33 (tt_wcs_bcs/27) | none | 109.1 † (tt_wcs_wcs/125) | 1.187 ✗ (tt_wcs_wcs/-40) | +7.9 (tt_wcs_bcs/-40..125) | 108.8 (tt_wcs_bcs/125) | — | — |
| tt_bcs | 5.08 (tt_bcs_bcs/27) | none | 100.8 † (tt_bcs_wcs/125) | 0.900 † (tt_bcs_wcs/-40) | +8.5 † (tt_bcs_bcs/-40..125) | 131.3 (tt_bcs_bcs/125) | — | — |
| ss_typ | 5.01 (ss_typ_bcs/125) | none | 61.0 † (ss_typ_wcs/125) | 1.054 ✗ (ss_typ_wcs/-40) | +7.7 (ss_typ_bcs/-40..125) | 116.1 (ss_typ_bcs/125) | — | — |
| ss_wcs | 5.24 (ss_wcs_bcs/27) | none | 66.6 † (ss/125) | 1.199 ✗ (ss/-40) | +7.4 (ss_wcs_bcs/-40..125) | 106.5 (ss_wcs_bcs/125) | 195 (ss/125) | 0.27 (ss/-40) |
| ss_bcs | 3.94 (ss_bcs_bcs/125) | 14 † (ss_bcs_bcs/125) | 55.4 † (ss_bcs_wcs/125) | 0.909 † (ss_bcs_wcs/-40) | +8.1 † (ss_bcs_bcs/-40..125) | 126.4 (ss_bcs_bcs/125) | — | — |
| ff_typ | 4.45 (ff_typ_wcs/125) | none | 130.5 † (ff_typ_wcs/27) | 1.005 ✗ (ff_typ_wcs/-40) | +10.1 ✗ (ff_typ_wcs/-40..125) | 121.3 (ff_typ_bcs/125) | — | — |
| ff_wcs | 4.28 (ff_wcs_wcs/125) | none | 137.9 † (ff_wcs_wcs/27) | 1.146 ✗ (ff_wcs_wcs/-40) | +11.1 ✗ (ff_wcs_wcs/-40..125) | 110.9 (ff_wcs_bcs/125) | — | — |
| ff_bcs | 4.63 (ff_bcs_wcs/125) | none | 121.8 † (ff_bcs_wcs/27) | 0.863 † (ff_bcs_wcs/-40) | +9.7 † (ff/-40..125) | 133.9 (ff/125) | 212 (ff/125) | 0.86 (ff/125) |
| sf_typ | 5.12 (sf_typ_bcs/27) | none | 85.3 † (sf_typ_wcs/125) | 1.030 ✗ (sf_typ_wcs/-40) | +8.0 † (sf_typ_bcs/-40..125) | 118.6 (sf_typ_bcs/125) | 206 (sf/125) | 0.55 (sf/125) |
| sf_wcs | 5.20 (sf_wcs_bcs/27) | none | 91.2 † (sf_wcs_wcs/125) | 1.172 ✗ (sf_wcs_wcs/-40) | +7.7 (sf_wcs_bcs/-40..125) | 108.5 (sf_wcs_bcs/125) | — | — |
| sf_bcs | 5.03 (sf_bcs_bcs/27) | none | 78.7 † (sf_bcs_wcs/125) | 0.888 † (sf_bcs_wcs/-40) | +8.4 † (sf_bcs_bcs/-40..125) | 130.6 (sf_bcs_bcs/125) | — | — |
| fs_typ | 5.16 (fs_typ_wcs/125) | none | 112.6 † (fs_typ_wcs/125) | 1.045 ✗ (fs_typ_wcs/-40) | +8.5 † (fs_typ_bcs/-40..125) | 119.3 (fs_typ_bcs/125) | 202 (fs/125) | 0.38 (fs/125) |
| fs_wcs | 5.01 (fs_wcs_wcs/125) | none | 114.2 † (fs_wcs_wcs/125) | 1.191 ✗ (fs_wcs_wcs/-40) | +8.3 † (fs_wcs_bcs/-40..125) | 109.0 (fs_wcs_bcs/125) | — | — |
| fs_bcs | 5.29 (fs_bcs_wcs/125) | none | 110.2 † (fs_bcs_wcs/125) | 0.900 † (fs_bcs_wcs/-40) | +8.8 † (fs_bcs_bcs/-40..125) | 131.7 (fs_bcs_bcs/125) | — | — |

### fbb_iso

| corner MOS_RES | ratio R12(1)/R12(15) (-) | first code where R12 stops falling (-) | G12(0)/G12(1) (%) | THD, code 8 (%) | drift, code 8 (%) | supply, code 15 (uA) | BW, code 8, schematic (MHz) | peaking, code 8 (dB) |
|---|---|---|---|---|---|---|---|---|
| tt_typ | 5.01 (tt_typ_bcs/27) | none | 81.6 † (tt_typ_wcs/125) | 0.994 † (tt_typ_wcs/-40) | +7.6 (tt_typ_bcs/-40..125) | 125.6 (tt_typ_bcs/125) | 204 (tt/125) | 0.57 (tt/125) |
| tt_wcs | 5.08 (tt_wcs_bcs/27) | none | 86.7 † (tt_wcs_wcs/125) | 1.138 ✗ (tt_wcs_wcs/-40) | +7.5 (tt_wcs_bcs/-40..125) | 114.7 (tt_wcs_bcs/125) | — | — |
| tt_bcs | 4.93 (tt_bcs_bcs/27) | none | 75.6 † (tt_bcs_wcs/125) | 0.850 † (tt_bcs_wcs/-40) | +7.9 (tt_bcs_bcs/-40..125) | 138.6 (tt_bcs_bcs/125) | — | — |
| ss_typ | 4.48 (ss_typ_bcs/125) | none | 37.9 † (ss_typ_wcs/125) | 0.998 † (ss_typ_wcs/-40) | +7.3 (ss_typ_bcs/-40..125) | 122.8 (ss_typ_bcs/125) | — | — |
| ss_wcs | 4.77 (ss_wcs_bcs/125) | none | 40.9 † (ss/125) | 1.146 ✗ (ss/-40) | +7.1 (ss_wcs_bcs/-40..125) | 112.5 (ss_wcs_bcs/125) | 194 (ss/125) | 0.40 (ss/125) |
| ss_bcs | 3.00 ✗ (ss_bcs_typ/125) | 13 † (ss_bcs_bcs/125) | 35.0 † (ss_bcs_wcs/125) | 0.848 (ss_bcs_wcs/-40) | +7.8 (ss_bcs_bcs/-40..125) | 132.6 (ss_bcs_bcs/125) | — | — |
| ff_typ | 5.04 (ff_typ_wcs/125) | none | 103.5 † (ff_typ_wcs/125) | 0.958 † (ff_typ_wcs/-40) | +8.7 † (ff_typ_bcs/-40..125) | 127.9 (ff_typ_bcs/125) | — | — |
| ff_wcs | 4.86 (ff_wcs_wcs/125) | none | 104.9 † (ff_wcs_wcs/125) | 1.099 ✗ (ff_wcs_wcs/-40) | +9.3 † (ff_wcs_bcs/-40..125) | 116.9 (ff_wcs_bcs/125) | — | — |
| ff_bcs | 5.21 (ff_bcs_wcs/125) | none | 101.6 † (ff_bcs_wcs/125) | 0.817 (ff_bcs_wcs/-40) | +8.6 † (ff/-40..125) | 141.2 † (ff/125) | 214 (ff/125) | 0.97 (ff/125) |
| sf_typ | 5.02 (sf_typ_bcs/27) | none | 55.8 † (sf_typ_wcs/125) | 0.978 † (sf_typ_wcs/-40) | +7.6 (sf_typ_bcs/-40..125) | 125.2 (sf_typ_bcs/125) | 205 (sf/125) | 0.75 (sf/125) |
| sf_wcs | 5.09 (sf_wcs_bcs/27) | none | 61.0 † (sf_wcs_wcs/125) | 1.120 ✗ (sf_wcs_wcs/-40) | +7.3 (sf_wcs_bcs/-40..125) | 114.5 (sf_wcs_bcs/125) | — | — |
| sf_bcs | 4.68 (sf_bcs_bcs/125) | none | 50.6 † (sf_bcs_wcs/125) | 0.835 (sf_bcs_wcs/-40) | +7.9 (sf_bcs_bcs/-40..125) | 137.7 (sf_bcs_bcs/125) | — | — |
| fs_typ | 5.12 (fs_typ_bcs/27) | none | 97.9 † (fs_typ_wcs/125) | 0.997 † (fs_typ_wcs/-40) | +7.9 (fs_typ_bcs/-40..125) | 125.8 (fs_typ_bcs/125) | 202 (fs/125) | 0.46 (fs/125) |
| fs_wcs | 5.25 (fs_wcs_bcs/27) | none | 101.0 † (fs_wcs_wcs/125) | 1.142 ✗ (fs_wcs_wcs/-40) | +7.7 (fs_wcs_bcs/-40..125) | 114.9 (fs_wcs_bcs/125) | — | — |
| fs_bcs | 4.99 (fs_bcs_bcs/27) | none | 93.9 † (fs_bcs_wcs/125) | 0.852 † (fs_bcs_wcs/-40) | +8.1 † (fs_bcs_bcs/-40..125) | 139.0 (fs_bcs_bcs/125) | — | — |

### fbb_lowk

| corner MOS_RES | ratio R12(1)/R12(15) (-) | first code where R12 stops falling (-) | G12(0)/G12(1) (%) | THD, code 8 (%) | drift, code 8 (%) | supply, code 15 (uA) | BW, code 8, schematic (MHz) | peaking, code 8 (dB) |
|---|---|---|---|---|---|---|---|---|
| tt_typ | 4.89 (tt_typ_bcs/27) | none | 75.9 † (tt_typ_wcs/125) | 0.758 (tt_typ_wcs/-40) | +8.6 † (tt_typ_bcs/-40..125) | 125.5 (tt_typ_bcs/125) | 203 (tt/125) | 0.61 (tt/125) |
| tt_wcs | 4.95 (tt_wcs_bcs/27) | none | 80.9 † (tt_wcs_wcs/125) | 0.871 † (tt_wcs_wcs/-40) | +8.3 † (tt_wcs_bcs/-40..125) | 114.7 (tt_wcs_bcs/125) | — | — |
| tt_bcs | 4.81 (tt_bcs_bcs/27) | none | 70.3 † (tt_bcs_wcs/125) | 0.644 (tt_bcs_wcs/-40) | +9.0 † (tt_bcs_bcs/-40..125) | 138.5 (tt_bcs_bcs/125) | — | — |
| ss_typ | 3.63 † (ss_typ_bcs/125) | 14 † (ss_typ_bcs/125) | 35.3 † (ss_typ_wcs/125) | 0.752 (ss_typ_wcs/-40) | +8.3 † (ss_typ_bcs/-40..125) | 121.6 (ss_typ_bcs/125) | — | — |
| ss_wcs | 4.00 (ss/125) | none | 38.0 † (ss/125) | 0.871 † (ss/-40) | +7.9 (ss_wcs_bcs/-40..125) | 112.3 (ss_wcs_bcs/125) | 193 (ss/125) | 0.54 (ss/125) |
| ss_bcs | 2.51 ✗ (ss_bcs_bcs/125) | 13 † (ss_bcs_bcs/125) | 32.7 † (ss_bcs_wcs/125) | 0.632 (ss_bcs_wcs/-40) | +8.9 † (ss_bcs_bcs/-40..125) | 129.2 (ss_bcs_bcs/125) | — | — |
| ff_typ | 5.01 (ff_typ_wcs/125) | none | 99.1 † (ff_typ_wcs/125) | 0.726 (ff_typ_wcs/-40) | +10.2 ✗ (ff_typ_bcs/-40..125) | 127.9 (ff_typ_bcs/125) | — | — |
| ff_wcs | 4.88 (ff_wcs_wcs/125) | none | 100.8 † (ff_wcs_wcs/125) | 0.838 (ff_wcs_wcs/-40) | +10.8 ✗ (ff_wcs_bcs/-40..125) | 116.9 (ff_wcs_bcs/125) | — | — |
| ff_bcs | 5.12 (ff/-40) | none | 96.7 † (ff_bcs_wcs/125) | 0.614 (ff_bcs_wcs/-40) | +10.0 ✗ (ff/-40..125) | 141.2 † (ff/125) | 212 (ff/125) | 0.95 (ff/125) |
| sf_typ | 4.87 (sf_typ_bcs/125) | none | 51.8 † (sf_typ_wcs/125) | 0.743 (sf_typ_wcs/-40) | +8.5 † (sf_typ_bcs/-40..125) | 125.0 (sf_typ_bcs/125) | 204 (sf/125) | 0.81 (sf/125) |
| sf_wcs | 4.96 (sf_wcs_bcs/27) | none | 56.4 † (sf_wcs_wcs/125) | 0.855 † (sf_wcs_wcs/-40) | +8.2 † (sf_wcs_bcs/-40..125) | 114.4 (sf_wcs_bcs/125) | — | — |
| sf_bcs | 4.04 (sf_bcs_bcs/125) | 14 † (sf_bcs_bcs/125) | 47.1 † (sf_bcs_wcs/125) | 0.629 (sf_bcs_wcs/-40) | +9.0 † (sf_bcs_bcs/-40..125) | 136.9 (sf_bcs_bcs/125) | — | — |
| fs_typ | 4.97 (fs_typ_bcs/27) | none | 92.4 † (fs_typ_wcs/125) | 0.759 (fs_typ_wcs/-40) | +8.9 † (fs_typ_bcs/-40..125) | 125.8 (fs_typ_bcs/125) | 201 (fs/125) | 0.49 (fs/125) |
| fs_wcs | 5.10 (fs_wcs_bcs/27) | none | 95.7 † (fs_wcs_wcs/125) | 0.874 † (fs_wcs_wcs/-40) | +8.7 † (fs_wcs_bcs/-40..125) | 115.0 (fs_wcs_bcs/125) | — | — |
| fs_bcs | 4.86 (fs_bcs_bcs/27) | none | 88.3 † (fs_bcs_wcs/125) | 0.644 (fs_bcs_wcs/-40) | +9.2 † (fs_bcs_bcs/-40..125) | 138.9 (fs_bcs_bcs/125) | — | — |

### negres_core

| corner MOS_RES | ratio R12(1)/R12(15) (-) | first code where R12 stops falling (-) | G12(0)/G12(1) (%) | THD, code 8 (%) | drift, code 8 (%) | supply, code 15 (uA) | BW, code 8, schematic (MHz) | peaking, code 8 (dB) |
|---|---|---|---|---|---|---|---|---|
| tt_typ | 4.94 (tt_typ_bcs/27) | none | 77.6 † (tt_typ_wcs/125) | 0.783 (tt_typ_wcs/-40) | +8.5 † (tt_typ_bcs/-40..125) | 125.8 (tt_typ_bcs/125) | 203 (tt/125) | 0.62 (tt/125) |
| tt_wcs | 5.02 (tt_wcs_bcs/27) | none | 81.9 † (tt_wcs_wcs/125) | 0.899 † (tt_wcs_wcs/-40) | +8.1 † (tt_wcs_bcs/-40..125) | 115.0 (tt_wcs_bcs/125) | — | — |
| tt_bcs | 4.86 (tt_bcs_bcs/27) | none | 72.6 † (tt_bcs_wcs/125) | 0.667 (tt_bcs_wcs/-40) | +9.0 † (tt_bcs_bcs/-40..125) | 138.7 (tt_bcs_bcs/125) | — | — |
| ss_typ | 3.65 † (ss_typ_bcs/125) | 14 † (ss_typ_bcs/125) | 37.7 † (ss_typ_wcs/125) | 0.797 (ss_typ_wcs/-40) | +8.3 † (ss_typ_bcs/-40..125) | 121.6 (ss_typ_bcs/125) | — | — |
| ss_wcs | 4.60 (ss_wcs_bcs/125) | 15 † (ss/125) | 40.8 † (ss/125) | 0.915 † (ss/-40) | +7.9 (ss_wcs_bcs/-40..125) | 112.4 (ss_wcs_bcs/125) | 193 (ss/125) | 0.49 (ss/125) |
| ss_bcs | 2.58 ✗ (ss_bcs_bcs/125) | 13 † (ss_bcs_bcs/125) | 34.7 † (ss_bcs_wcs/125) | 0.677 (ss_bcs_wcs/-40) | +8.9 † (ss_bcs_bcs/-40..125) | 129.3 (ss_bcs_bcs/125) | — | — |
| ff_typ | 4.91 (ff_typ_wcs/125) | none | 97.0 † (ff_typ_wcs/125) | 0.743 (ff_typ_wcs/-40) | +9.6 † (ff_typ_bcs/-40..125) | 128.2 (ff_typ_bcs/125) | — | — |
| ff_wcs | 4.79 (ff_wcs_wcs/125) | none | 98.6 † (ff_wcs_wcs/125) | 0.856 † (ff_wcs_wcs/-40) | +9.8 † (ff_wcs_bcs/-40..125) | 117.2 (ff_wcs_bcs/125) | — | — |
| ff_bcs | 5.02 (ff_bcs_wcs/125) | none | 94.9 † (ff_bcs_wcs/125) | 0.630 (ff_bcs_wcs/-40) | +9.7 † (ff/-40..125) | 141.6 † (ff/125) | 213 (ff/125) | 0.98 (ff/125) |
| sf_typ | 4.94 (sf_typ_bcs/27) | none | 56.1 † (sf_typ_wcs/125) | 0.775 (sf_typ_wcs/-40) | +8.5 † (sf_typ_bcs/-40..125) | 125.2 (sf_typ_bcs/125) | 204 (sf/125) | 0.79 (sf/125) |
| sf_wcs | 5.01 (sf_wcs_bcs/27) | none | 60.8 † (sf_wcs_wcs/125) | 0.890 † (sf_wcs_wcs/-40) | +8.1 † (sf_wcs_bcs/-40..125) | 114.7 (sf_wcs_bcs/125) | — | — |
| sf_bcs | 4.12 (sf_bcs_bcs/125) | 14 † (sf_bcs_bcs/125) | 51.2 † (sf_bcs_wcs/125) | 0.660 (sf_bcs_wcs/-40) | +9.0 † (sf_bcs_bcs/-40..125) | 137.0 (sf_bcs_bcs/125) | — | — |
| fs_typ | 5.18 (fs_typ_bcs/27) | none | 91.0 † (fs_typ_wcs/125) | 0.780 (fs_typ_wcs/-40) | +8.7 † (fs_typ_bcs/-40..125) | 126.1 (fs_typ_bcs/125) | 202 (fs/125) | 0.51 (fs/125) |
| fs_wcs | 5.34 (fs_wcs_bcs/27) | none | 93.9 † (fs_wcs_wcs/125) | 0.897 † (fs_wcs_wcs/-40) | +8.4 † (fs_wcs_bcs/-40..125) | 115.2 (fs_wcs_bcs/125) | — | — |
| fs_bcs | 5.02 (fs_bcs_bcs/27) | none | 87.5 † (fs_bcs_wcs/125) | 0.663 (fs_bcs_wcs/-40) | +9.1 † (fs_bcs_bcs/-40..125) | 139.2 (fs_bcs_bcs/125) | — | — |

