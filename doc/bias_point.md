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

The replica's gate below VREF (second review of the plan, case C1): with the
same sizes and bench current, Level-1 gives a code-gain spread over the corners of 1.43 with the
replica's gate at VREF, 1.22 at 0.6 V (the design) and 1.11 at 0.56 V.

## 3. PSP sweeps at five corners and three Vconst-device sizes (schematic)

`benches/blocks/vtc_sweep.sp` runs the VTC on the kit's PSP models, each half loaded by two real
`vdl_cell`s, over a coherent full-scale sine of 32 samples (+-80 mV, 3 cycles) at each bench
current, and writes dt, the mean delay after CLKV and the current of the VDB convention's device.
The Vconst device keeps 4 fingers a half; its unit finger w4u = l4 is a parameter of the deck:
3, 1.5 and 0.75 um (36, 9 and 2.25 um2 a half; the replica diode is one such finger and follows).
`scan.py --runs` turns each run into ENOB, G (least-squares slope of dt against vd) and d0 (mean
delay at the two samples with vd = 0). The runs used `cells/vtc.sp` as of commit 0a5eb8c, one
instance with ng = 4 per device (unchanged since 191dd88, the commit of the timing and gain
figures used below).

Runs (vtc_sweep, schematic): the design size and the 0.75 um size at typical over the deck's eight
bench currents (4, 5, 6, 8, 12, 20, 35, 60 uA); the other thirteen runs over five of them (4, 6, 12,
20, 60 uA), for run time (about 11 minutes of one thread a run at five currents, 18 at eight). The
tables give the five common currents.

ENOB of dt for the +-80 mV sine:

| M4 per half | corner | 4 uA | 6 uA | 12 uA | 20 uA | 60 uA |
|---|---|---|---|---|---|---|
| 4 x 3 um / 3 um | typical | 8.95 | 9.02 | 9.47 | 9.67 | 9.95 |
| 4 x 3 um / 3 um | slow | 7.24 | 7.31 | 7.43 | 7.54 | 7.73 |
| 4 x 3 um / 3 um | fast | 7.86 | 7.91 | 8.22 | 8.44 | 8.68 |
| 4 x 3 um / 3 um | slow_cold | 8.19 | 8.28 | 8.47 | 8.53 | 8.58 |
| 4 x 3 um / 3 um | fast_hot | 9.16 | 9.33 | 9.52 | 9.63 | 9.79 |
| 4 x 1.5 um / 1.5 um | typical | 8.89 | 9.22 | 9.45 | 9.95 | 10.17 |
| 4 x 1.5 um / 1.5 um | slow | 7.45 | 7.63 | 7.87 | 7.91 | 7.97 |
| 4 x 1.5 um / 1.5 um | fast | 7.79 | 8.23 | 8.60 | 8.80 | 8.96 |
| 4 x 1.5 um / 1.5 um | slow_cold | 8.71 | 9.70 | 10.26 | 9.49 | 8.79 |
| 4 x 1.5 um / 1.5 um | fast_hot | 9.33 | 9.67 | 10.03 | 10.22 | 10.35 |
| 4 x 0.75 um / 0.75 um | typical | 8.46 | 8.68 | 9.34 | 9.74 | 10.09 |
| 4 x 0.75 um / 0.75 um | slow | 8.14 | 8.33 | 8.38 | 8.25 | 8.09 |
| 4 x 0.75 um / 0.75 um | fast | 7.64 | 8.16 | 8.63 | 8.81 | 8.96 |
| 4 x 0.75 um / 0.75 um | slow_cold | 8.01 | 9.06 | 10.69 | 9.62 | 8.80 |
| 4 x 0.75 um / 0.75 um | fast_hot | 9.41 | 9.72 | 10.00 | 10.20 | 10.24 |

Mid-scale delay d0 (ps), and the largest d0 that the timing allows (section 5):

