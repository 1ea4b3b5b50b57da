# ref_dvbe: ΔVbe bias reference for the floating negative resistor

`cells/ref_dvbe/ref_dvbe.spice`, `.subckt ref_dvbe IREF VDD VSS` plus named parameters. IREF **sources**
I_REF(T) = 0.6 µA·(1.2·PTAT(T) − 0.2·CTAT(T)) into the DAC's reference unit, an `sg13_lv_nmos`
diode (w=1u l=8u as idac4 draws it; the design-time tables of sections 3 and 4 were taken with a
2u/4u diode, which sits about 0.1 V lower). This is tcl/law.tcl's law with α = 1.2 (kit.tcl's design α). The target law factors at
tt/typ/typ are 0.7035 at −40 °C, 1 at 27 °C and 1.4279 at 125 °C. Supply: 1.2 V single, VSS = 0.
ngspice 45, IHP SG13G2 open PDK. Sections 1 to 6 are the design-time record; the project's benches
re-measure the figures that matter on every run (section 7). **Section 8: the top's Monte Carlo
found σ(I_LSB) = 8.3 %; its cause and a resize to 2.8 % (`explore/ref_dvbe_mm.spice`), not adopted
yet.**

## 1. Topology

Each part has a header comment in the netlist. In short:

- **PTAT core.** This is the refshape arrangement: Q1 = npn13G2 Nx=1, and Q2 = 8 units (`m=8`) over
  R1 = rppd 0.5 × 70 µm; both are diode-connected. Two equal PMOS sources (15 units each) feed A and
  B. OTA1 forces V(A) = V(B), so IP = ΔVbe/R1.
- **CTAT.** OTA2 forces V(C) = V(A) = Vbe1 across R2 = rppd 0.5 × 840 µm, through a PMOS of 13 units
  of 1/10 µm. This gives IC = Vbe1/R2, with Vbe1 taken at the PTAT bias, as in the law's shapes.
- **Mix at IREF.**
  - PTAT part: a PMOS copy of 7/15·IP.
  - CTAT part: a 1/13·IC PMOS copy into a self-cascoded NMOS diode. A 1:1 self-cascoded NMOS
    mirror then sinks it from IREF.
  - Net current = 0.721 − 0.122 = 0.600 µA.
- **OTAs.** Both are NMOS-input 5-transistor OTAs with composite (self-cascode) input devices.
  Their tails come from the bias diode NB, which carries a 4-unit PMOS copy of IP.
- **Start-up.** A weak always-on PMOS pulls S up. A separate sense diode NS (a 1-unit copy of VP)
  drives a 2-unit NMOS that pulls S down. While S is high, two NMOS devices pull VP and VC into NB.

Departures from the suggested topology, each forced by a measurement:

1. **Composite OTA inputs.** With a single input device, the kit's lv NMOS shows gds/Id ≈ 0.7 /V
   in weak inversion even at L = 4..20 µm (DIBL of the pocket implant). That gives an OTA gain of
   about 30 and a PTAT loop gain of only 26 dB. Self-cascoding the input (long narrow bottom device,
   wide short top device, gates tied together) gives 39..45 dB. It needs no bias and no extra
   headroom.
2. **Self-cascoded CTAT sink.** A plain NMOS mirror with its diode at 0.08..0.2 V and its output at
   0.6 V copied 22 % high at 27 °C and 39 % high at 125 °C (DIBL plus a diode below 4 Ut at
   125 °C). With 0.5/20 bottom and 10/5 top devices, the copy stays within −1.2..+0.4 % for an
   output at 0.25..0.7 V across −40..125 °C.
3. **Start-up into NB with a separate sense diode.** The first version sensed NB itself. There, the
   start-up device's own current into NB switched it off after 10..20 µs of creep. Injecting into
   NB while sensing NS fixes this: NB turns the OTA tails on at once. Returning the start-up
   devices' sources to NB, and not to VSS, also gives them Vgs ≈ −0.24 V when the reference runs.
   A Vgs = 0 device to VSS leaked 0.5..2.3 nA at 125 °C, which is 0.1..0.4 % of the OTA's
   balancing current.
