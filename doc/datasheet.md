# walnut-window datasheet

walnut-window is a 4-bit windowed time-based error ADC for the control loop of a digitally
controlled buck converter, in IHP SG13G2 at 1.2 V and 250 MS/s. It converts the difference vd =
VINP - VINN around a 0.7 V reference in a window of ±80 mV (10 mV LSB) or, with NARROW high, ±40 mV
(5 mV LSB). A current-starved voltage-to-time converter (VTC) turns vd into the time between two
rising edges, a 15-stage Vernier delay line with 15 arbiters turns that time into a thermometer
code, and a synthesisable encoder corrects single bubbles and counts the code into D[3:0].

Every figure below names the run that made it and its view: **extracted** (the converter on
transistors with the drawn VTC's extracted netlist, capacitance only, and the schematics of the
other blocks), **schematic** (a block or the converter on its schematic, with estimated wire loads)
or **model** (the real-number model with parameters from block simulations at the same corner).
"The CI run" is the clean-clone run of `.ci/run` on commit 6585d51.

## Pins

| pin | type | direction | function and limits |
|---|---|---|---|
| VDD, VSS | supply | in | 1.08 to 1.32 V; analog power 1.142 mW at 1.2 V, 27 C, 250 MS/s |
| CLK | digital | in | conversion clock, 250 MHz; a conversion starts on the rising edge; duty 45 to 55 %, edges up to 300 ps (see Clock) |
| VINP, VINN | analog | in | VREF ± vd/2; source resistance 1 kohm or less; settled 0.8 ns before the CLK rise (see Input settling) |
| VREF | analog | in | 0.7 V reference and input common mode, 100 ohm source or less |
| IBIAS | analog | in | 20 µA bias current into the Vconst replica, from a source of 10 Mohm or more |
| NARROW | digital | in | low: ±80 mV window; high: ±40 mV window; static during a conversion |
| RST_N | digital | in | encoder reset, synchronous, active low; D reads 0 in reset and for one CLK rise after it |
| D[3:0] | digital | out | output code, 0 to 15, of the input sampled at a CLK rise, valid after the second CLK rise that follows it; code 8 starts at vd = 0 |

## Default conditions

Unless a figure says otherwise: typical process (tt), VDD 1.2 V, 27 C, VREF 0.7 V, IBIAS 20 µA,
CLK 250 MHz with 50 % duty and 50 ps edges through 50 ohm, inputs through 1 kohm, set 0.8 ns before
each CLK rise. The five sign-off corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 105 C,
passives wcs), fast (ff, 1.32 V, -40 C, passives bcs), slow_cold (ss, 1.08 V, -40 C) and fast_hot
(ff, 1.32 V, 105 C).

## Transfer

The code is the number of arbiters that saw the P edge lead, after bubble correction. Transition k
(code k-1 to k) lies at vd = (k - 8) LSB for an ideal converter. The narrow window halves the
Vernier step, since the VTC gain is fixed, so the gain ratio of the two windows is 2 by
construction.

### Extracted (whole converter on transistors, drawn VTC)

| figure | typical | slow | fast | slow_cold | fast_hot | run |
|---|---|---|---|---|---|---|
| missing codes, order errors (both windows, 1.5 times the window) | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | ramp_wide, ramp_narrow, CI run |
| DNL peak, wide (LSB) | 0.161 | 0.103 | 0.069 | 0.231 | 0.154 | ramp_wide, CI run |
| code gain, wide / narrow (of ideal) | 1.025 / 1.041 | 0.885 / 0.880 | 0.988 / 1.017 | 1.317 / 1.310 | 0.871 / 0.877 | gain, CI run |
| gain ratio | 2.030 | 1.987 | 2.060 | 1.990 | 2.013 | gain, CI run |
| VTC delay INL (% of span) | 0.021 | 0.331 | 0.073 | 0.088 | 0.028 | vtc_inl, CI run |
| VTC gain (ps/mV), d0 (ns) | 1.773, 0.691 | 1.966, 1.027 | 1.335, 0.471 | 2.504, 0.894 | 1.262, 0.596 | vtc_inl, CI run |
| memory shift (LSB) | 0.010 | 0.024 | 0.010 | 0.045 | 0.013 | memory, CI run |
| T settled before the sampling edge (ps) | 1419.7 | 93.0 | 2228.5 | 262.9 | 2014.1 | timing, CI run |