| M4 per half | corner | 4 uA | 6 uA | 12 uA | 20 uA | 60 uA | d0_max |
|---|---|---|---|---|---|---|---|
| 4 x 3 um / 3 um | typical | 574 | 571 | 568 | 565 | 561 | 658 |
| 4 x 3 um / 3 um | slow | 809 | 808 | 805 | 804 | 800 | 1014 |
| 4 x 3 um / 3 um | fast | 412 | 409 | 404 | 401 | 396 | 422 |
| 4 x 3 um / 3 um | slow_cold | 668 | 663 | 657 | 653 | 645 | 865 |
| 4 x 3 um / 3 um | fast_hot | 542 | 541 | 540 | 539 | 538 | 572 |
| 4 x 1.5 um / 1.5 um | typical | 621 | 610 | 596 | 587 | 573 | 658 |
| 4 x 1.5 um / 1.5 um | slow | 844 | 838 | 828 | 822 | 811 | 1014 |
| 4 x 1.5 um / 1.5 um | fast | 477 | 456 | 435 | 424 | 408 | 422 |
| 4 x 1.5 um / 1.5 um | slow_cold | 730 | 711 | 689 | 676 | 656 | 865 |
| 4 x 1.5 um / 1.5 um | fast_hot | 567 | 564 | 559 | 555 | 548 | 572 |
| 4 x 0.75 um / 0.75 um | typical | 672 | 649 | 619 | 603 | 580 | 658 |
| 4 x 0.75 um / 0.75 um | slow | 878 | 865 | 847 | 836 | 817 | 1014 |
| 4 x 0.75 um / 0.75 um | fast | 546 | 509 | 464 | 443 | 416 | 422 |
| 4 x 0.75 um / 0.75 um | slow_cold | 792 | 755 | 712 | 691 | 662 | 865 |
| 4 x 0.75 um / 0.75 um | fast_hot | 597 | 590 | 578 | 570 | 556 | 572 |

With the design's 36 um2 device there is no linearity peak and no cliff at any corner: the ENOB
rises steadily with IBIAS, lowest at slow (7.24 bits at 4 uA, 7.54 at 20 uA), and G and d0 hardly
move (d0 by at most 23 ps from 4 to 60 uA). With the smaller devices, whose node S settles within
the ramp (model, section 4), G and d0 rise at low IBIAS and a linearity peak appears, at a bench
current that depends on the corner, as section 2 describes: at slow_cold 10.26 bits (9 um2) and 10.69 bits (2.25 um2) at 12 uA
against 8.47 for the design, a shallow one at slow (2.25 um2, 8.38 bits at 12 uA), while at typical,
fast and fast_hot the ENOB still rises up to 60 uA. With five bench currents the peak's place is
known only to within 6 to 20 uA.

## 4. The dynamic Level-1 against PSP

`model/dynamic.py` adds the charge of node S to the Level-1 stack: S starts at VSS (it is reset in
precharge) and carries C_S, half of M4's channel and two thirds of M3's at 13 fF/um2, so that
C_S dVS/dt = I3 - I4 while X falls at I3 from VDD by half of VDD into 40 fF. As C_S goes to zero it
gives the quasi-static delay of section 2, and as C_S grows M3 alone sets the current (its tests).
C_S is 272, 97 and 53 fF for the three sizes; "S settled" is the model's VS at the trip over its DC
value, how far S gets within one ramp. PSP (vtc_sweep, schematic) against the dynamic Level-1
(model) and the quasi-static one (model, ENOB only), at the same corners, sizes and bench currents:

| M4 per half | corner | ENOB 4 uA: PSP / dyn. / q.-s. | ENOB 20 uA: PSP / dyn. / q.-s. | G 4 uA: PSP / dyn. | G 20 uA: PSP / dyn. | d0 4 uA: PSP / dyn. | d0 20 uA: PSP / dyn. | S settled, 4 / 20 uA |
|---|---|---|---|---|---|---|---|---|
| 4 x 3 um / 3 um | typical | 8.95 / 7.85 / cliff | 9.67 / 7.98 / 8.06 | 1.93 / 2.30 | 1.79 / 2.17 | 574 / 530 | 565 / 516 | 0.33 / 0.66 |
| 4 x 3 um / 3 um | slow | 7.24 / 8.01 / 6.46 | 7.54 / 8.11 / 8.19 | 1.91 / 2.84 | 1.84 / 2.70 | 809 / 694 | 804 / 679 | 0.38 / 0.67 |
| 4 x 3 um / 3 um | fast | 7.86 / 7.76 / cliff | 8.44 / 7.91 / 8.01 | 1.60 / 1.76 | 1.43 / 1.65 | 412 / 392 | 401 / 381 | 0.31 / 0.64 |
| 4 x 3 um / 3 um | slow_cold | 8.19 / 7.32 / cliff | 8.53 / 7.45 / 7.52 | 2.30 / 2.49 | 2.07 / 2.33 | 668 / 475 | 653 / 461 | 0.35 / 0.69 |
| 4 x 3 um / 3 um | fast_hot | 9.16 / 8.37 / cliff | 9.63 / 8.49 / 8.59 | 1.56 / 2.23 | 1.50 / 2.12 | 542 / 619 | 539 / 605 | 0.32 / 0.64 |
| 4 x 1.5 um / 1.5 um | typical | 8.89 / 8.37 / cliff | 9.95 / 8.17 / 8.07 | 2.30 / 2.98 | 1.87 / 2.31 | 621 / 694 | 587 / 588 | 0.69 / 0.96 |
| 4 x 1.5 um / 1.5 um | slow | 7.45 / 8.35 / 6.47 | 7.91 / 8.27 / 8.19 | 2.13 / 3.46 | 1.91 / 2.84 | 844 / 855 | 822 / 754 | 0.75 / 0.96 |
| 4 x 1.5 um / 1.5 um | fast | 7.79 / 8.65 / cliff | 8.80 / 8.16 / 8.02 | 2.09 / 2.58 | 1.52 / 1.79 | 477 / 561 | 424 / 448 | 0.70 / 0.95 |
| 4 x 1.5 um / 1.5 um | slow_cold | 8.71 / 7.92 / cliff | 9.49 / 7.63 / 7.53 | 2.72 / 3.25 | 2.13 / 2.46 | 730 / 635 | 676 / 525 | 0.72 / 0.97 |
| 4 x 1.5 um / 1.5 um | fast_hot | 9.33 / 8.80 / cliff | 10.22 / 8.68 / 8.59 | 1.77 / 2.85 | 1.59 / 2.26 | 567 / 791 | 555 / 685 | 0.67 / 0.96 |
| 4 x 0.75 um / 0.75 um | typical | 8.46 / 9.08 / cliff | 9.74 / 8.13 / 8.07 | 2.63 / 3.01 | 1.91 / 2.28 | 672 / 898 | 603 / 624 | 0.91 / 1.00 |
| 4 x 0.75 um / 0.75 um | slow | 8.14 / 8.48 / 6.32 | 8.25 / 8.24 / 8.19 | 2.34 / 3.53 | 1.95 / 2.81 | 878 / 1010 | 836 / 790 | 0.93 / 1.00 |
| 4 x 0.75 um / 0.75 um | fast | 7.64 / 12.09 / cliff | 8.81 / 8.10 / 8.02 | 2.56 / 2.92 | 1.55 / 1.76 | 546 / 840 | 443 / 487 | 0.94 / 1.00 |
| 4 x 0.75 um / 0.75 um | slow_cold | 8.01 / 8.46 / cliff | 9.62 / 7.59 / 7.53 | 3.09 / 3.17 | 2.16 / 2.44 | 792 / 832 | 691 / 560 | 0.93 / 1.00 |
| 4 x 0.75 um / 0.75 um | fast_hot | 9.41 / 9.05 / cliff | 10.20 / 8.65 / 8.59 | 1.97 / 2.92 | 1.64 / 2.23 | 597 / 996 | 570 / 725 | 0.89 / 1.00 |

Where the charge of S brings Level-1 to PSP:
- The cliff. The quasi-static model falls off its cliff below about 6 uA at every corner but slow
  ("cliff": M4 saturated over the whole swing); with the charge of S it converts at every point, as
  PSP does. With the design's device S reaches only a third of its DC value by the trip at 4 uA,
  two thirds at 20 uA, so M4 never saturates within the ramp.
- Which size settles. The model's S settles with the 2.25 um2 device (0.9 to 1.0), mostly with the
  9 um2 one (0.7 to 1.0) and not with the 36 um2 one (0.3 to 0.7), and PSP agrees: only the smaller
  devices make G and d0 follow IBIAS and show a peak.
- The trend of G and d0 with IBIAS and size, in direction; the model overstates the rise at low
  IBIAS for the small devices (d0 at fast_hot, 2.25 um2, 4 uA: 996 ps against 597).
- Not the linearity. The square law gives 7.3 to 8.8 bits away from its peak where PSP gives 7.2 to
  10.7, in another order of the corners, and it places the small devices' peak at 4 uA (12.09 bits
  at fast, 2.25 um2), where PSP gives 7.64 bits and has its peak at 12 uA at the slow corners only.
  G is 2 to 62 % high in the model and d0 -31 to +67 % off. The model cannot rank bias points; the
  choice below rests on the PSP runs.

## 5. The bias point

Requirements (architecture, sections 4 and 6), each against the PSP runs of section 3:

- Timing. The tie at arbiter 15 keeps at least 150 ps (timing bench, clean-clone CI run of 191dd88,
  schematic, at 20 uA and 4 x 3 um / 3 um: typical 242.7, slow 359.7, fast 170.9, slow_cold 361.8,
  fast_hot 183.3 ps; fast with a 55 % clock and 300 ps edges 124.4 ps), so the largest d0 at each
  corner is d0_max = d0 + tie margin - 150 ps, d0 being the design's at 20 uA on the sweep bench.
  This holds while the line and CLKS keep their speed: both follow I(VDB), which moves with IBIAS
  (half of the VDB mirror's input is IBIAS), so away from 20 uA it bounds the VTC's share only.
- Code gain, every corner 0.8 to 1.2, typical 0.95 to 1.05. Estimate (CG columns): the gain bench's
  wide code gain at 20 uA and the design size (CI run of 191dd88, schematic: typical 1.029, slow
  0.837, fast 1.025, slow_cold 1.078, fast_hot 1.021), times G over the design's G at the same
  corner, times the square root of I(VDB) over the design's, as tau follows I(VDB)^-0.5 (vdl_tau at
  8 to 12 uA, typical). I(VDB) spans 3.4 to 23 uA here, so far from 20 uA this is an extrapolation.
- Offset. The Vconst pair adds at most 8 mV 3-sigma: 3 sqrt(2) x 3.9 mV um / sqrt(W L) x its offset
  gain, the offset gain from PSP as |d d0 / d VCONST| / G between neighbouring bench currents.
- Memory. The block bench vtc_memory at 20 uA (schematic; the same cell, with w4u and l4 passed to
  it as in vtc_sweep) gives at most 0.012 mV between a previous sample at +120 and at -120 mV, at
  every corner and size, against 1 mV (0.1 wide LSB). The sweeps cannot show memory: their record
  is periodic. The converter's memory row at slow (0.124 LSB, int1 run) is not set by the VTC on
  this bench at any of the three sizes.

G (ps/mV), code gain estimate and the Vconst pair's 3-sigma offset (vtc_sweep, schematic):

| M4 per half | corner | G at 4 / 20 / 60 uA | CG 4 uA | CG 6 uA | CG 12 uA | CG 20 uA | CG 60 uA | Vconst pair, 4 / 20 uA (mV) |
|---|---|---|---|---|---|---|---|---|
| 4 x 3 um / 3 um | typical | 1.93 / 1.79 / 1.71 | 0.76 | 0.83 | 0.93 | 1.03 | 1.35 | 0.1 / 0.0 |
| 4 x 3 um / 3 um | slow | 1.91 / 1.84 / 1.79 | 0.59 | 0.65 | 0.74 | 0.84 | 1.13 | 0.1 / 0.0 |
| 4 x 3 um / 3 um | fast | 1.60 / 1.43 / 1.35 | 0.75 | 0.83 | 0.94 | 1.02 | 1.28 | 0.2 / 0.1 |
| 4 x 3 um / 3 um | slow_cold | 2.30 / 2.07 / 1.96 | 0.81 | 0.87 | 0.98 | 1.08 | 1.43 | 0.2 / 0.1 |
| 4 x 3 um / 3 um | fast_hot | 1.56 / 1.50 / 1.47 | 0.74 | 0.81 | 0.92 | 1.02 | 1.34 | 0.0 / 0.0 |
| 4 x 1.5 um / 1.5 um | typical | 2.30 / 1.87 / 1.74 | 0.91 | 0.94 | 1.01 | 1.08 | 1.36 | 0.7 / 0.2 |
| 4 x 1.5 um / 1.5 um | slow | 2.13 / 1.91 / 1.82 | 0.66 | 0.71 | 0.79 | 0.87 | 1.14 | 0.3 / 0.1 |
| 4 x 1.5 um / 1.5 um | fast | 2.09 / 1.52 / 1.37 | 0.98 | 1.00 | 1.05 | 1.09 | 1.30 | 1.8 / 0.4 |
| 4 x 1.5 um / 1.5 um | slow_cold | 2.72 / 2.13 / 1.97 | 0.95 | 0.97 | 1.03 | 1.11 | 1.43 | 1.2 / 0.3 |
| 4 x 1.5 um / 1.5 um | fast_hot | 1.77 / 1.59 / 1.51 | 0.84 | 0.90 | 1.00 | 1.09 | 1.38 | 0.2 / 0.1 |
| 4 x 0.75 um / 0.75 um | typical | 2.63 / 1.91 / 1.74 | 1.03 | 1.03 | 1.05 | 1.11 | 1.37 | 2.7 / 0.9 |
| 4 x 0.75 um / 0.75 um | slow | 2.34 / 1.95 / 1.83 | 0.73 | 0.76 | 0.82 | 0.89 | 1.14 | 1.2 / 0.4 |
| 4 x 0.75 um / 0.75 um | fast | 2.56 / 1.55 / 1.38 | 1.20 | 1.14 | 1.10 | 1.12 | 1.31 | 5.1 / 1.2 |
| 4 x 0.75 um / 0.75 um | slow_cold | 3.09 / 2.16 / 1.97 | 1.06 | 1.03 | 1.05 | 1.12 | 1.42 | 4.0 / 0.9 |
| 4 x 0.75 um / 0.75 um | fast_hot | 1.97 / 1.64 / 1.52 | 0.94 | 0.99 | 1.06 | 1.13 | 1.40 | 0.9 / 0.4 |

