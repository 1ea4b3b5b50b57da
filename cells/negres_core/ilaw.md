# The I0 temperature law: α and β by hand, checked by simulation

Issue 6, step 1. The Release 2 reference gives I0(T) = code · I_LSB · (α·PTAT(T) + β·CTAT(T)),
α + β = 1, where PTAT = ΔVbe/R1 and CTAT = Vbe/R2 are each normalised to 1 at 27 °C
(tcl/law.tcl). The bench option `-law ref` is this law at the kit's design α.

## 1. The shapes, from the kit (refshape bench, hbt_typ + res_typ)

`tclsh tcl/flow.tcl refshape -corner tt`: a ΔVbe core made of ideal parts around the kit's
devices. Q1 is npn13G2 Nx=1 and Q2 is 8 × Nx=1 (m=8), so the emitter-area ratio is 8. Both are
diode-connected and carry the same current. An ideal amplifier sets I = ΔVbe/R1, with R1 an
rppd of 0.5 × 70 µm (35.69 kΩ). Vbe(Q1) is copied across R2, an rppd of 0.5 × 840 µm. The sweep
runs from −40 to 125 °C in 1 K steps. Quadratic fits are in x = T − 27 °C.

| constant | value | what |
|---|---|---|
| Vbe(27 °C) | 0.676847 V | unit npn13G2 at its PTAT bias, I = 1.543 µA |
| dVbe/dT | −1.2782 mV/K | |
| d²Vbe/dT² | −0.420 µV/K² (as the x² coefficient) | |
| ΔVbe(27 °C) | 55.076 mV | = nf·kT/q·ln 8, nf = 1.018 |
| ΔVbe/T | +167.8 ppm/K | the model's tnf = 150 ppm/K on nf |
| rppd tc1, tc2 | +165.4 ppm/K, +0.381 ppm/K² | body 170 ppm/K, contacts −950 ppm/K |

PTAT(T) = (T/300.15 K)(1 + 167.8 ppm·x)/r(x) and CTAT(T) = (Vbe(T)/Vbe27)/r(x), where
r(x) = 1 + tc1·x + tc2·x². Both closed forms stay within 4.4·10⁻⁴ of the simulated shapes. The
ΔVbe excess nearly cancels the rppd tc1, so the PTAT current is almost exactly ∝ T.

|  | −40 °C | 27 °C | 125 °C |
|---|---|---|---|
| PTAT | 0.7753 | 1 | 1.3221 |
| CTAT | 1.1344 | 1 | 0.7932 |

At hbt/res wcs and bcs (the ss and ff corners), the shapes are within 0.4 % of these.

## 2. K(T) of the core

R12 = −(8·K·I0)^−1/2, so R12 stays constant when I0(T)/I0(27) = K(27)/K(T). The numbers below
are for the schematic in the working tree on 16 Dec: the quad with the FVF compensation network
(RZ/MC/MB), md5 ccded45. The temperature bench at tt, code 8, with a constant I0 of 4.8 µA
(`-law pow:0`) gives:

| T (°C) | R12 (Ω) | K = 1/(8·I0·R12²) (µA/V²) | k = K/K27 |
|---|---|---|---|
| −40 | −9194.4 | 308.1 | 1.4469 |
| 27 | −11059.7 | 212.9 | 1 |
| 125 | −14340.5 | 126.6 | 0.5948 |

K ∝ T^−1.46 on the cold side and T^−1.84 on the hot side: mobility, with the threshold cancelled
by the quad. The wanted I0 ratio f = 1/k is therefore 0.6911 at −40 °C and 1.6813 at 125 °C.

## 3. α by hand

With f(T) = C + α(P − C) and the shapes of section 1:

- Zero drift at −40 °C needs α = (C − 1/k)/(C − P) = **1.234**.
- Zero drift at 125 °C needs α = (1/k − C)/(P − C) = **1.679**.

A law linear in PTAT and CTAT cannot follow a convex 1/K, so the choice balances the two ends.
The drift is d(T) = R12(T)/R12(27) − 1 = (k·f)^−1/2 − 1, and k₁f₁ = k₂f₂ gives

  α = (k₂C₂ − k₁C₁) / (k₁(P₁ − C₁) − k₂(P₂ − C₂)) = **1.402**,  d = +4.7 % at both ends.

**Correction.** R12 is not exactly ∝ I0^−1/2 at this bias. The I–V bench at a constant I0
(`-law pow:0 -codes {5 8 12}`) gives m = −dlnR12/dlnI0:

- 0.573 at −40 °C (codes 5..8: there the law takes I0 to 0.66×, towards moderate inversion);
- 0.532 at 125 °C (codes 8..12).

With d = k^−1/2 · f^−m − 1, balancing the ends gives

  **α = 1.309**,  d = +5.06 % at both ends.

## 4. Simulation check (ideal-source law, temperature bench)

At tt, the 0.01 α grid (`-amin 1 -amax 1.7 -astep 0.01`) puts the best α at **1.31**, with
+5.05 %, against 1.309 and +5.06 % from the corrected hand estimate. The plain square-law
balance, α = 1.40, gives +8.15 % at −40 °C in the bench; the corrected hand law predicts
+8.16 %.