4. **OTA2 runs at 1/4 of OTA1's tail.** Its loop gain contains gm_p·R2 ≈ 7, so with equal tails
   the CTAT loop had only 24..38° phase margin.

## 2. Hand analysis

**ΔVbe and the area ratio.** ΔVbe = nf·kT/q·ln 8 = 1.018 × 25.87 mV × 2.079 = 55.1 mV at 27 °C
(simulated: 55.17 mV). With R1 = 35.69 kΩ (simulated rppd, including the end contacts), IP =
1.546 µA. At 8:1 the ΔVbe is 2.6× larger than a typical OTA offset (σ ≈ 1 mV), and the eight Q2
units form a centroid around Q1. This arrangement is kept for the law's shapes.

**CTAT current.** Vbe1 = 0.6768 V at 1.546 µA and R2 = 426.7 kΩ, so IC = 1.586 µA.

**Ratios.**
- PTAT copy: a = 7/15, giving a·IP = 0.7215 µA.
- CTAT copy: b = (1/13)·1, giving b·IC = 0.1220 µA.
- I_REF = 0.5995 µA; α = 0.7215/0.5995 = 1.2035.
- Sensitivity of the law to α: dF/dα = P − C = −0.359 at −40 °C and +0.529 at 125 °C, so
  Δα = 0.0035 moves the factors by −0.13 % and +0.13 %.

**Expected tempco.**
- PTAT(T) = (T/300.15)·(1 + 168 ppm/K·x)/(1 + 165 ppm/K·x): the ΔVbe excess, from tnf, cancels
  rppd's tc1, so the PTAT part is almost exactly ∝ T, i.e. +3332 ppm/K.
- CTAT: −1.278 mV/K / 0.677 V − 165 ppm/K = −2053 ppm/K.
- At 27 °C: dI_REF/I_REF/dT = 1.2·3332 + 0.2·2053 = +4410 ppm/K. The law's mean slope is
  (1.4279 − 0.7035)/165 K = 4390 ppm/K.
- Absolute value: I_REF ∝ 1/R_rppd, so it follows rppd's sheet corner (±10 %). Both currents scale
  with 1/R, so the law's shape does not.

**Loop gain (PTAT).**
- T0 = A_OTA1·gm_p·(Z_B − Z_A), with Z_B − Z_A ≈ R1 (the two npn re's are equal at equal
  current). gm_p(15 units) ≈ 18 µS, so gm_p·R1 = 0.65.
- A_OTA1: composite input, gm ≈ 6 µS at 0.41 µA per side; output about 40 MΩ, giving ≈ 180.
- So T0 ≈ 120 (41.5 dB); measured 39..45 dB.
- Node A feeds back positively and node B negatively. Because Z_B > Z_A, the sum is negative.
- The dominant pole is VP. That node carries about 44 gate units (≈ 0.4 pF) plus the OTA output,
  and its high output resistance sets the pole. UGF = gm_OTA·gm_p·R1/(2π·C_VP) ≈ 0.3 MHz.
- Non-dominant poles:
  - OTA1 mirror node D1: gm_load/C at about 3 MHz;
  - node B: (re + R1) with the npn/PMOS drain capacitance, several MHz.
- PM ≈ 72° (measured 70.8..73.4°).

**Loop gain (CTAT).**
- T0 = A_OTA2·gm_pc·R2 ≈ 100 × (16 µS × 427 kΩ ≈ 7) ≈ 57 dB; measured 53..66 dB.
- Node C's pole, R2·C_C at about 1 MHz, is the second pole. So the VC pole is made dominant with
  4 × (10 × 10 µm) PMOS caps to VDD (≈ 3 pF). The caps go to VDD so that VC follows VDD.
- OTA2 runs at a 0.2 µA tail.
- Result: UGF 0.35..0.6 MHz, PM 57..69°.

