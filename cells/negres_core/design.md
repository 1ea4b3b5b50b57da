# negres_core — design note

Ercan's self-cascode floating negative resistor ("A linear current-controlled floating negative resistor", Informacije MIDEM 2013),
redrawn for IHP SG13G2 `sg13_lv_nmos`/`sg13_lv_pmos` on one 1.2 V supply with the common mode at
0.6 V, as a **threshold-cancelling quad** (issue 6). Schematic: `negres_core.spice` (also the LVS
source, expanded by `tcl/netlist.tcl`). Why this topology and not the Release 1 tail-biased pairs:
`explore.md` (the design study); the Release 1 reading that started it: the top of `hand.md`.

## Topology

Four self-cascode composites, each a wider top device over a bottom device with their gates tied
(top M1–M4, bottom M5–M8; a = (W/L)top/(W/L)bottom = 2, the bottom device in triode), as in the
brief — but their sources do not share a tail current source. They sit on two low-impedance nodes
that follow the inputs:

| composite | gate | source | drain |
|---|---|---|---|
| C1 = M1/M5 | V1 | SB | NA (PMOS diode M9, copied into V1 by M10) |
| C2 = M2/M6 | V1 | SB | **V2** |
| C3 = M3/M7 | V2 | SA | NB (PMOS diode M11, copied into V2 by M12) |
| C4 = M4/M8 | V2 | SA | **V1** |
| CF1 = M16/M17 (follower) | V1 | SA | FA |
| CF2 = M18/M19 (follower) | V2 | SB | FB |

The followers CF1/CF2 are composites of the same size, each held at a fixed current I0, so
SA = V1 − VGS0 and SB = V2 − VGS0 with VGS0 = VT + Vov0 the gate-source voltage of a composite at
I0. With vd = V1 − V2 every gate-V1 composite (on SB) sees VGS0 + vd and every gate-V2 composite
(on SA) sees VGS0 − vd, so in the square law (K = kn·a/(a+1)·W/L of the composite, W/L of the
bottom device):

    I1 = I2 = K/2 (Vov0 + vd)² ,   I3 = I4 = K/2 (Vov0 − vd)² ,   Vov0 = √(2 I0 / K)
    i1 = I4 − I1 = −2 K Vov0 vd ,   i2 = I2 − I3 = +2 K Vov0 vd .

The squares cancel: the cell is **exactly linear in the square law for |vd| < Vov0** (a tail pair
is linear only for vd ≪ Vov: HD3 = A²/(32 Vov²)), **i1 = −i2 by construction** (floating, no
common-mode current), and the differential current does not depend on the common mode (SA and SB
follow it). The thresholds cancel too: VT enters I1..I4 only through VGS0, which the followers
set at the same VT.

## R12 law

    R12 = −1/(2 K Vov0) = −[8 K I0]^−1/2 = −[8 kn a/(a+1) (W/L) I0]^−1/2 .

Against Ercan's eq. (6), −[kn a/(a+1) (W/L) I0]^−1/2, the quad has √8 the conductance per unit
of I0: each port sees the full vd across gate-source (a tail pair halves it), and two composites
per port change their current.

Sizes: a = 2, bottom 1.0 µm / 1 µm (top 2.0 µm / 1 µm, two fingers of the bottom's width, so
one finger is the unit of the common-centroid layout), kn ≈ 280 µA/V² at L = 1 µm, so
K ≈ 280·(2/3)·1.0 = 187 µA/V². At code 8 (I0 = 4.8 µA at 27 °C): Vov0 = √(2·4.8/187) = 0.23 V and
R12 = −[8·187 µ·4.8 µ]^−1/2 = −11.8 kΩ; hand.md gives the fitted K per corner and temperature, the
simulated R12 and the law's error at every code. Until issue 13 the bottom was 1.2 µm wide
(K 224 µA/V², R12 −11.0 kΩ at tt 27 °C): the narrower composite raises Vov0 by 9.5 % at every
temperature, which is what the THD at −40 °C asked for, and the forward body bias below pays for
the headroom it costs at 125 °C.

Why a = 2 and L = 1 µm. The |Z12| edge is G/(2πC) with C the gate capacitance of three
composites per port; for a fixed K and Vov0, G/C ∝ a/(a+1)² · Vov0/L², so a = 2 buys 39 % of
bandwidth over a = 4 and L = 1 µm keeps the bandwidth above 150 MHz (L = 2 µm gave 50 MHz in the
study). L ≥ 0.3 µm keeps VT on its long-channel plateau (at 0.13 µm it is 0.1 V higher, which
the 0.6 V common mode cannot afford).

## The followers: flipped voltage followers with a level shifter

A plain follower biased by a current sink at SA would carry I0 minus whatever C3 and C4 return into
SA, so its VGS would move with vd and the cancellation would be lost. A flipped voltage follower
fixes the follower's current: the PMOS M14 forces I0 into the follower's drain FA, and the sink
M20 (gate driven from FA) takes the rest, I0 + I3 + I4 = I0 (1 + 2 (1 − vd/Vov0)²), whatever it is.
SA is low: SA = 0.6 V − VGS0 ≈ 0.05…0.15 V, so the sink works in triode, its gate swinging over
the range the current asks.

