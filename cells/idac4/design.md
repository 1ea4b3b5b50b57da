# idac4: 4-bit binary-weighted current-steering DAC (bias of the negative resistor)

`idac4.spice`: `.subckt idac4 IREF IOUT B0 B1 B2 B3 VDD VSS` with named parameters
`wu=1u lu=8u wc=1u lc=0.5u kcb=1 wsw=0.5u lsw=0.13u wpb=1u lpb=4u wpl=0.3u wnl=1u wpi=0.6u
wni=0.3u wph=2u wnh=0.15u lg=0.13u`. 57 transistors, all X-calls to `sg13_lv_nmos` /
`sg13_lv_pmos`; no ideal element inside the cell.

| pin | direction | what |
|---|---|---|
| IREF | in | I_LSB sourced into it by the reference (cells/ref_dvbe); drain = gate of the unit reference diode MR. V(IREF) = 0.30..0.43 V over corners, -40..125 C, 0.42..0.86 uA (table 1): the reference must source into up to 0.43 V |
| IOUT | out | sinks code x I_LSB out of the core's IBIAS pin (PMOS diode at VDD); accurate (within 0.51 %) for V(IOUT) from 0.45 V up |
| B0..B3 | in | 0 / 1.2 V CMOS bits, code = B0 + 2 B1 + 4 B2 + 8 B3; each drives 3 small inverter gates |
| VDD, VSS | supply | 1.2 V, 0 |

## Architecture and why

- **Current steering.** 15 unit sinks (gate IREF) in groups of 1/2/4/8, always on; a per-bit
  NMOS differential pair sends the group current to IOUT (MSi) or dumps it into VDD (MDi).
  The units never leave saturation and no gate node is recharged at a code change, so a change
  settles in ~1-2 ns and the gate node IREF (0.1 pF of unit gates) does not move. A switched-gate
  (unit on/off) DAC would have to recharge the unit gates from I_LSB = 0.6 uA: microseconds and
  a code-dependent glitch. The cost is that the dumped current is drawn from VDD (table 4):
  DAC + load together take a constant 17 I_LSB at every code.
- **Unit = reference = `sg13_lv_nmos w=1u l=8u`** (not the suggested 2u/4u): same area
  (8 um^2) but W/L = 1/8 instead of 1/2 puts the unit deeper in moderate inversion: gm/I = 10.6 /V
  instead of 17.3 /V, so 1.65x less current mismatch for the same area (Pelgrom below).
  Cost: VGS = 0.37 V instead of 0.28 V (tt, 27 C) and Vdsat 0.18 V: both fit (compliance below).
- **Cascode per group (MC0..MC3, gate VC)** - measured first without it: even at L = 8 um the
  PSP unit has an Early voltage of only ~6 V (Id rises 6.2 % from Vds 0.4 to 0.75 V), which gave
  a **+5.7 % gain error** (reference diode at Vds = VGS = 0.37 V, sinks at ~0.75 V) and a
  **-3.8 % drop of I0 from V(IOUT) = 0.75 to 0.45 V** (tt, 27 C; Rout 0.83 Mohm at code 15).
  With the cascodes the sink drains sit at VGS(unit), the reference diode's own Vds: gain error
  now -0.23..+0.46 %, and I0 moves by at most 0.51 % over 0.45..0.85 V.
- **Cascode bias from IREF alone:** MNB (a unit) copies I_LSB into the PMOS diode MPB1; MPB2
  returns it into a stack of a cascode replica MCB (diode, same finger and current density as
  a cascode) over a unit diode MBB, so VC = VGS(unit) + VGS(cascode) and every sink drain sits at
  V(YB) = VGS(unit) (+4 mV measured: MNB sees a larger Vds than MR). It tracks corner and
  temperature by construction. Cost 2 I_LSB (1.26 uA at tt 27 C). No start-up issue: every
  branch is a mirror of IREF (no self-biased loop). `kcb > 1` lowers the sink Vds below V(IREF)
  if more compliance is wanted (at some gain error).
- **Switches `w = 2^i x 0.5u`, `l = 0.13u`, 2^i fingers:** same current density in every bit,
  so every cascode and every switch sits at the same VGS (fingers keep the narrow-width VT
  identical: with single wide devices the bit-3 sinks sat 30 mV higher than bit 0). Minimum L and
  small width keep the gate-drain feedthrough charge small; the on switch needs only
  Ron x I << the cascode's margin (at V(IOUT) = 0.45 V: Vov ~ 1.2 - 0.45 - 0.45 = 0.3 V,
  Ron ~ 2.5 kohm per unit pair, 1.5 mV drop). The off switch has VGS = 0 - V(Ti) < -0.3 V:
  leakage at code 0 is <= 76 pA (ff, 125 C).