**Headroom at −40 °C and VDD = 1.2 V** (tt: Vbe1 = 0.761 V).
- Branch PMOS: Vds = 0.44 V against vdsat ≈ 0.16 V, margin 0.28 V (0.18 V at VDD = 1.1 V).
- OTA: the tail sits at 0.43 V (Vgs of the input is only ≈ 0.33 V with this low-Vt device), so the
  tail margin is ≥ 0.27 V. The composite top devices need VP − M ≥ vdsat, with VP = VDD − Vsg_p ≈
  0.68 V, giving a margin of 64..135 mV.
- The tightest spot is at 125 °C: tail XMT1 margin 42..71 mV, and the NB diode is always saturated.
- The output PMOS has 0.44 V margin at V(IREF) = 0.6 V.
- Full table in section 4.

**Start-up argument.**
- The cell has two DC states: all-zero and the operating point. In the all-zero state NB = NS = 0,
  so XMSN is off and XMSP (always conducting, Vsg = VDD) pulls S to VDD.
- XMST and XMST2 then conduct from VP and VC into NB. This lowers both PMOS gate lines and raises
  NB, so the branch PMOS, the bias diode and both OTA tails all carry current. The zero state
  therefore cannot hold.
- Once the OTA tails conduct, the loop drives itself the right way:
  - At a low current, IR1 < ΔVbe, so V(A) > V(B), and OTA1 pulls VP further down.
  - While C < A, OTA2 pulls VC down.
- S is released only when NS (a copy of the *PMOS* current, not of the start-up current) makes
  XMSN (2 units) sink more than XMSP's ~60 nA. That happens at roughly 25..45 % of the final
  current.
- Running, XMSN sinks 2 × 0.08..0.14 µA against 45..75 nA, so S ≈ 10..30 mV. XMST and XMST2 then
  sit at Vgs = S − NB ≈ −0.22..−0.26 V, and their drains see only junction leakage.
- Measured with and without XMST/XMST2: I_REF moves by ≤ 76 ppm at tt and ≤ 510 ppm at ff/125 °C
  (limit 1000 ppm).

## 3. Check 1: DC

Conditions: VDD = 1.2 V, `.op` at −40/27/125 °C. The load is either a 0.6 V source or the DAC
unit diode (sg13_lv_nmos 2u/4u). Supply current is the cell's total, output current included. Line
sensitivity is at 27 °C with a 0.6 V load, VDD 1.1 → 1.3 V. Compliance is I_REF(0.7 V) −
I_REF(0.4 V) as a fraction of I_REF(0.6 V). Law error is the ratio I_REF(T)/I_REF(27) against 0.7035
and 1.4279. MOS/RES/HBT are the cornerMOSlv/cornerRES/cornerHBT sections. Bench: `dc.py`.

| MOS/RES/HBT | I_REF(27) 0.6 V load, µA | f(−40), err | f(125), err | I_REF(27) diode load, µA | V_diode −40/27/125 (V) | law err, diode load (−40 / 125) | I_DD −40/27/125 (µA) | line %/V | compliance 0.4→0.7 V (%, −40/27/125) | I(0.3 V)/I(0.6 V) − 1 (%, −40/27/125) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt/typ/typ | 0.5981 | 0.7032, −0.04 % | 1.4277, −0.01 % | 0.6008 | 0.295/0.277/0.249 | +0.08 / +0.01 % | 6.21/7.16/8.49 | −0.29 | −0.64/−0.48/−0.39 | +0.56/+0.41/+0.34 |
| ss/wcs/wcs | 0.5434 | 0.7032, −0.05 % | 1.4281, +0.01 % | 0.5456 | 0.329/0.310/0.280 | +0.06 / −0.01 % | 5.64/6.50/7.72 | −0.30 | −0.65/−0.48/−0.39 | +0.56/+0.42/+0.34 |
| ff/bcs/bcs | 0.6645 | 0.7033, −0.03 % | 1.4273, −0.04 % | 0.6679 | 0.263/0.246/0.221 | +0.07 / +0.09 % | 6.91/7.96/9.44 | −0.23 | −0.64/−0.48/−0.39 | +0.56/+0.41/+0.35 |
| sf/typ/typ | 0.5980 | 0.7033, −0.02 % | 1.4275, −0.03 % | 0.6005 | 0.314/0.296/0.268 | +0.09 / −0.04 % | 6.20/7.15/8.48 | −0.20 | −0.64/−0.48/−0.39 | +0.56/+0.41/+0.35 |
| fs/typ/typ | 0.5983 | 0.7031, −0.06 % | 1.4279, +0.00 % | 0.6011 | 0.277/0.259/0.231 | +0.06 / +0.07 % | 6.22/7.17/8.51 | −0.97 | −0.64/−0.48/−0.39 | +0.56/+0.41/+0.34 |
| ss/bcs/wcs | 0.6626 | 0.7030, −0.07 % | 1.4282, +0.02 % | 0.6651 | 0.337/0.321/0.297 | +0.03 / −0.00 % | 6.88/7.94/9.43 | −0.35 | −0.63/−0.47/−0.39 | +0.54/+0.41/+0.35 |
| ff/wcs/bcs | 0.5450 | 0.7035, −0.00 % | 1.4276, −0.02 % | 0.5479 | 0.255/0.235/0.205 | +0.11 / +0.14 % | 5.67/6.52/7.74 | −0.17 | −0.66/−0.49/−0.39 | +0.57/+0.42/+0.34 |

