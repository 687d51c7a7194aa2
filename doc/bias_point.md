# Bias point of the VTC's starving pair

The defining technique of this converter: the bias of the series starving pair (input device M3
over the Vconst device M4) is derived from the Level-1 delay equation over the five corners, then
confirmed on the kit's PSP models. Every figure below names its run and says whether it comes from
the model (Level-1, `model/`) or the schematic (PSP, ngspice).

## 1. Kit parameters (two-current method)

`model/extract.py` (`make kit`) forces two drain currents, 8 and 24 uA per square, through a
diode-connected sg13_lv NMOS (W = 4 L) at each corner and solves the square law for VT and KP
(Macpherson, "A Time-Based 5GS/s CMOS Analog-to-Digital Converter", sec. 3.1.3). Results
(`model/kit_vtkp.json`, generated; kit PSP models, no body effect):

| corner | VT at L = 1.85 to 2 um (V) | KP at L = 2 um (uA/V2) | VT at L = 3 um (V) |
|---|---|---|---|
| typical | 0.203 | 341 | 0.184 |
| slow | 0.179 | 207 | 0.157 |
| fast | 0.214 | 544 | 0.198 |
| slow_cold | 0.287 | 506 | 0.266 |
| fast_hot | 0.106 | 220 | 0.090 |

The kit's VT moves less over process than the plan's review assumed; temperature dominates
(slow_cold has the highest VT, fast_hot the lowest).

## 2. Level-1 five-corner scan (model)

`model/level1.py` solves the series pair (M3 saturated, M4 in triode or saturated) and gives, at each
corner, the VTC's ENOB for a full-scale sine of dt, the code gain relative to typical (VTC gain over
tau, with tau following the stack replica's current), gm/I, the offset gain of the Vconst pair and
the distance from the cliff (the input at which M4 saturates, past the top of the window).
`model/scan.py` (`make bias-scan`) scans the bench current IBIAS (hence VCONST) for W4/W3 of 1, 2, 5
and 8, with the sizes of `cells/vtc.sp` (M3 2.4 um / 1.85 um, M4 4 x 3 um / 3 um, replica 3 um / 3 um,
VRG = 0.6 V).

The Level-1 curves (left of `doc/vtc_enob_vs_vconst.png`) show the shape that section 5 of the plan
describes: a plateau of about 7.5 to 8.6 bits with M4 deep in triode, a peak (8.4 bits at
slow_cold, 9.6 to 10.6 bits at the other corners) where M4 begins to saturate at the top of the swing,
and the cliff just below it (`build/model/scan.csv`, W4/W3 = 5). The peak sits at a different VCONST
at each corner (expressed as the typical corner's VCONST for the same bench current: 0.387 V at
typical, 0.440 V at fast, 0.355 V at slow), so
a typical-corner peak puts `fast` on its cliff, as the plan's review found (R2).

Rule of choice (`scan.py`, LIMITS): at every corner M4 stays out of saturation 150 mV past the
window's top; the code-gain spread is at most 1.3 (of the 1.6 that the SNDR window allows); the
Vconst pair adds at most 8 mV 3-sigma of offset; gm/I at typical is at least 3.0 /V (d0 = G/(gm/I) at
most 0.67 ns). The lowest feasible bench current (nearest the peak) for W4/W3 = 5 is 17.8 uA
(VCONST 0.506 V). The design uses IBIAS = 20 uA (VCONST 0.525 V at typical, Level-1), a little
further onto the plateau, for margin against what Level-1 leaves out (body effect, the dynamic
behaviour below). Level-1 at this point (run: `python3 model/scan.py`, model):

| corner | VCONST (V) | gm/I (1/V) | ENOB | code gain / typical | offset gain | cliff margin (mV) |
|---|---|---|---|---|---|---|
| typical | 0.525 | 3.26 | 8.06 | 1.000 | 0.35 | 409 |
| slow | 0.595 | 3.26 | 8.19 | 1.007 | 0.22 | 653 |
| fast | 0.466 | 3.05 | 8.01 | 0.949 | 0.64 | 221 |
| slow_cold | 0.544 | 3.92 | 7.52 | 1.099 | 0.36 | 323 |
| fast_hot | 0.514 | 2.75 | 8.59 | 0.902 | 0.32 | 542 |

The replica's gate below VREF (second review of the plan, case C1; `doc/design_review.rst`): with the
same sizes and bench current, Level-1 gives a code-gain spread over the corners of 1.43 with the
replica's gate at VREF, 1.22 at 0.6 V (the design) and 1.11 at 0.56 V.