- **Make-before-break drivers (own transistors, 3 inverters per bit).** First version: MSi gate
  = Bi directly and MDi gate = one inverter. Because the tail Ti sits at ~0.66-0.8 V a switch
  conducts only for a gate above ~1 V, so during a 1 ns edge both switches were off for ~0.4 ns,
  the tail T3 collapsed from 0.69 to 0.47 V and recharged from IOUT: **I(IOUT) dipped to 0.17 uA
  and spiked to 12 uA, 1 % settling 1.75-2.1 ns, glitch lobes +1.6/-3.1 fC** (tt 27 C, 7 -> 8),
  and VC kicked by 70 mV. Now the output switch is driven from a low-threshold inverter
  (wpl/wnl = 0.3u/1u, V_M 0.46-0.57 V) plus a buffer, and the dump switch from a high-threshold
  inverter (wph/wnh = 2u/0.15u, V_M 0.63-0.75 V): for V_M,low < B < V_M,high both gates are high,
  so the tail never floats. The window is >= 0.13 V at every corner and temperature
  (thresholds move together with the n/p skew). Result in table 3.

## Hand analysis

**Kit A_VT.** The mismatch model draws per device delvto with sigma = 3.9 mV um / sqrt(W L)
and factuo with 0.5 % um / sqrt(W L) (`sg13g2_moslv_mismatch.lib`). A 100-run MC of one
diode-connected device at 0.6 uA (`mos_tt_mismatch`, setseed 1..100) gave sigma(VGS) = 1.28 mV
(2u/4u), 1.40 mV (1u/8u), 3.94 mV (1u/1u), i.e. **A_VT = 3.6..4.0 mV um per device (5.5 mV um for
a pair)**; sigma(Id)/Id at fixed VGS for 1u/8u = 1.40 %.

**Pelgrom sizing.** sigma_u = sigma(I)/I of one unit = (gm/I) A_VT / sqrt(W L) (+ the beta term,
0.18 %, negligible). The worst DNL is at 7 -> 8: DNL = (I_bit3 - I_bit0..2) / LSB - 1 with
8 + 7 independent units, sigma(DNL_7->8) = sqrt(15) sigma_u. 3 sigma <= 0.5 LSB needs
sigma_u <= 4.3 %. Endpoint INL peaks at mid scale with sigma = sqrt(k (15 - k) / 15) sigma_u =
1.93 sigma_u (k = 7, 8).

| unit | W L (um^2) | gm/I at 0.6 uA (1/V) | sigma_VT (mV) | sigma_u (%) | 3 sigma DNL 7->8 (LSB) | VGS (V) | Vdsat (V) |
|---|---|---|---|---|---|---|---|
| 2u/4u (suggested) | 8 | 17.3 | 1.38 | 2.4 | 0.28 | 0.277 | 0.13 |
| **1u/8u (chosen)** | 8 | 10.6 | 1.38 | 1.47 | 0.17 | 0.368 | 0.18 |
| 0.5u/8u | 4 | 7.9 | 1.95 | 1.55 | 0.18 | 0.441 | 0.23 |

1u/8u keeps a 3x margin on the single-code 3 sigma, which the worst-over-15-codes statistic and
the cold, low-current corner (higher gm/I) eat into (table 2b: 0.21 LSB at ff, -40 C, 0.42 uA).
Rule: keep W L >= 8 um^2 and W/L <= 1/8. Measured sigma_u (sigma of DNL 0->1 at tt 27 C) = 1.40 %,
sigma(DNL 7->8) = 5.5 % (hand 5.7 %), sigma(INL) mid-scale 3.0 % (hand 2.8 %).

**Compliance.** Sink drain = V(YB) = VGS(unit) = 0.30..0.43 V. The cascode needs ~4 Ut ~ 0.1 V
(weak inversion, gm/I ~ 25 /V), the on switch in triode adds ~2 mV: I0 holds while
V(IOUT) >= VGS(unit) + 0.1 V, i.e. <= 0.53 V in the worst corner; below that the cascode enters
triode gradually. Measured: at 0.45 V I0 is 0.21..0.51 % low, and 1 % low only at
V(IOUT) = 0.33..0.40 V (table 2). The core's IBIAS sits at 0.69..0.87 V (table 1, PMOS diode).