- **Law.** Within ±0.15 % at every triple, with either load (target 1 %).
- **Absolute value.** At tt: 0.598 µA with the 0.6 V load and 0.601 µA into the diode (target 0.6).
  The RES corner moves it by −9 % (wcs) and +11 % (bcs), as expected. MOS and HBT corners move it
  by < 0.3 %.
- **Supply.** 5.6..9.4 µA. The total is 7.2 µA at tt/27 °C, made up of:
  - 3.1 µA in the PTAT branches;
  - 1.6 µA in the CTAT branch;
  - 0.84 µA of output copies;
  - 1.4 µA for bias and OTA tails;
  - 0.16 µA for start-up sensing.
- **The DAC diode sits at 0.2..0.34 V, not the 0.45..0.65 V quoted in the brief.** This is the
  low-Vt lv NMOS at 0.4..0.95 µA with W/L = 0.5. The output therefore works at the low end of its
  range. At 0.3 V, I_REF is 0.34..0.57 % above its value at 0.6 V: the output PMOS has more Vds,
  and the CTAT sink still holds within 0.3 %. That offset is nearly constant across temperature, so
  the law error into the diode stays at or below 0.14 %.

**Saturation margin** (vds − vdsat from PSP's `vsat` output, mV; VDD = 1.2 V unless noted; −40/27/125 °C;
design-time script, not kept).

| device | role | tt | ss | ff | sf | fs | tt @1.1 V | ss @1.1 V |
|---|---|---|---|---|---|---|---|---|
| XMPA/XMPB | PTAT branch PMOS | 284/323/387 | 283/322/384 | 282/321/386 | 284/324/389 | 283/322/385 | 184/223/287 | 183/221/284 |
| XMPC | CTAT branch PMOS | 287/350/452 | 286/347/446 | 286/350/454 | 288/351/453 | 287/349/451 | 187/249/352 | 187/247/346 |
| XMPO | PTAT output PMOS (V(IREF) = 0.6 V) | 444/400/335 | 448/404/339 | 440/395/329 | 445/401/337 | 444/399/333 | 344/300/235 | 348/304/239 |
| XMN1C/XMN2C | OTA1 composite top | 85/81/86 | 73/68/71 | 102/98/103 | 132/128/134 | 42/37/41 | −12/−16/−10 | −23/−28/−24 |
| XMN3C/XMN4C | OTA2 composite top | 64/90/121 | 53/76/104 | 79/106/142 | 108/134/169 | 23/49/77 | −32/−7/25 | −42/−20/8 |
| XMT1 | OTA1 tail | 298/204/57 | 276/185/43 | 320/222/70 | 283/188/42 | 313/218/71 | 298/203/56 | 276/184/43 |
| XMT2 | OTA2 tail | 349/272/153 | 327/251/137 | 372/292/169 | 334/256/138 | 364/286/168 | 349/271/153 | 326/251/137 |
| XML1..4 | OTA loads | ≥ 208 | ≥ 256 | ≥ 158 | ≥ 183 | ≥ 232 | ≥ 208 | ≥ 256 |
| XMNOC | CTAT sink top (IREF = 0.6 V) | 332/279/201 | 330/277/200 | 335/281/203 | 329/276/198 | 336/283/205 | same | same |
| XMPCC, XMPN, XMPS | copies into diodes | ≥ 593 | | | | | | |