The window. The follower stays saturated only while FA ≥ SA + Vdsat(CF1) ≈ SA + Vov0, and the PMOS
source only while FA ≤ VDD − |Vdsat(M14)| ≈ 1.0 V. With the sink's gate on FA directly (candidate
`quad_fvf` of the study) FA = VGS(sink): a sink strong enough for the peak current hot (up to
4.4·I0 at 125 °C, code 8) pulls FA below SA + Vov0 at 27 °C in the fast corners and the follower
drops into triode (THD 1.3–1.8 % at ff/fs 27 °C), while a sink weak enough for the fast corners
runs out of gate drive hot. The level shifter M22 (an NMOS follower from FA, biased by M24 from
the diode M26 that M27 feeds with I0) puts FA one VGS above the sink's gate, so FA ≈ 0.6…1.0 V
keeps the follower saturated at every corner while the sink's gate still reaches the drive the
peak current needs.

## Forward body bias: the composites in an isolated p-well (issue 13)

The quad's headroom bind (next section) is VGS0 = VT + Vov0 under V1 = 0.6 V: at the slow-NMOS
corners at 125 °C code 15 asks VGS0 ≈ 0.64–0.67 V of a composite whose source cannot go below the
sink's triode drop. Vov0 cannot give way (it sets the THD at −40 °C, and K·I0 is held over
temperature), the common mode is fixed, and the kit has no lower-threshold device. What is left is
the threshold itself, through the body: the six composites (C1–C4, CF1, CF2) sit in an **isolated
p-well** (nBuLay under an nwell ring on VDD; their bulk is the net VBW), and VBW is held above
their sources SA/SB:

- **The well bias.** M28 (a copy of M13, I0/2) feeds the diode-connected long NMOS MDW (2 × 0.5 µm /
  2.5 µm, gate = drain = VBW): VBW = VGS(MDW at I0/2). It grows with the code and, through the
  law's I0, with temperature, and it is higher at the slow-NMOS corners, which are the ones short
  of headroom; so the forward bias VBW − SA is about 0.25 V at code 8 at −40 °C (tt) and 0.45 V at
  code 8, 0.57 V at code 15 at 125 °C (ss_bcs_bcs). Measured on one composite at ss 125 °C, a
  forward bias of 0.4 / 0.5 V lowers VGS at 14 µA by 66 / 85 mV.
- **The quad is unchanged in kind.** Every composite sees the same well, so the four cross
  composites and the two followers keep one VT and the squares still cancel; the well's own
  movement (SA follows V1 by about 0.9, VBW is held) adds a little body transconductance to each
  composite alike.
- **What it costs.** I0/2 of supply (7 µA at code 15, ff 125 °C); the source junctions forward
  biased by up to 0.57 V hot carry a fraction of a µA into SA/SB, which the sinks return; at
  −40 °C the well bias raises the THD by a few % of itself; at the fast corners hot the
  composites' VDS = VGS0 shrinks with the threshold, which, with the lower K, raises the R12 drift
  at ff from +8.1 % to +9.8 % (ff_wcs_bcs; the diode's length trades it against the ratio at ss
  125 °C, hand.md). The layout needs the nBuLay, an nwell ring and the well's own p+ tie ring
  around rows CF and N1 (layout.tcl, region NI): the cell grows from 30.6 × 73.1 µm to
  35.5 × 76.6 µm.
- **What it bought** (explore.md, attempt 3; attempts.md), on the top at all 45 triples × 3
  temperatures: THD within 1 % everywhere (worst 2.98 % → 0.92 %), the tuning ratio 1.97 → 2.58 at
  its worst (ss_bcs_bcs 125 °C) and 2.16 → 3.65 at ss_typ 125 °C. Left short: ss with the bcs
  resistor corner at 125 °C, where I0 is 11 % higher and code 15 still asks more VGS0 than the
  port leaves.

## Headroom at the 0.6 V common mode, and what it still costs

The bind is still the mid-rail common mode, but it moved. The stack under V1 is now the composite
(VGS0) over the sink's triode drop (SA): V1 = VGS0 + SA = 0.6 V, and the sink in triode needs only
some 50 mV, where the Release 1 tail needed its VDSsat of 0.12 V in saturation.

Holding R12 constant over temperature needs K·I0 constant (I0 ∝ 1/K(T), the I0 law below), so
Vov0 = √(2I0/K) ∝ 1/K grows as the mobility falls: with K(−40 °C)/K(125 °C) ≈ 2.6 the overdrive
at code 8 spans 2.6× over temperature, and code 15 asks √(15/8) more again. Linearity wants a
large Vov0 at −40 °C (|vd| = 125 mV must stay inside Vov0 with margin for the moderate-inversion
rounding of the square law), headroom wants a small VGS0 = VT + Vov0 at 125 °C. The sizes above
put Vov0 at code 8 at about 0.15 V at −40 °C (THD 0.6–0.9 %) and, with the well's forward bias,
leave SA at code 8 at about 0.14 V at 125 °C (tt). At 125 °C and code 15 at the slow-NMOS corners
VGS0 still comes close to 0.6 V: with the bcs resistor corner's 11 % more I0 the followers leave
their window, G stops growing with I0 and the tuning ratio |R12(1)/R12(15)| falls to 2.6 (ss_bcs,
125 °C), while it is about 5 at 27 °C (the low codes run in moderate inversion, where G grows
faster than √I0). hand.md gives the numbers per corner.