**Output resistance.** Without cascode: 15 units of VA ~ 6 V: ro = 6 V / 9 uA = 0.67 Mohm
(measured 0.83 Mohm over 0.45..0.75 V). With the cascode (gm_c ro_c ~ 100):
Rout = 23..187 Mohm over 0.75..0.85 V and 4.6..23 Mohm over 0.45..0.75 V (cascode near its edge
at the low end), table 2.

**Switch sizing.** See architecture: the constraint is Ron x 2^i I_LSB << 0.1 V at
V(IOUT) = 0.45 V (met by 1000x) against feedthrough charge Cgd x 1.2 V (~0.2 fC per unit pair):
the smallest sensible device, scaled with the weight.

## Measurements

Design-time benches (scripts not kept; the project's `dac` bench re-measures the transfer at
every named corner and temperature on the top cell with the real reference and the core as load,
and its mismatch Monte Carlo with `-n 60` with the top cell's own draws per seed, the reference
and this DAC simulated apart (the reference's current per seed and the core's bias voltage per
code as bench sources; `-split 0` runs the whole top, the same I0 within 1e-4):
`make dac dac-mc`, tests `dac_transfer_corners` and `dac_mismatch_against_pelgrom`): ngspice 45, one thread per run, PDK ihp-sg13g2,
cornerMOSlv.lib. IREF fed by an ideal bench current; VDD = 1.2 V; bits by ideal sources.
Loads: (bench) IOUT held at 0.75 V by a voltage source; (diode) IOUT into `sg13_lv_pmos w=20u
l=1u ng=4` diode at VDD, current through a 0 V source. Gain error = I0(15) / (15 I_LSB) - 1 (the
endpoint gain error (I0(15) - I0(0)) / (15 I_LSB) - 1 is the same to 0.001 %: I0(0) <= 76 pA).
DNL / INL in LSB; endpoint (LSB = (I15 - I0)/15) and best-fit (least squares line).

### 1. DC transfer, codes 0..15, five corners, three temperatures (table 1)

All 50 transfers monotonic. Gain error -0.23..+0.46 %; max |DNL| 0.0003 LSB, max |INL| 0.0010
(endpoint) / 0.0007 (best-fit) LSB: nominally the DAC is exact, accuracy is set by mismatch.