The composite bottoms (XMN1..4, XMND, XMNO) are meant to run at low Vds (−31..+35 mV), and so is
XMSN (S near 0). XMNDC is diode-connected, so PSP's vdsat estimate going above Vds (down to
−104 mV at ff/125 °C) does not mean it has left saturation. Every other device has a positive
margin at 1.2 V at all five MOS corners and all three temperatures. The smallest are XMN1C/XMN2C at
fs (37 mV) and XMT1 at sf/125 °C (42 mV).

At VDD = 1.1 V, the OTA composite tops run slightly into triode (down to −42 mV). The OTA gain falls,
but the line measurement (1.1..1.3 V, −0.2..−1 %/V) shows the reference still regulates.

## 4. Check 2: start-up

Conditions:
- VDD is a PWL from 0 V to 1.2 V in 1 µs (run to 20 µs, step ≤ 5 ns) or in 100 µs (run to 160 µs,
  step ≤ 50 ns).
- `.tran ... uic`: every node starts at 0, and VDD(0) = 0.
- `.options reltol=1e-4`.
- The load is the DAC unit diode.
- t(1 %) is the time from the start of the ramp to the last instant when |I_REF − I_final| > 1 %.
  I_final is the mean over the last 10 % of the run.
- Design-time script; the project's start-up bench re-measures it (section 7).

The reference started every time (42 runs).

| MOS/RES/HBT | 1 µs ramp: t(1 %) −40/27/125 °C (µs) | peak/final | 100 µs ramp: t(1 %) (µs) |
|---|---|---|---|
| tt/typ/typ | 3.34 / **3.14** / 2.07 | 7.3 / 4.0 / 1.6 | 87.4 / 84.4 / 75.4 |
| ss/wcs/wcs | 3.40 / 3.24 / 3.37 | 5.8 / 3.5 / 1.7 | 87.8 / 83.8 / 76.2 |
| ff/bcs/bcs | 3.39 / 3.00 / 3.35 | 8.2 / 4.0 / 1.2 | 86.4 / 83.8 / 78.4 |
| sf/typ/typ | 3.28 / 3.21 / 2.29 | 6.7 / 3.5 / 1.6 | 83.9 / 80.4 / 67.0 |
| fs/typ/typ | 3.48 / 3.14 / 3.51 | 7.6 / 4.3 / 1.5 | 90.9 / 88.4 / 82.5 |
| ss/bcs/wcs | 3.38 / 2.93 / 3.56 | 4.9 / 2.9 / 1.5 | 88.9 / 83.4 / 81.3 |
| ff/wcs/bcs | 3.48 / 3.16 / 2.70 | 9.8 / 4.7 / 1.5 | 85.1 / 82.3 / 77.0 |

With the 100 µs ramp, the reference follows VDD. It is within 1 % once VDD ≥ 0.8..1.1 V, so
t(1 %) < 100 µs.

**The target (≤ 2 µs for the 1 µs ramp at tt/27 °C) is missed: the result is 3.1 µs.** The timing
at tt/27 °C:
- The start-up fires at the end of the ramp (≈ 1.0..1.1 µs).
- The current peaks at ≈ 4× final at 1.5 µs.
- The PTAT loop is within 1 % at about 2.2 µs.
- The rest is OTA2 slewing VC, which carries the 3 pF compensation, at 0.1 µA/side, until C reaches
  Vbe.

Ways forward, none done here:
- a class-AB or larger-tail OTA2 with more compensation capacitance;
- a start-up that preloads VC toward its final value;
- trading CTAT phase margin for speed.

