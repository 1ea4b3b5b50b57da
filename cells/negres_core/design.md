# negres_core — design note

Ercan's self-cascode floating negative resistor (Informacije MIDEM 2013, ../shared/refs/000_*),
redrawn for IHP SG13G2 `sg13_lv_nmos`/`sg13_lv_pmos` on one 1.2 V supply with the common mode at
0.6 V. Schematic: `negres_core.spice` (also the LVS source, expanded by `tcl/netlist.tcl`).

## Topology

Four self-cascode composites, each a wide top device over a narrow bottom device with their gates
tied (top M1–M4, bottom M5–M8; a = (W/L)top/(W/L)bottom > 1, the bottom device in triode), make
two differential pairs:

| pair | composite gate V1 | composite gate V2 | tail |
|---|---|---|---|
| A | C1 = M1/M5, drain to PMOS diode M9 | C4 = M4/M8, drain **V1** | SA, 2·I0 (M14) |
| B | C2 = M2/M6, drain **V2** | C3 = M3/M7, drain to PMOS diode M11 | SB, 2·I0 (M15) |

M10 copies ID1 into V1 and M12 copies ID3 into V2, so

    i1 = ID4 − ID1 ,   i2 = ID2 − ID3 .

For a differential step vd = V1 − V2 both pairs unbalance by ±gm·vd/2, so i1 = −gm·vd and
i2 = +gm·vd: **i1 = −i2 by construction**, a floating element, and no common-mode current flows
whatever the tail currents are (the PMOS loads follow the NMOS currents instead of being set
apart from them). The cell has no common-mode feedback: its common mode is held by the circuit it
is dropped into (an LC tank's centre tap, a biased filter node), as any floating resistor's is.
M13 is the bias diode: I0 flows into IBIAS; M14 and M15 (twice M13) give 2·I0 to each tail.

## R12 law

With the composite as one square-law device of K = kn·a/(a+1)·(W/L) (W/L of the bottom device),
each composite carries I0 at balance and gm = √(2·K·I0), so

    R12 = −1/gm = −[2·kn·a/(a+1)·(W/L)·I0]^−1/2 .

This is Ercan's eq. (6) with the factor 2 of ID = K/2·Vov² kept (his eq. (3) drops it); in his
one-pair drawing the two 2s cancel differently, in ours the two pairs add.

Sizes: a = 4, W/L (bottom) = 1.5 µm / 1 µm, so top 6 µm / 1 µm (2 fingers). kn ≈ 300 µA/V²
(measured: d√ID/dVGS of a 2 µm/0.5 µm…2 µm/2 µm device at 0.6 V drain), so
K = 300·0.8·1.5 = 360 µA/V². Against ngspice at code 8 (tt, 27 °C): ID1 = 10.2 µA (op), R12 =
−11.85 kΩ, so gm = 84.4 µS and K = gm²/(2·ID1) = 349 µA/V²: 3 % from the hand value.

L = 1 µm everywhere: at L = 0.13 µm the threshold is 0.1 V higher (kit note), which the 0.6 V
common mode cannot afford, and long devices match better.

## Headroom: VTHP + 4·VDSsat, and the real bind at 0.6 V

Ercan's condition (8): VDD ≥ VTHP + 4·VDSsat, for the PMOS diode, the two devices of a
composite and the tail in series. From the op point at code 8 (tt): VTHP = 0.35 V, and the
drops actually needed are M9 0.14 V (its overdrive), M1 0.14 V, M5 0.14 V (in triode, only its
VDS counts) and M14 0.12 V, so 0.35 + 0.54 ≈ 0.9 V < 1.2 V. The supply is not the bind.

The bind is the mid-rail common mode: V1 = VGS(composite) + VDS(tail) = 0.6 V, so the tail gets
0.6 − VGS. At code 8 VGS = 0.49 V and the tail sits at VDS = 0.106 V against VDSsat = 0.12 V; at
code 15 VDS = 0.06 V and the tail is in triode: it passes 30 µA of the 45 µA asked (I0 is
compressed by about 1/3 at the top code). R12 still falls monotonically with the code and the
tuning ratio holds (3.86 at tt, 3.62 at ss), but the top codes buy less than √code.

The same 0.6 V caps linearity: for a square-law pair HD3 ≈ A²/(32·Vov²), so THD ≤ 1 % at
A = 125 mV needs Vov ≈ 0.22 V, while the headroom leaves VGS ≤ 0.6 − 0.1 = 0.5 V, i.e.
Vov ≤ 0.2 V at VT ≈ 0.28–0.30 V. The sizes above sit on that edge (transient THD about 0.9 % at
code 8, tt, pre-layout, from the sizing sweep). Release 1 must settle this row: either it holds at
the corners, or the limit is revised once from this analysis (by at most 2×).

## Dynamic range

Ercan's eq. (9) with our K: |vd| ≤ √(2·I0/K) = Vov(I0); at code 8, √(2·10.2 µA/349 µA/V²) =
0.24 V. The pair switches fully at √2 times that, 0.34 V. So ±250 mV is linear enough at code 8
and beyond the bound at code 1 (0.07 V), where the I–V curve saturates: R12 is quoted at the
origin.

## Bias current and supply

I_LSB = 1.5 µA, I0 = code × I_LSB (0 … 22.5 µA). Supply = I0 (bias diode, drawn through the DAC
from VDD) + 2·2·I0 (two tails) = 5·I0, 112 µA at code 15 if the tails held, 84 µA as they
compress; limit 150 µA, leaving room for the reference and DAC of a later issue. A larger LSB
buys THD at mid code but pushes the tails further into triode at the top codes.

## How the bench holds the common mode

`benches/iv.spice` drives V1 = Vcm + vd/2 and V2 = Vcm − vd/2 from ideal sources about
Vcm = 0.6 V. R12 is the slope of the differential current (i1 − i2)/2 against vd at vd = 0;
the common-mode current i1 + i2, whatever mismatch makes it, returns through the sources and is
reported beside R12 (icm, −0.2 to −0.4 µA at tt) instead of loading R12. No resistor or CMFB is
added to the cell for the bench.