## I0 and its temperature law

I_LSB = 0.6 µA at 27 °C, I0 = code × I_LSB × L(T), drawn **out of** IBIAS by the DAC (a PMOS diode
M13 inside; M14, M15, M27 copy it). L(T) = α·PTAT(T) + β·CTAT(T), α + β = 1, the mix an npn13G2
ΔVbe reference with rppd resistors makes (tcl/law.tcl, derivation in ilaw.md); the benches run
every temperature at this law, as the reference of Release 2 will deliver it.

## Supply

Per code: I0 in M13 (through the DAC), I0 in each follower (M14, M15), I0/2 into the
level-shifter diode (M27) and I0/2 in each level shifter, I0/2 into the well-bias diode (M28), and
I0 in each of C1..C4 (the diodes M9, M11 and the copies M10, M12): 9·I0 at balance in the core,
about 130 µA at code 15 at ff 125 °C where the law has raised I0 by 1.43× and the bcs resistor
by 1.11× (plus about 11 µA in the reference and the DAC).

## How the bench holds the common mode

`benches/iv.spice` drives V1 = Vcm + vd/2 and V2 = Vcm − vd/2 from ideal sources about
Vcm = 0.6 V. R12 is the slope of the differential current (i1 − i2)/2 against vd at vd = 0; the
common-mode current i1 + i2 (ideally zero, here the mismatch of the mirrors) returns through the
sources and is reported beside R12.

## Layout sign-off and the extracted view (issue 15)

The layout (`layout.tcl`) is signed off by `make` in these steps; the results stand in the
datasheet's sign-off section:
- `drc`: the kit's full KLayout deck, main, extra and antenna rules (density waits for a finished
  tile), each deck's run held to its section of the result database (`signoff/drc.tcl`).
- `lvs`: the kit's KLayout LVS (W·m, L, pins). It never reads ng, and the kit's Netgen setup deletes
  it, so `devices` holds every MOS to ng·m fingers of w/ng and l (`signoff/devices.tcl`). That
  check found M9–M12 drawn as two 2 µm fingers where the schematic said ng=1: the ABBA row of the
  mirror loads needs an even count, so the schematic now says ng=2 (the same gates; PSP sees two
  fingers' diffusions), and the layout generator refuses an odd count instead of doubling it.
- `centroid` and `guardring`: the matched groups in common centroid with dummies, and every matched
  row of `rings.tsv` (N1, CF, P1, PBa/PBb) inside a closed tie ring of its net (VBW, VDD) and implant
  (`signoff/guardring.py`); deleting the quad's ring passes DRC and LVS and fails this check.
- `pex`: the extracted view (`tcl/extract.tcl`). Magic's extresist keeps no coupling of a net it
  cuts into a resistor network (it adds each to the substrate capacitance of both nets), so the view
  takes Magic's resistor network and devices and puts every capacitance of the same extraction's C
  netlist on it; each net's total is held within 5 % of a plain C extraction (a second run of Magic
  with no resistance extracted) and the couplings within 10 % of that run's .ext (`make pex`: every
  net within 2.0 %, ZA and ZB the farthest at +2.0 %; the couplings to 0.01 %), each of Magic's 21
  warnings is explained (17
  dummies and MB1, MB2, MC1, MC2, whose source and drain are one net: their second diffusion is
  given back), and the view is stamped with its layout. Placing each coupling on its two largest
  node pairs instead of spreading it over every subnode moves the bandwidth by 0.01 % at tt 27 °C
  (tests/test_6_ac_noise.tcl ac_pex_coupling_placement) at a seventh of the simulation time.
- `lef`, `lefcheck`: the LEF abstract held to the GDS (size over every layer, pins INOUT/ANALOG,
  POWER, GROUND, every metal to Metal5 blocked but the pins' own access).

With every coupling kept the extracted |Z12| (`make ac`) is 154.9 MHz at ss 125 °C (the spec row,
≥ 100 MHz), 0.80 of the schematic's at every named corner and temperature, with its peaking 1.2 to
1.6 dB above the schematic's (2.19 dB at most, ff 125 °C). The largest wiring capacitances are on
VSS, VDD, VBW, IBIAS, SA, SB and FA, FB (36 to 95 fF each; the datasheet lists every net); which of
them sets the loss of bandwidth and damping has not been analysed. The view that lost the couplings
gave 171.5 MHz and 0.50 dB at tt 27 °C where this one gives 183.6 MHz and 1.64 dB.
