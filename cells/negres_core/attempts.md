# negres_core: the design attempts on the rows the core misses

One section per spec row that the top cell misses anywhere in the 45 corner triples × −40/27/125 °C
(the specification's limits, spec/spec.tsv), with every attempt made on it: what was tried, the best figure
and where, and the analysis of why it fell short. The numbers of attempts 1 and 2 are those of the
design study (explore.md, study of issue 6) and of the datasheet's corner table as it stood at the
end of each; attempt 3 is issue 13 (explore.md, attempt 3: every candidate on the top cell at all
135 points). A row is listed here while it is missed; OPEN FIGURES prints it with its worst value,
the number of attempts recorded in spec/attempts.tsv (one line per attempt that was aimed at the row:
an issue that did not address a row, such as issue 13 for the offset and the start-up, is not one)
and their best figure.

Attempts at a glance:

| # | issue | what changed | cells/negres_core |
|---|---|---|---|
| 1 | Release 1 (issues 1–5) | tail-biased cross-coupled composite pairs, Ercan's circuit at a 0.6 V common mode | explore/release1.spice, explore/tailpair.spice (resized) |
| 2 | issue 6 | the threshold-cancelling quad: composites on two follower-held source nodes, flipped-voltage followers with level shifters, I0 law α = 1.2 | explore/quad.spice (Release 2's core) |
| 3 | issue 13 | the quad's composites forward-biased in an isolated p-well (well bias from I0), K lowered for the cold THD; studied beside a wider FVF sink path and an ideal-well probe | negres_core.spice (explore/fbb_*.spice, sink_range.spice) |

## tuning_ratio — |R12(1)/R12(15)| ≥ 3.5 (binding)

**Attempt 1 (Release 1, tail pairs).** Best 2.00 at sf 125 °C (core alone, design law; tailpair 2.25
at ss 125 °C). The tail's VDS = 0.6 V − VGS(composite) shrinks as the code raises the overdrive, and
the tails leave saturation at the top codes hot: G stops growing with I0.

**Attempt 2 (issue 6, the quad).** Best 1.97 at ss_bcs_bcs 125 °C on the top (2.16 at ss_typ_typ, 2.40
at ss_wcs_wcs, 2.33 at sf_bcs_bcs, 3.07 at tt_bcs_bcs; ≥ 3.7 everywhere else). |R12| stops falling
from code 10 at ss_bcs_bcs 125 °C. The stack under a port is VGS0 + SA = 0.6 V: at code 15 hot a
slow-NMOS composite needs VGS0 ≈ 0.64 V (ss_typ) to 0.67 V (ss_bcs, I0 + 11 %), the sink cannot pull
SA below about 10 mV, the FVF loop runs out of range (M14/M15 leave saturation) and G falls instead
of rising (hand.md, "Headroom at 125 °C").

**Attempt 3 (issue 13, forward body bias).** Best 2.58 at ss_bcs_bcs 125 °C (ss_bcs_typ 2.59,
ss_bcs_wcs 2.60; ss_typ_* 3.65–3.70, sf_bcs_* ≥ 4.12; every other point ≥ 4.1). Tried, each at all
135 points (explore.md):
- the FVF sink path three times wider, the PMOS sources twice, the level shifters four times
  (sink_range): worse, 2.35 at tt_bcs_bcs 125 °C. A stronger sink cannot lower SA below the drop
  it already has (10–20 mV), and a smaller level shift drops FA out of the follower's window at the
  fast corners (drift +36 % at ff_wcs_wcs): the bind is VGS0, not the sink.
- the composites in an isolated p-well with an ideal 0.5 V well bias (fbb_probe): 3.94 at
  ss_bcs_bcs 125 °C, the headroom a forward bias can buy (−85 mV of threshold at 0.5 V);
- the buildable well biases: I0/2 into rhigh (fbb_iso, 3.00 at ss_bcs_typ), I0/2 into rppd with a
  lower K (fbb_lowk, 2.51), and the winner, I0/2 into a long NMOS diode with the lower K
  (negres_core, 2.58; the diode's length trades this row against the drift at ff, hand.md).
Why it stays short at ss_bcs_* 125 °C, in numbers: code 15 carries I0 = 15 × 0.6 µA × 1.428 (law at
125 °C) × 1.11 (bcs rppd) = 14.3 µA; a composite of the new size needs VGS0 ≈ 0.70 V for it at ss
125 °C, the well bias saturates at VBW − SA ≈ 0.57 V (the source junctions start to conduct) and takes
about 95 mV off, so VGS0 ≈ 0.61 V > 0.6 V − SA. The cold THD (next row) holds the composites' K
where it is: giving back the 9.5 % of Vov0 the narrower composite took (wb 1.05 µm) lifts the ratio
to 3.0 at ss_bcs_bcs and puts the THD at −40 °C at 0.98 %. What would close it: a trim of I_LSB for
the rppd corner (the bcs corner is the +11 % of I0 that breaks it; ss_typ passes at 3.8), carried in
the serial word and set by a test-floor procedure; or an I0 law that gives code 15 less at 125 °C
than the linear DAC does.

## zc_offset — zero-crossing offset ≤ 5 mV at 3σ (stretch)

**Attempt 1 (Release 1).** 9.40 mV (tt 27 °C, 60 seeds): the tail pairs' VT mismatch, unattenuated.

**Attempt 2 (issue 6).** 6.57 mV (tt 27 °C, 60 seeds; σ = 2.19 mV against a Pelgrom estimate of
2.20 mV, 55 % of it from the followers CF1/CF2, 27 % from the cross composites). A follower's VT
error moves its whole source node, so it counts about four times a cross composite's.

**Attempt 3 (issue 13).** Not addressed by the redesign: the headroom rows came first, and the lower
K (narrower composites, 0.83 × the gate area) raises σ(VT) by about 10 % (hand estimate; the Monte
Carlo of the datasheet gives the figure). What it would take: σ ≤ 1.67 mV, about 1.7 × the
followers' gate area at the same current density, which costs bandwidth (|Z12| edge ∝ G/C) or
supply.

## ref_startup — reference start-up ≤ 2 µs (stretch)

**Attempt 1 (issue 7, ref_dvbe).** 3.1 µs at tt 27 °C, 2.1–3.6 µs over the named corners: the
start-up fires at the end of the 1 µs ramp, the PTAT loop is within 1 % at 2.2 µs and the rest is
OTA2 slewing the CTAT loop's 3 pF compensation at 0.1 µA a side (cells/ref_dvbe/design.md §4).

**Attempt 2 (issue 7).** Less compensation (mcomp 3: phase margin 53° at tt −40 °C, 3.2 µs) and
weaker start-up devices (0.3/2 µm: lower peak, same t(1 %)): no gain.

**Attempt 3 (issue 13).** Not addressed: the core was the issue. Worst 3.66 µs at ss_bcs_wcs 125 °C.
Ways left (ref_dvbe/design.md §4): a class-AB or larger-tail OTA2, a start-up that preloads VC.

## Targets of issue 13 that attempt 3 does not reach (no spec row)

The issue set design targets tighter than the specification's rows; the new core meets the rows above but
not these targets, at their worst over the 135 points (explore.md, attempt 3):

| target | worst | where | why |
|---|---|---|---|
| ratio ≥ 3.7, \|R12\| strictly falling from code 1 to 15 | 2.58; stops falling from code 13 | ss_bcs_bcs 125 °C (also ss_typ 3.65; from code 14 or 15 at ss_typ, ss_wcs, sf_bcs 125 °C) | the headroom at code 15 hot, above |
| THD ≤ 0.85 % | 0.915 % | ss_wcs_wcs −40 °C | Vov0 at −40 °C: more would cost the headroom hot or the drift |
| drift within ±8 % | +9.8 % | ff_wcs_bcs | α = 1.2 kept for the cold THD (ilaw.md §6); the well's forward bias and the lower K add about 1.7 points at the fast corners hot |
| supply at code 15 ≤ 140 µA | 141.6 µA | ff_bcs_bcs 125 °C | the well bias's I0/2 |
| code 0 off: \|G12(0)\| ≤ 1 % of \|G12(1)\| | 98.6 % | ff_wcs_wcs 125 °C | with I0 = 0 the sinks' gates float up and the composites conduct; not attempted (it needs a bias that survives code 0, or a switch on the code) |
| 3σ offset ≤ 5 mV, start-up ≤ 2 µs | 7.1 mV, 3.66 µs | tt 27 °C, ss_bcs_wcs 125 °C | the stretch rows above |

Met: schematic bandwidth ≥ 150 MHz (193 MHz at ss 125 °C) with peaking ≤ 2 dB (0.98 dB at ff
125 °C; extracted 1.29 dB), and one operating point per code at every named triple and temperature
(tests/test_14_opcheck.tcl).

Since issue 15 the extracted view keeps every coupling capacitance Magic extracts (the view above
lost 85 % of them, tcl/extract.tcl). With it, from `make ac` after the M9–M12 finger count was
written into the schematic: schematic 194.4 MHz at ss 125 °C, peaking 0.99 dB at ff 125 °C;
extracted 154.9 MHz at ss 125 °C and peaking 2.19 dB at ff 125 °C (2.02 dB at sf 125 °C). The
issue's 2 dB peaking target is met by the schematic and missed by the extracted layout at those two
points; the spec row (≥ 100 MHz extracted) and the layout's sign-off gate (tcl/bench_ac.tcl:
extracted bandwidth 0.70..1.00 of the schematic's, peaking at most 2 dB over it and 3 dB in all)
are met at every named corner and temperature.