| corner | T (C) | I_LSB | gain error, bench 0.75 V (%) | max abs DNL | max abs INL ep / bf | gain error, PMOS diode (%) | max abs DNL | max abs INL ep / bf | V(IOUT) code 15, diode (V) | V(IREF) (V) | monotonic |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 0.42uA | +0.07 | 0.0000 | 0.0000 / 0.0000 | +0.07 | 0.0001 | 0.0002 / 0.0002 | 0.758 | 0.358 | yes |
| tt | -40 | 0.6uA | -0.03 | 0.0000 | 0.0000 / 0.0000 | -0.03 | 0.0001 | 0.0002 / 0.0002 | 0.739 | 0.383 | yes |
| tt | 27 | 0.6uA | +0.07 | 0.0000 | 0.0000 / 0.0000 | +0.07 | 0.0001 | 0.0004 / 0.0003 | 0.765 | 0.368 | yes |
| tt | 125 | 0.6uA | +0.24 | 0.0000 | 0.0000 / 0.0000 | +0.26 | 0.0002 | 0.0005 / 0.0004 | 0.822 | 0.343 | yes |
| tt | 125 | 0.86uA | +0.07 | 0.0000 | 0.0000 / 0.0000 | +0.08 | 0.0002 | 0.0006 / 0.0004 | 0.792 | 0.391 | yes |
| ss | -40 | 0.42uA | -0.15 | 0.0000 | 0.0000 / 0.0000 | -0.15 | 0.0001 | 0.0002 / 0.0002 | 0.712 | 0.397 | yes |
| ss | -40 | 0.6uA | -0.23 | 0.0000 | 0.0000 / 0.0000 | -0.23 | 0.0001 | 0.0002 / 0.0002 | 0.693 | 0.422 | yes |
| ss | 27 | 0.6uA | -0.14 | 0.0000 | 0.0000 / 0.0000 | -0.14 | 0.0001 | 0.0003 / 0.0002 | 0.718 | 0.407 | yes |
| ss | 125 | 0.6uA | +0.04 | 0.0000 | 0.0000 / 0.0000 | +0.04 | 0.0002 | 0.0005 / 0.0004 | 0.773 | 0.383 | yes |
| ss | 125 | 0.86uA | -0.10 | 0.0001 | 0.0000 / 0.0000 | -0.11 | 0.0002 | 0.0006 / 0.0004 | 0.743 | 0.432 | yes |
| ff | -40 | 0.42uA | +0.29 | 0.0000 | 0.0000 / 0.0000 | +0.30 | 0.0001 | 0.0002 / 0.0001 | 0.806 | 0.320 | yes |
| ff | -40 | 0.6uA | +0.17 | 0.0000 | 0.0000 / 0.0000 | +0.17 | 0.0001 | 0.0002 / 0.0002 | 0.787 | 0.344 | yes |
| ff | 27 | 0.6uA | +0.25 | 0.0000 | 0.0000 / 0.0000 | +0.27 | 0.0001 | 0.0003 / 0.0002 | 0.814 | 0.329 | yes |
| ff | 125 | 0.6uA | +0.41 | 0.0000 | 0.0000 / 0.0000 | +0.46 | 0.0001 | 0.0005 / 0.0003 | 0.872 | 0.304 | yes |
| ff | 125 | 0.86uA | +0.20 | 0.0001 | 0.0001 / 0.0001 | +0.23 | 0.0002 | 0.0006 / 0.0004 | 0.842 | 0.351 | yes |
| sf | -40 | 0.42uA | -0.01 | 0.0000 | 0.0000 / 0.0000 | -0.01 | 0.0001 | 0.0002 / 0.0002 | 0.782 | 0.377 | yes |
| sf | -40 | 0.6uA | -0.10 | 0.0000 | 0.0000 / 0.0000 | -0.10 | 0.0001 | 0.0002 / 0.0002 | 0.763 | 0.402 | yes |
| sf | 27 | 0.6uA | -0.01 | 0.0000 | 0.0000 / 0.0000 | -0.00 | 0.0001 | 0.0003 / 0.0002 | 0.789 | 0.388 | yes |
| sf | 125 | 0.6uA | +0.17 | 0.0000 | 0.0000 / 0.0000 | +0.19 | 0.0002 | 0.0004 / 0.0003 | 0.847 | 0.363 | yes |
| sf | 125 | 0.86uA | +0.01 | 0.0001 | 0.0000 / 0.0000 | +0.02 | 0.0002 | 0.0005 / 0.0003 | 0.817 | 0.411 | yes |
| fs | -40 | 0.42uA | +0.16 | 0.0000 | 0.0000 / 0.0000 | +0.15 | 0.0001 | 0.0003 / 0.0002 | 0.735 | 0.339 | yes |
| fs | -40 | 0.6uA | +0.04 | 0.0000 | 0.0000 / 0.0000 | +0.04 | 0.0001 | 0.0004 / 0.0002 | 0.716 | 0.364 | yes |
| fs | 27 | 0.6uA | +0.14 | 0.0000 | 0.0000 / 0.0000 | +0.14 | 0.0002 | 0.0006 / 0.0004 | 0.741 | 0.349 | yes |
| fs | 125 | 0.6uA | +0.30 | 0.0000 | 0.0000 / 0.0000 | +0.32 | 0.0002 | 0.0008 / 0.0005 | 0.798 | 0.324 | yes |
| fs | 125 | 0.86uA | +0.12 | 0.0001 | 0.0001 / 0.0001 | +0.12 | 0.0003 | 0.0010 / 0.0007 | 0.767 | 0.371 | yes |

Compliance: code 15, V(IOUT) swept by the bench source (table 2; I0 change relative to 0.75 V).