## 3. PSP confirmation at typical (schematic)

`benches/blocks/vtc_sweep.sp` runs the VTC on the kit's PSP models, each half loaded by a real
`vdl_cell`, at eight bench currents from 4 to 60 uA, each over a coherent full-scale sine of 32
samples; `scan.py --psp` turns dt into ENOB (black dots in the plot; run: vtc_sweep at typical,
schematic). PSP gives 8.8 bits at 4 uA rising to 9.8 bits at 60 uA, limited by the third harmonic
(-58 to -65 dBc), with no peak and no cliff in the range. The VTC's gain at typical moves only from
2.29 to 1.89 ps/mV between 2 and 60 uA (vtc_inl bench, schematic).

Why PSP and Level-1 part: Level-1 is quasi-static. In the transient, the node between M3 and M4 carries
about 0.25 pF, mostly M4's channel to its decoupled gate, so it rises only about 0.06 V by the output's
trip point; M4 never reaches saturation during the ramp and the stack behaves like M3 over a small
degeneration. The plateau that Level-1 predicts is where the circuit works at every IBIAS; the
linearity peak that Level-1 places at the edge of M4's saturation does not appear, and neither does
the cliff. The chosen point therefore stands on its margin and offset grounds, and the VTC's linearity
(delay INL 0.12 % at typical, 0.28 % at worst over the corners, vtc_inl bench, schematic) is far inside
the 3 % row.

## 4. Level-1 with the charge of node S (model)

`model/dynamic.py` adds the charge of node S to the Level-1 stack: S starts at VSS (it is reset in
precharge) and carries C_S, half of M4's channel and two thirds of M3's at 13 fF/um2, so that
C_S dVS/dt = I3 - I4 while X falls at I3 from VDD by 0.6 V into 40 fF. As C_S goes to zero it gives
the quasi-static delay of section 2, and as C_S grows M3 alone sets the current (its tests). At
typical, 20 uA and the design's sizes it gives G = 2.17 ps/mV and d0 = 0.52 ns, against 1.79 ps/mV
and 0.57 ns from the PSP schematic with today's smaller timing capacitor (vtc_inl, typical).

ENOB of dt for the +-80 mV sine (model, run: `python3 model/dynamic.py`, three Vconst-device sizes
at the same W/L, so the same DC current, and three bench currents):

| M4 per half (area) | IBIAS | typical, dynamic / quasi-static | fast, dynamic / quasi-static | lowest corner, dynamic |
|---|---|---|---|---|
| 4 x 3 um / 3 um (36 um2) | 6 uA | 7.89 / 6.31 | 7.79 / cliff | 7.37 (slow_cold) |
| 4 x 3 um / 3 um (36 um2) | 20 uA | 7.98 / 8.06 | 7.89 / 8.01 | 7.48 (slow_cold) |
| 4 x 1.5 um / 1.5 um (9 um2) | 6 uA | 8.31 / 6.45 | 8.33 / cliff | 7.85 (slow_cold) |
| 4 x 0.75 um / 0.75 um (2.25 um2) | 6 uA | 8.25 / 6.07 | 9.05 / cliff | 7.61 (slow_cold) |
| 4 x 0.75 um / 0.75 um (2.25 um2) | 20 uA | 8.13 / 8.07 | 8.11 / 8.02 | 7.58 (slow_cold) |

With the design's 36 um2 Vconst device the charge of S removes both the cliff and the peak near
6 uA, as the PSP sweep at typical showed (section 3): S does not rise far enough in one ramp for M4
to saturate. A small Vconst device (2.25 um2) lets S settle and brings the peak back at fast
(9.05 bits at 6 uA), at the cost of the Vconst pair's matching (3.9 mV x um over 1.5 um per
device, times its offset gain). On the plateau (20 to 60 uA) the dynamic and quasi-static models
agree within 0.1 bit at every size. The PSP sweeps that would confirm this at the five corners and
three sizes are not run yet, and neither is the plot with the largest d0 that the timing allows;
both stand in signoff/pending (technique-psp).

## 5. What is still open

- The code gain on transistors now lies between 0.8 and 1.2 at the five corners (gain bench,
  schematic; README), with half of the VDB mirror's input copied from IBIAS, but it still falls
  with the supply (signoff/pending, code-gain-supply).
- The `sndr` row needs the real-number model, which is not built yet.