With mcomp = 3, PM fell to 53° at tt/−40 °C and the time was 3.2 µs, so capacitance alone does not
fix it. The large overshoot comes from the strong start-up devices. Weaker ones (0.3 µm/2 µm)
cut the peak but did not shorten t(1 %).

The output current read through the 0 V probe in `.tran` differs from the `.op` value by up to
0.6 % at −40 °C at ff/wcs/bcs. All internal node voltages at 40 µs agree with the `.op` values to
6 digits, so the cell has settled. The difference is in the transient current evaluation through
the OSDI diode load.

## 5. Check 3: stability (loop gain, Tian's method)

Method:
- Each loop is broken at its OTA output, between the OTA output node (VPO/VCO) and the PMOS gate
  line (VP/VC). The break uses a 0 V series source plus a shunt current source (Tian), with two AC
  runs.
- Tv = −v(z)/v(x) and Ti = −i_vi/(1 + i_vi), combined as T = (Tv·Ti − 1)/(Tv + Ti + 2). This
  combination was checked against a known RC loop.
- The other loop stays closed through a 0 V source.
- Bench: `runloops.sh` with `loop.tpl`; the break variant of the cell is `loopvar.spice`, generated
  by `mkvar.py`.

| MOS/RES/HBT | PTAT loop: DC gain (dB), UGF (kHz), PM — at −40 / 27 / 125 °C | CTAT loop: DC gain (dB), UGF (kHz), PM — at −40 / 27 / 125 °C |
|---|---|---|
| tt/typ/typ | 43.0, 298, 71.4° / 41.3, 283, 71.8° / 39.0, 249, 72.8° | 64.2, 584, 58.9° / 60.9, 486, 62.7° / 57.2, 360, 67.9° |
| ss/wcs/wcs | 42.2, 291, 71.3° / 40.8, 276, 71.8° / 38.9, 243, 72.7° | 66.2, 565, 58.3° / 63.2, 470, 62.1° / 59.7, 348, 67.4° |
| ff/bcs/bcs | 43.2, 306, 71.5° / 41.1, 291, 72.0° / 38.0, 256, 73.1° | 61.4, 605, 59.5° / 57.3, 503, 63.3° / 53.0, 374, 68.4° |
| sf/typ/typ | 42.4, 291, 71.6° / 40.8, 277, 72.0° / 38.5, 244, 73.0° | 62.4, 572, 59.4° / 59.0, 477, 63.1° / 55.2, 355, 68.2° |
| fs/typ/typ | 43.6, 305, 71.2° / 41.7, 290, 71.7° / 39.3, 254, 72.7° | 66.0, 597, 58.3° / 62.7, 494, 62.3° / 58.9, 366, 67.5° |
| ss/bcs/wcs | 41.1, 298, 72.0° / 39.6, 283, 72.5° / 37.5, 247, 73.4° | 65.5, 598, 60.2° / 62.4, 495, 64.0° / 58.8, 366, 68.9° |
| ff/wcs/bcs | 44.3, 298, 70.8° / 42.2, 284, 71.3° / 39.3, 252, 72.5° | 62.0, 573, 57.5° / 58.0, 479, 61.4° / 53.7, 357, 66.7° |

Worst phase margin: PTAT 70.8°, CTAT 57.5° (ff/wcs/bcs, −40 °C). In the start-up transients the
final approach is smooth: no ringing is visible after the large-signal phase.

## 6. Open points

- **Start-up time.** 3.1 µs at tt/27 °C against the 2 µs target; 2.1..3.6 µs over all corners and
  temperatures (section 4).
- **DAC diode voltage.** It is 0.2..0.34 V, not 0.45..0.65 V. Compliance is reported for
  0.4→0.7 V as asked (−0.4..−0.66 %) and also at 0.3 V.
- **Line sensitivity at fs.** −0.97 %/V, against −0.2..−0.35 %/V elsewhere; the cause was not
  investigated.
- **Absolute I_REF.** It follows rppd's sheet corner (±10 %), so a trim would be needed if the
  absolute value matters. Mirror ratios are integer unit multiples throughout.