| corner | T (C) | I_LSB | I0 code 15 at 0.75 V (uA) | change at 0.45 V (%) | change at 0.85 V (%) | V(IOUT) where I0 is 1 % low (V) | Rout 0.45..0.75 V (Mohm) | Rout 0.75..0.85 V (Mohm) |
|---|---|---|---|---|---|---|---|---|
| tt | -40 | 0.42uA | 6.3047 | -0.245 | 0.010 | 0.35 | 19.4 | 166 |
| tt | 27 | 0.6uA | 9.0062 | -0.268 | 0.011 | 0.36 | 12.4 | 98 |
| tt | 125 | 0.86uA | 12.9088 | -0.390 | 0.018 | 0.38 | 6.0 | 42 |
| ss | -40 | 0.42uA | 6.2905 | -0.209 | 0.009 | 0.38 | 22.9 | 187 |
| ss | 27 | 0.6uA | 8.9878 | -0.289 | 0.010 | 0.39 | 11.6 | 117 |
| ss | 125 | 0.86uA | 12.8864 | -0.507 | 0.012 | 0.40 | 4.6 | 64 |
| ff | -40 | 0.42uA | 6.3186 | -0.291 | 0.011 | 0.33 | 16.3 | 139 |
| ff | 27 | 0.6uA | 9.0227 | -0.289 | 0.018 | 0.33 | 11.5 | 63 |
| ff | 125 | 0.86uA | 12.9262 | -0.336 | 0.033 | 0.36 | 6.9 | 23 |
| sf | -40 | 0.42uA | 6.2994 | -0.222 | 0.009 | 0.37 | 21.5 | 176 |
| sf | 27 | 0.6uA | 8.9994 | -0.270 | 0.010 | 0.37 | 12.3 | 109 |
| sf | 125 | 0.86uA | 12.9009 | -0.445 | 0.014 | 0.39 | 5.2 | 55 |
| fs | -40 | 0.42uA | 6.3098 | -0.269 | 0.010 | 0.34 | 17.7 | 160 |
| fs | 27 | 0.6uA | 9.0124 | -0.277 | 0.013 | 0.35 | 12.0 | 84 |
| fs | 125 | 0.86uA | 12.9152 | -0.354 | 0.024 | 0.37 | 6.6 | 32 |
| tt | -40 | 0.6uA | 8.9974 | -0.222 | 0.009 | 0.37 | 15.0 | 129 |
| tt | 125 | 0.6uA | 9.0218 | -0.332 | 0.023 | 0.35 | 10.0 | 48 |
| ss | -40 | 0.6uA | 8.9796 | -0.268 | 0.008 | 0.40 | 12.5 | 148 |
| ss | 125 | 0.6uA | 9.0037 | -0.347 | 0.014 | 0.37 | 9.6 | 79 |
| ff | -40 | 0.6uA | 9.0151 | -0.255 | 0.010 | 0.34 | 13.0 | 111 |
| ff | 125 | 0.6uA | 9.0370 | -0.334 | 0.042 | 0.33 | 9.9 | 26 |
| sf | -40 | 0.6uA | 8.9909 | -0.227 | 0.008 | 0.38 | 14.7 | 138 |
| sf | 125 | 0.6uA | 9.0152 | -0.337 | 0.017 | 0.36 | 9.9 | 65 |
| fs | -40 | 0.6uA | 9.0040 | -0.236 | 0.009 | 0.35 | 14.1 | 124 |
| fs | 125 | 0.6uA | 9.0273 | -0.331 | 0.031 | 0.34 | 10.0 | 36 |

### 2. Mismatch Monte Carlo (table 2b)

60 runs, `setseed 1..60` then `reset` per run (deterministic; the draw was checked to stay fixed
through the 16 operating points of a run and to repeat for a repeated seed), all 16 codes per
run; every device (units, reference, cascodes, bias, switches, drivers) draws its own offset.
"worst" = max over codes of |DNL| (or |INL|) within one run; its distribution over the 60 runs:

| section, T, I_LSB, load | monotonic | worst DNL mean / sigma / mean+3 sigma / max | worst INL ep mean / sigma / mean+3 sigma / max | worst INL bf mean+3 sigma | sigma(DNL 7->8), 3 sigma | gain error sigma (%) |
|---|---|---|---|---|---|---|
| mos_tt_mismatch, 27 C, 0.6uA, bench 0.75 V | 60/60 | 0.052 / 0.032 / **0.147** / 0.143 | 0.033 / 0.019 / **0.090** / 0.077 | 0.084 | 0.0551, 0.165 | 1.52 |
| mos_tt_mismatch, 27 C, 0.6uA, PMOS diode | 60/60 | 0.052 / 0.032 / **0.147** / 0.143 | 0.033 / 0.019 / **0.090** / 0.077 | 0.085 | 0.0551, 0.165 | 1.52 |
| mos_ff_mismatch, -40 C, 0.42uA, bench 0.75 V | 60/60 | 0.072 / 0.045 / **0.206** / 0.195 | 0.046 / 0.027 / **0.126** / 0.107 | 0.119 | 0.0757, 0.227 | 2.13 |
| mos_ss_mismatch, 125 C, 0.86uA, bench 0.75 V | 60/60 | 0.036 / 0.021 / **0.100** / 0.100 | 0.023 / 0.013 / **0.061** / 0.054 | 0.057 | 0.0389, 0.117 | 1.04 |
| mos_fs_mismatch, 125 C, 0.86uA, bench 0.75 V | 60/60 | 0.036 / 0.021 / **0.100** / 0.100 | 0.023 / 0.013 / **0.061** / 0.054 | 0.057 | 0.0388, 0.117 | 1.05 |

