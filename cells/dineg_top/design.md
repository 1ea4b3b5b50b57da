# dineg_top: the negative resistor with its bias

`cells/dineg_top/dineg_top.spice`: `.subckt dineg_top V1 V2 VDD VSS B0 B1 B2 B3`. The blocks:

| instance | block | what it does |
|---|---|---|
| XCORE | `negres_core` | the quad: R12 = −(8·K·I0)^−1/2 between V1 and V2, I0 drawn out of its IBIAS pin through its own PMOS bias diode (`cells/negres_core/design.md`) |
| XREF | `ref_dvbe` | the npn13G2 ΔVbe reference: sources I_LSB(T) = 0.6 µA·(1.2·PTAT − 0.2·CTAT) into IREF (`cells/ref_dvbe/design.md`) |
| XDAC | `idac4` | the current-steering DAC: its reference unit takes I_LSB at IREF, its 1/2/4/8 units sink code·I_LSB out of the core's IBIAS (`cells/idac4/design.md`) |
| XCDEC | `cap_cmim` | VDD decoupling, 2 × 25 × 25 µm |

The numbers below are from the flow's benches on the top cell (`make`, the datasheet); the hand
estimates beside them say what they should be.

## 1. Interface

- **V1, V2**: the negative resistor. The user's circuit holds their common mode at mid-rail; the
  cell has no common-mode path.
- **B0..B3**: the code, 1.2 V CMOS levels (the DAC's own inverters take them: gate load only,
  no static current). code = B0 + 2·B1 + 4·B2 + 8·B3. They are driven by the serial tuning
  register tune_reg (cells/tune_reg/design.md: SDI, SCLK, LOAD, RSTN; reset to code 8), which the
  load, codeswitch and agree -words benches co-simulate in front of them.
- **VDD, VSS**: 1.2 V.

## 2. The bias chain by hand

- **I_LSB and R12.** R12 ∝ I0^−1/2, so an error in I0 moves R12 by half of it. The reference's
  absolute I_LSB follows the rppd sheet corner (R1, R2 are both rppd): the RES corner moves it by
  about −9 % (res_wcs) and +11 % (res_bcs), so R12 moves by about +4.8 % and −5.1 %; the MOS and
  HBT corners move it by under 0.3 %. The DAC adds no gain error of its own (cascoded units: under
  0.5 % over V(IOUT) 0.45..0.85 V).
- **The temperature law.** The reference makes the law the core was drawn for within 0.2 %
  (the temperature bench's `i0_tc`; the Verilog-A bias fit's `fit_law_maxerr` in
  `bias_params.tsv`), so the top's drift is the core's own under the design law.
- **Mismatch.** I_LSB's spread from the reference's offsets and the DAC's reference diode is a
  gain error of the whole transfer (`dac_lsb_sigma`): 8.3 % (σ), so R12 spreads by about 4 % (σ)
  from part to part at every code. The kit draws an npn's mismatch once per instance, whatever its
  m, so the reference's single Q1 against one Q2 instance puts 3.8 mV on the 55 mV ΔVbe
  (`cells/ref_dvbe/design.md` section 8); a resize with 6 + 96 separate npn units gives 2.8 % and
  is drawn (`cells/ref_dvbe/explore/ref_dvbe_mm.spice`), not adopted yet (the solver, section 8). DNL and INL come from the units alone: σ(7 → 8) = √15·σ_unit with
  σ_unit = (gm/ID)·A_VT/√(WL) = 10.6 /V × 3.9 mV·µm / √8 µm = 1.46 %, so 3σ = 0.17 LSB against
  the 0.5 LSB limit (the Monte Carlo: 0.14 LSB, `dac_mismatch_against_pelgrom`).

## 3. Supply

At code 15 the core takes about 8.4·I0 + its mirror currents (76 µA at tt 27 °C), the reference
about 7.2 µA (5.6..9.5 µA over corners and temperature), and the DAC 2·I_LSB for its cascode bias
(1.3 µA; at code 0 it steers every unit to VDD: 17·I_LSB). The whole top reads about 85 µA at tt
27 °C; the worst corner (ff, res_bcs, 125 °C: the most I0) is in the datasheet's supply table
against the 150 µA row.

## 4. Decoupling

The DAC's steering glitch is 2..3.4 fC per edge lobe (idac4 design note); on 1.9 pF that is under
2 mV on VDD even with no other capacitance on the rail. The capacitor sits between Metal5 and
TopMetal1 and costs no area under it.

## 5. What the top does not meet yet (numbers in the datasheet and OPEN FIGURES)

- **THD at ss (res_wcs) −40 °C.** The quad's THD at 250 mVpp goes as (v/Vov0)², Vov0 = √(2·I0/K):
  coldest (K largest) and with the smallest I0 is the worst point. The core under an ideal
  I_LSB of 0.6 µA read at most 0.96 % there; the real reference at res_wcs gives 9 % less I0, so
  Vov0 falls by 4.7 % and the THD rises by about 10 %, over the 1 % row. A trim of the reference
  (R1 and R2 in steps) would take the rppd corner out of I_LSB; so would a resistor with a tighter
  corner spread. Raising I_LSB at every corner instead trades this row against the tuning ratio
  at 125 °C, which is short already.
- **Tuning ratio at ss and sf, 125 °C.** The core's headroom at code 15 hot (issue 6, hand.md):
  unchanged by the bias chain, a little better at ss (res_wcs gives less I0).
- **Start-up 2.3..3.7 µs against the 2 µs stretch row.** Both loops settle with a time constant of
  about 0.5 µs after the start-up circuit fires near the end of the 1 µs ramp; 1 % takes about 4.6
  of them. Twice the loop bandwidth (more OTA current, within the reference's 10 µA budget only by
  taking it from the bias branch, or a lead-lag compensation of the CTAT loop) would meet it; the
  mismatch resize above slows it further (3.9..5.2 µs).
- **Code 0 is not off.** The DAC gives no current at code 0 (76 pA), and the core's composites
  still conduct (issue 6's note): a floor current in the DAC, or a pull-down at the core's sink
  gates, is for the user to decide. The register does not lean on code 0: it resets to code 8,
  and its design note says why a designer should not take code 0 for "off" (through the serial
  load its residual conductance is still far from settled microseconds after the load).