Over the five MOS corners on the same grid, the worst drift is smallest at α = 1.32 (+5.70 %, at
ss). Every corner stays inside ±8 % for α from 1.19 to 1.38.

**Design α = 1.32, β = −0.32** (tcl/kit.tcl). Drift (%) against 27 °C at code 8
(`tclsh tcl/flow.tcl sweep -bench temp -views sch -temps 27`, as run by test_7):

| corner | −40 | −20 | 0 | 50 | 75 | 100 | 125 | worst | constant I0 | pure PTAT | best α (grid 0.05) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | +5.38 | +2.44 | +0.79 | +0.25 | +1.23 | +2.78 | +4.83 | **+5.38** | +29.66 | +11.60 | 1.3 (+5.21) |
| ss | +5.70 | +2.63 | +0.88 | +0.23 | +1.27 | +3.03 | +5.57 | **+5.70** | +29.35 | +11.73 | 1.32 (+5.70) |
| ff | +4.86 | +2.10 | +0.61 | +0.38 | +1.47 | +3.11 | +5.19 | **+5.19** | +31.11 | +12.11 | 1.32 (+5.19) |
| sf | +5.39 | +2.45 | +0.79 | +0.26 | +1.27 | +2.89 | +5.08 | **+5.39** | +29.57 | +11.67 | 1.32 (+5.39) |
| fs | +5.30 | +2.38 | +0.76 | +0.27 | +1.27 | +2.82 | +4.83 | **+5.30** | +29.85 | +11.68 | 1.3 (+5.22) |

Every corner is within ±8 % (the spec row allows ±10 %). The uncompensated cell (constant I0)
drifts by +29 to +31 %, and pure PTAT by +12 %. The drift is positive at both ends at every
corner: the linear law falls short of the convex 1/K there.

The committed schematic (b21ee2d, the quad without the compensation network) had the same tt
optimum, 1.31. Its corner minimax was 1.35 (+7.0 % at ss), and at α = 1.32 its worst corner is
+7.4 %, also inside ±8 %. A redrawn core changes K(T): test_7 fails if the design law leaves
±8 %, and section 2 onwards is the recipe to re-derive α.

## 5. What the reference must make

β < 0, so the law is a **difference**: the reference's PTAT current less a CTAT current.

- **PTAT branch.** 1:8 npn13G2 with R1 = rppd 0.5 × 70 µm (35.7 kΩ) gives IP = 1.543 µA at
  27 °C.
- **Mirrors.** A 1:1 PTAT mirror and a 4:1 CTAT mirror make IREF = IP − IC/4. This gives
  α = IP/IREF = 1.32 when IC/4 = IP·(1 − 1/α) = 0.374 µA, so IC = 1.496 µA.
- **CTAT resistor.** That IC needs R2 = Vbe/IC = 452 kΩ (rppd 0.5 × 890 µm).
- **Result.** IREF = 1.169 µA at 27 °C, and the DAC's LSB mirror is 0.6/1.169 = **0.513**.

Relative to I_LSB, the PTAT mirror ratio is α·I_LSB/IP = 0.513 and the CTAT ratio is
|β|·I_LSB/IC = 0.128.

IC/IP ∝ (Vbe/ΔVbe)·(R1/R2). The resistor ratio tracks, because both are rppd. Vbe moves by
±0.8 % across the hbt corners, which shifts α by ±0.003 — small against the 1.19..1.38 window.
The absolute I_LSB still follows rppd's sheet resistance (±10 % at res bcs/wcs). That is a matter
for the reference's trim, not for the law's shape.

## 6. Issue 13: the core in its forward-biased well, α re-derived and kept

The redrawn core (composites in an isolated p-well biased from I0, bottom 1.0 µm) changes K(T) and
adds a body transconductance that grows with the well's forward bias, which is largest hot. The
temperature bench on the core alone (`tclsh tcl/flow.tcl temp -corner <c> -temp 27 -dut core`, grid
0.05) re-derives the law:

| corner | design α = 1.2: −40 °C / 125 °C / worst | best α | its worst |
|---|---|---|---|
| tt | +1.09 / +8.45 / **+8.45** | 1.35 | +5.86 |
| ss | +1.42 / +8.32 / **+8.32** | 1.35 | +6.22 |
| ff | +0.63 / +9.51 / **+9.51** | 1.35 | +6.32 |

The drift alone now wants α = 1.35; the design keeps **α = 1.2**. The cold THD, a binding row,
sits at 0.92 % of its 1 % at −40 °C (ss), and every step of α takes cold current away: α = 1.3
lowers I0 at −40 °C by 5 % (and I_LSB by 0.6 %, the reference's unit ratios allowing), Vov0 by
2.9 %, and puts the THD near 1 %. At α = 1.2 the drift stays inside the row's ±10 % at every
triple (worst +9.8 % at ff_wcs_bcs on the top) but outside the ±8 % target from 125 °C at the fast
and typical corners. Meeting both would take a law with curvature (more current at both ends than
a PTAT/CTAT mix gives), not a different mix.