Requirement DNL, INL <= 0.5 LSB at 3 sigma: met with margin. At the nominal point (tt, 27 C,
0.6 uA) worst DNL mean + 3 sigma = 0.15 LSB, worst INL 0.09 LSB; the hardest point (ff, -40 C,
0.42 uA: highest gm/I) 0.21 / 0.13 LSB. The full-scale gain error sigma (1.0..2.1 %) is the
reference diode's own mismatch (one unit against the mean of 15): it scales I0 at every code
and does not count in DNL/INL; it adds to the reference's own process spread.

### 3. Transient, code 7 -> 8 (t = 100 ns) and 8 -> 7 (t = 600 ns), 1 ns bit edges (table 3)

All four bits switch together (B0..B2 one way, B3 the other), IOUT into the PMOS diode. Settling:
last time |I(IOUT) - final| exceeds 1 % (0.1 %) of the final value, counted from the start of the
edge. Glitch charge: integral of I(IOUT) minus an ideal step at mid-edge over the 500 ns that
follow (net), and its positive / negative lobes. Step 5 ps, reltol 1e-5.

| corner | T (C) | I_LSB | step | I(IOUT) before -> after (uA) | settle 1 % (ns) | settle 0.1 % (ns) | glitch charge net (fC) | +/- lobes (fC) | V(IOUT) before -> after (V) | V(IOUT) within 1 mV (ns) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 0.6uA | 7->8 | 4.2032 -> 4.8036 | 1.29 | 3.53 | -0.73 | +2.29 / -3.02 | 0.8084 -> 0.8015 | 3.1 |
| tt | 27 | 0.6uA | 8->7 | 4.8036 -> 4.2032 | 1.19 | 3.15 | -0.47 | +2.28 / -2.75 | 0.8015 -> 0.8084 | 2.5 |
| ss | -40 | 0.42uA | 7->8 | 2.9355 -> 3.3549 | 1.61 | 3.31 | -0.65 | +2.15 / -2.80 | 0.7444 -> 0.7392 | 3.0 |
| ss | -40 | 0.42uA | 8->7 | 3.3549 -> 2.9355 | 1.51 | 3.25 | -0.41 | +2.14 / -2.55 | 0.7392 -> 0.7444 | 2.1 |
| ff | 125 | 0.86uA | 7->8 | 6.0347 -> 6.8967 | 1.07 | 2.89 | -0.69 | +2.73 / -3.42 | 0.9020 -> 0.8925 | 3.0 |
| ff | 125 | 0.86uA | 8->7 | 6.8967 -> 6.0347 | 1.09 | 3.35 | -0.40 | +2.74 / -3.14 | 0.8925 -> 0.9020 | 3.3 |
| fs | -40 | 0.42uA | 7->8 | 2.9446 -> 3.3653 | 1.47 | 3.47 | -0.47 | +2.29 / -2.77 | 0.7673 -> 0.7621 | 2.6 |
| fs | -40 | 0.42uA | 8->7 | 3.3653 -> 2.9446 | 1.36 | 3.58 | -0.27 | +2.22 / -2.49 | 0.7621 -> 0.7673 | 2.7 |
| sf | 125 | 0.86uA | 7->8 | 6.0215 -> 6.8816 | 1.12 | 3.30 | -1.08 | +2.31 / -3.39 | 0.8771 -> 0.8676 | 3.4 |
| sf | 125 | 0.86uA | 8->7 | 6.8816 -> 6.0215 | 1.09 | 2.87 | -0.71 | +2.37 / -3.07 | 0.8676 -> 0.8771 | 2.7 |
| tt | -40 | 0.42uA | 7->8 | 2.9423 -> 3.3626 | 1.56 | 3.88 | -0.61 | +2.15 / -2.75 | 0.7904 -> 0.7852 | 3.0 |
| tt | -40 | 0.42uA | 8->7 | 3.3626 -> 2.9423 | 1.43 | 3.13 | -0.42 | +2.15 / -2.57 | 0.7852 -> 0.7904 | 2.1 |
| tt | 125 | 0.86uA | 7->8 | 6.0252 -> 6.8859 | 1.05 | 3.35 | -0.79 | +2.57 / -3.35 | 0.8520 -> 0.8424 | 3.1 |
| tt | 125 | 0.86uA | 8->7 | 6.8859 -> 6.0252 | 1.05 | 3.43 | -0.41 | +2.57 / -2.98 | 0.8424 -> 0.8520 | 3.2 |