The design, 4 x 3 um / 3 um at 20 uA, meets the timing at every corner with the margins of the
timing bench (d0 below d0_max by 93 ps at typical, 210 at slow, 21 at fast, 212 at slow_cold and
33 at fast_hot). With a 55 % clock at fast it misses by 26 ps, and no bench current mends that: d0
at fast moves only from 412 to 396 ps between 4 and 60 uA (signoff/pending, clock-duty-fast, stays
open for the clock, not the bias).

The most linear point that the timing allows, at the design size, is the highest bench current: the
ENOB rises and d0 falls with IBIAS. What bounds IBIAS is the code gain with today's trim of node X:
slow reaches 0.8 only above about 17 uA and typical stays under 1.05 only below about 22 uA (typical
from the eight-current run: 1.029 at 20 uA, 1.165 at 35 uA). 20 uA sits inside that window. Going
to 60 uA would add 0.05 to 0.28 bit to a VTC that has 7.5 bits or more at every corner (a 4-bit
converter; vtc_inl row at most 3 %), for a retrim, no smaller code-gain spread (1.13 to 1.43 about
1.35 at typical, against 0.84 to 1.08 at 20 uA) and twice the line's VDB current.

The smaller Vconst devices raise the worst corner's ENOB (slow at 20 uA: 7.91 bits with 9 um2, 8.25
with 2.25 um2, against 7.54), and their peak at slow_cold is real, but they miss the timing at fast:
d0 at 20 uA is 424 ps (9 um2) and 443 ps (2.25 um2) against d0_max 422 ps, and at the peak's 12 uA
435 and 464 ps; they also widen the code-gain spread at low IBIAS and add offset (up to 5.1 mV
3-sigma at 4 uA, fast, 2.25 um2); with today's trim their typical code gain at 20 uA (1.08 and 1.11)
leaves 0.95 to 1.05. No requirement that the design misses is met by another size.

The point therefore stays: IBIAS 20 uA, Vconst device 4 x 3 um / 3 um a half, cells/vtc.sp
unchanged. It is the plateau point, chosen on timing, code gain and offset. On the kit's devices the
linearity peak exists only with the smaller Vconst devices, whose node S settles, and only at the
slow corners; those sizes miss the timing at fast.

![VTC ENOB and code gain against VCONST](vtc_enob_vs_vconst.png)

Level-1 (lines, model) and PSP (dots, vtc_sweep at five corners, 4 x 3 um / 3 um, schematic):
ENOB, and code gain relative to typical at the same bench current, against VCONST at typical
(Level-1's for the lines, PSP's for the dots).

![VTC ENOB, d0 and code gain against IBIAS](vtc_d0_vs_ibias.png)

Per corner against IBIAS: ENOB, d0 with d0_max (red; dotted: fast with a 55 % clock) and the code
gain estimate; PSP (black, vtc_sweep, schematic) beside the dynamic Level-1 (blue, model), three
Vconst-device sizes (circles 36 um2, squares 9 um2, triangles 2.25 um2).

## 6. What is still open

- The code gain on transistors lies between 0.8 and 1.2 at the five corners (gain bench,
  schematic; README), with half of the VDB mirror's input copied from IBIAS, but it still falls
  with the supply (signoff/pending, code-gain-supply).
- Away from 20 uA the code gain is an estimate (G from PSP, tau from I(VDB)); the gain bench at the
  new current would replace it if the point ever moves.
- The sweeps ran on the cell before its fingers became separate instances; the PSP figures of the
  design point should be read again on today's cell (vtc_sweep at five corners, design size).
- The `sndr` row needs the real-number model, which is not built yet.