Offset (30 fixed-seed mismatch samples at typical, wide window): 3-sigma envelope -15.5 to
+15.6 mV about the mean (offset bench, CI run). Power: 1.142 mW at typical with a
-1 dBFS tone near fs/10 (power bench, CI run). At 500 MS/s (stretch) 15 of 16 code
centres read wrong (convert_fast).

### Model (parameters from block simulations at each corner)

| figure | typical | slow | fast | slow_cold | fast_hot | run |
|---|---|---|---|---|---|---|
| SNDR (dB), -1 dBFS near fs/10 | 25.47 | 24.50 | 24.70 | 20.23 | 23.82 | model_sndr, CI run |
| ENOB (bits) | 3.94 | 3.78 | 3.81 | 3.07 | 3.66 | model_sndr, CI run |
| code gain, wide / narrow | 1.040 / 1.060 | 0.902 / 0.916 | 1.017 / 1.044 | 1.300 / 1.308 | 0.900 / 0.890 | model_sndr, CI run |

The code gain at the cold corners depends on the off load units' channel nodes of the fast
cells, which have no DC path. These figures hold with the benches' 10 Gohm from every node to
VSS, which pulls those nodes toward VSS in the cold.

Agreement with the transistors at slow: the largest difference among the 15 wide transitions is 0.516 LSB (transition 14), against 0.5 LSB; transitions 1 to 5 agree within 0.05 LSB (agreement bench, model against the extracted converter, CI run).

### Schematic (blocks)

The code gain against supply and common mode below, and the crossed corners, come from block
decks on schematics. The encoder (logic) passes its self-checking bench and its reset test in
Icarus and goes through the kit's stock OpenROAD flow with no routing violation, setup slack
+0.068 ns and hold slack +0.110 ns over the slow and fast Liberty corners with a 5 % derate
(encoder_flow, CI run).

## Code gain against supply and input common mode

The code gain is the VTC gain over the Vernier step, as a fraction of ideal (one code per LSB). It
follows the supply, because the VTC's clock device has its gate at VDD and the step's swing is set by
a PMOS threshold (wide window, typical, block deck `benches/blocks/vtc_codegain.sp`, schematic of the
VTC before its trim on the extracted netlist, a proxy that reads about 3 % below the gain bench at
typical):

| VDD 1.08 V | VDD 1.2 V | VDD 1.32 V | VREF + 20 mV | VREF - 20 mV |
|---|---|---|---|---|
| 0.680 | 0.984 | 1.206 | 0.845 | 1.130 |

Keep the input common mode within ±20 mV of VREF. At ff with 1.08 V and 105 C the code gain falls
to about 0.45, so the end codes never appear on a ramp of 1.5 times the window, and at ss with
1.32 V and -40 C the converter reads 2 codes out. These crossings of the supply and temperature
ranges fail (vtc_codegain proxy on the VTC's schematic and convert bench with the extracted VTC,
doc/crossed_corners.md, outside CI).

## Input settling

The memory row holds with inputs that settle 0.8 ns before the CLK rise through 1 kohm: the 7-to-8
transition moves at most 0.045 LSB between a previous sample at +120 mV and one at -120 mV (memory
bench, extracted, the CI run). The VTC resets its inner stack nodes every cycle, so only the input
network's own settling counts.

## Clock

CLKV (the VTC's clock) and CLKS (the sense amplifiers' clock) are timed from the CLK rising edge.
Duty from 45 to 55 % and edges up to 300 ps are allowed at typical, fast and fast_hot. At slow and
slow_cold the thermometer settles less than the 300 ps ahead of the encoder's sampling edge that the
timing rows ask (93.0 ps at slow, 262.9 ps at slow_cold with 50 % duty), and at slow with a 55 %
clock one conversion after five aimed at a tie at arbiter 15 was lost (timing bench, extracted, CI
run). These rows stand open in signoff/pending.

## Plots

Generated by `tools/datasheet_plots.py` from the CI run's folders.

- VTC transfer and INL, five corners (vtc_inl, extracted): ![VTC](vtc_transfer_inl.png)
- DNL from the wide ramp, five corners (ramp_wide, extracted): ![DNL](dnl_wide.png)
- Code gain over the corners, both windows (gain, extracted): ![code gain](code_gain_corners.png)
- The model's spectrum at typical, -1 dBFS tone near fs/10 (model_sndr, model): ![spectrum](model_spectrum.png)
- The VTC's layout, 78.6 x 87.3 µm: ![layout](vtc_layout.png)