The lobes are gate feedthrough of the sharp driver edges (a +/-20..27 uA spike of < 0.1 ns when
BS3 rises and BS0..2 fall, 0.16 ns apart); the rising and falling bits' charges cancel to a net
-0.3..-1.1 fC, i.e. 0.5..1.8 LSB x ns. The bias node VC is kicked by 28..39 mV and recovers with
the current (0.1 % in < 4 ns). The core's own IBIAS node (PMOS diode) follows in ~3 ns (V(IOUT)
within 1 mV).

### 4. The DAC's own supply current (table 4, bench load at 0.75 V)

I(VDD) of the cell = dumped current (15 - code) x I_LSB + cascode bias 2 I_LSB (+ driver leakage;
IREF itself is the reference's current, not counted). Code 0: 17.1 I_LSB; code 15: 2.1 I_LSB. The
current into IOUT comes from the core's PMOS diode, so DAC + core take 17 I_LSB from VDD at any
code. The drivers draw no static current (bits at the rails).

| corner | T (C) | I_LSB | I(VDD) code 0 (uA) | I(VDD) code 15 (uA) |
|---|---|---|---|---|
| tt | -40 | 0.42uA | 7.21 | 0.901 |
| tt | -40 | 0.6uA | 10.26 | 1.260 |
| tt | 27 | 0.6uA | 10.27 | 1.259 |
| tt | 125 | 0.6uA | 10.30 | 1.286 |
| tt | 125 | 0.86uA | 14.70 | 1.794 |
| ss | -40 | 0.42uA | 7.17 | 0.880 |
| ss | -40 | 0.6uA | 10.21 | 1.233 |
| ss | 27 | 0.6uA | 10.23 | 1.235 |
| ss | 125 | 0.6uA | 10.25 | 1.245 |
| ss | 125 | 0.86uA | 14.64 | 1.746 |
| ff | -40 | 0.42uA | 7.24 | 0.923 |
| ff | -40 | 0.6uA | 10.31 | 1.288 |
| ff | 27 | 0.6uA | 10.31 | 1.287 |
| ff | 125 | 0.6uA | 10.40 | 1.410 |
| ff | 125 | 0.86uA | 14.80 | 1.924 |
| sf | -40 | 0.42uA | 7.20 | 0.901 |
| sf | -40 | 0.6uA | 10.25 | 1.259 |
| sf | 27 | 0.6uA | 10.26 | 1.260 |
| sf | 125 | 0.6uA | 10.30 | 1.314 |
| sf | 125 | 0.86uA | 14.69 | 1.822 |
| fs | -40 | 0.42uA | 7.21 | 0.902 |
| fs | -40 | 0.6uA | 10.27 | 1.261 |
| fs | 27 | 0.6uA | 10.28 | 1.260 |
| fs | 125 | 0.6uA | 10.31 | 1.274 |
| fs | 125 | 0.86uA | 14.71 | 1.782 |

## Open points
- Not simulated: the core's real IBIAS load (its mirror gates M14/M15/M27 add capacitance to
  the PMOS diode; settling of the core's bias is then the core's time constant, not the DAC's),
  the reference cell driving IREF (here an ideal current), layout (common-centroid of the 16 units
  plus dummies, the units' drains/gates are all that matters for matching), process + mismatch
  together (the kit has no combined section).
- The full-scale error from the reference diode mismatch (sigma 1.5 % at tt 27 C) is not
  trimmed; if the core's R12 law needs better, grow the reference diode area (or use several
  units in parallel for MR and scale IREF).
- V(IREF) up to 0.43 V (ss, 125 C, 0.86 uA): the reference's output must keep its own headroom at
  that voltage.