- **Mismatch.** Not run at design time; the top's Monte Carlo later found σ(I_LSB) = 8.3 % (section
  8, with a resize that is not adopted yet).
- **cap_cmim not used.** A Miller cap_cmim (VC to C) was tried and rejected: PM 32..62° at
  0.25..0.6 pF with no start-up gain. No bench needs cornerCAP for the final cell, although the
  benches load it.

## 7. Where the project re-measures these figures

Each is a bench of the flow, run by `make` and, at the five named corner triples and
−40/27/125 °C, by `make test`:

| figure | bench (`tclsh tcl/flow.tcl ...`) | test |
|---|---|---|
| I_REF(T) against the design law, through the DAC | `temp` on the top (record `i0_tc`), `dac` (`dac_ilsb` per corner and temperature) | `temp_top_against_iv`, `dac_transfer_corners` (I_LSB(T)/I_LSB(27) = law within 1 %) |
| start-up, 1 µs and 100 µs ramps | `startup` (`ref_startup`, `startup_100us`; gear integration, see below) | `startup_every_corner` |
| loop gain, unity-gain frequency, phase margin of both loops | `loopgain` (Tian's method on a bench copy of this netlist) | `tests/test_12_ref.tcl` (PM ≥ 45° everywhere, DC gain against gm·R by hand) |
| the reference's supply current | `iv` on the top (`isup_ref_c<code>`) | `supply_against_branches` |
| mismatch (the spread of I_LSB) | `dac -n 60` (`dac_lsb_sigma`) | `dac_mismatch_against_pelgrom` |

The start-up bench integrates with gear: under the default trapezoidal rule the current into the
DAC's diode flips between two values about 1 % apart on alternate samples, a solver artefact
that read as a 0.5..1.6 % end drift in the design-time runs of section 4 (the "transient differs
from the op by 0.6 %" above is the same artefact).

The design-time scripts (DC and saturation tables, line and compliance sweeps, start-up leakage,
mirror variants) are not kept; their numbers above are the record of the choices they drove.

## 8. Mismatch: the finding and a resize (candidate, not adopted)

**The finding.** The DAC bench's Monte Carlo on the top cell (`tclsh tcl/flow.tcl dac -corner tt -temp 27
-n 60`, which now records `dac_lsb_sigma`) gave σ(I_LSB) = 8.3 % with the first sizing: a gain error of
the whole DAC, R12 ±12 % at 3σ from one part to the next. A hand budget of the MOS offsets gave 3..5 %.
The rest came from the kit's mismatch model, read from its files:

- **npn13G2**: the emitter area is drawn `agauss(1, 0.1)` once per X-instance. It does not depend on
  Nx, and `m=` does not average it: σ(Vbe) = 2.68 mV for any one instance (a 200-seed MC of one device).
  Q1 (one unit) against Q2 (`m=8`, one draw) put σ(ΔVbe) = 3.8 mV on 55 mV: 6.9 % of IP.
- **lv MOS**: dW = 4 nm and dL = 2 nm are drawn once per instance, not scaled by `m`: on 0.5 µm wide
  units that is a 0.8 % β spread, most of each PMOS unit's mismatch. ΔVT: A_VT = 3.9 mV·µm (NMOS),
  2.2 mV·µm (PMOS).

**The budget** of the cell in use ("first sizing") and of the candidate `explore/ref_dvbe_mm.spice`
("resized"), each device's share of σ(I_REF)/I_REF at tt 27 °C: |∂I_REF/∂V| from a ±0.1 mV source in
series with the device's gate (base, resistor end), times that device's σ(V) from a one-device Monte
Carlo at its own geometry and current; the quadrature sum against a 64-seed Monte Carlo of the
reference alone (design-time scripts, not kept):

| device | first sizing | resized |
|---|---|---|
| Q1 (npn; 1 unit → 6 separate units) | 5.74 % | 1.70 % |
| Q2 (npn; `m=8` → 96 separate units) | 5.82 % | 0.45 % |
| XMN1 / XMN2, OTA1 input pair (2/10 → 4/20 µm) | 1.75 / 1.79 % | 0.63 / 0.61 % |
| XML1 / XML2, OTA1 load (PMOS unit 0.5/10 → 1/10 µm) | 1.33 / 1.30 % | 0.57 / 0.61 % |
| XMPB, PTAT branch PMOS | 1.31 % | 0.61 % |
| XMPO, PTAT output copy | 0.92 % | 0.56 % |
| XR1 | 0.41 % | 0.35 % |
| XMND / XMNO, CTAT sink (0.5/20 → 1/40 µm) | 0.28 / 0.31 % | 0.15 / 0.15 % |
| **quadrature sum** | **8.93 %** | **2.35 %** |
| **Monte Carlo, reference alone** | **8.76 %** | **2.31 %** |

On the top, with the DAC's reference diode (1.4 % by Pelgrom: 1×8 µm at gm/ID 10.6 /V) and the
average of its 15 units (0.36 %): σ(I_LSB) = √(2.31² + 1.4² + 0.36²) = 2.7 % by hand, **2.76 %** from the
DAC bench's 60 seeds with the candidate in place (8.3 % with the cell in use).

**The candidate's changes** (every one in its header):
- Q1 = 6 and Q2 = 96 separate npn13G2 Nx=1 instances: area ratio 16, ΔVbe = 73 mV at 27 °C, so every
  OTA1 and PTAT-mirror offset also weighs 1.33× less. Q2 is not made larger: at about 16 nA per unit the
  collector–substrate leakage of the Q2 units (about 80 pA each at 125 °C) bends the PTAT current (192
  units: +0.6 % at the law's ends after the best α; 96: +0.3 %).
- R1 = rppd 0.5 × 94.71 µm, R2 = 0.5 × 850.7 µm: I_REF(27 °C) = 0.600 µA and α back at 1.2 (Q1 now runs
  six times less dense, Vbe1 = 0.629 V and a steeper CTAT).
- PMOS unit 1/10 µm (was 0.5/10), OTA1 input pair 4/20 µm (OTA2 keeps 2/10 µm: at the larger size node C's
  pole cut the CTAT loop's phase margin to 45°), CTAT sink bottoms 1/40 µm.
- The OTA tails and the bias diode XMT1, XMT2, XMNB are 2 µm long, not 10: V(A) is 50..65 mV lower at the
  sparser Q1, and a 10 µm XMT1 kept only 7 mV of Vds − Vdsat at sf 125 °C (34 mV at 2 µm; 44..54 mV at the
  other corners, vds − vdsat from PSP's `vsat` output).

**What the resize costs**, measured by the project's benches with the candidate in place:
- **Start-up**: 3.9..5.2 µs after the 1 µs ramp (first sizing 2.3..3.5 µs), against the 2 µs stretch row.
  The doubled gate capacitance on VP (wider PMOS units, larger OTA1 inputs) slows both loops' settling.
  A faster OTA1 (more tail current) or a start-up that presets VC are the next things to try.
- **Loop gain**: PTAT PM 62..65°, CTAT PM 55..65° (first sizing 71..73° and 58..69°); the PTAT loop's gain
  margin falls from 24..36 dB to 11..12 dB (a complex zero pair near 1 MHz).
- **The law**: I0 within +0.5 % of the design law at every named corner (first sizing +0.17 %).
- **Area**: 102 npn units instead of 9 instances; the npn array of Release 3's layout.

**Why it is not adopted in this issue.** With 102 npn instances on the two nodes B and A, ngspice's
default SPARSE solver fills in: one step of the RC-extracted top's THD transient took about 0.3 s
(2 µs of the 11 µs run did not finish in two minutes, where the whole run takes 43 s with the cell in
use), and the I–V bench's ±250 mV sweep of the extracted top did not converge at tt −40 °C. KLU
(`.options klu`) runs the same transient in 8 s, but fails the top's operating point at ss −40 °C.
The next step: a solver strategy for the array (KLU with a gmin or source-stepping start, or fewer
instances of a few units each: 24 Q2 instances of `m=4` still give 24 draws, about 2.6 % in all),
then the candidate replaces `ref_dvbe.spice` and `make biasparams` refits the bias view.
