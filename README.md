# walnut-window

walnut-window is the windowed error ADC of a digitally controlled buck converter: a 4-bit time-based
converter in IHP SG13G2 at 1.2 V and 250 MS/s. It converts the difference between the two inputs
VINP and VINN, around a 0.7 V reference, in a window of ±80 mV (LSB 10 mV) or, with the NARROW pin
high, ±40 mV (LSB 5 mV). A bench current IBIAS biases a Vconst replica; a pseudo-differential
current-starved voltage-to-time converter (VTC) turns the input into the time between two rising
edges; a 15-stage Vernier delay line and 15 arbiters (NAND SR latch and StrongARM sense-amplifier
flip-flop) turn that time into a thermometer code; a SystemVerilog encoder corrects bubbles and
counts it into the 4-bit output. The narrow window halves the Vernier step by switching matched
load units on the slow chain, since the VTC gain is fixed. The defining technique is the bias point of
the VTC's starving pair, chosen from the Level-1 delay equation at the kit's five corners and
confirmed on the kit's PSP models.

```
 CLK ──► clkgen ──CLKV (rises with CLK, falls once tap 15 has fired)──────────┐
           ▲  └───CLKS (a setup delay after the first of P15, N15) ──► 15 sense amplifiers
           └──────────────────────────────── P15, N15
 IBIAS ──► vtc: Vconst replica ─VCONST─┐   stack replica + IBIAS copy ─► VDB (delay stages, clkgen)
 VREF ───► vtc (replica divider only)  │
 VINP ───► vtc half P ─OUTP─► vdl: offset cell (P, units off) ─► 14 slow cells ─ taps P1..P15
 VINN ───► vtc half N ─OUTN─► vdl: offset cell (N, +7 tau)    ─► 14 fast cells ─ taps N1..N15
 NARROW ─► vdl (one of two load units per slow cell, 14 of 28 in the offset cell)
 taps ──► arbiter x15 (NAND SR latch + StrongARM on CLKS) ─T15..T1─► rtl/encoder.sv ─► D[3:0]
```

## Results

The converter's benches simulate the drawn VTC's extracted netlist (capacitance only, `[[cell]] vtc`
has its layout) and the other blocks' schematics. Unless a row names another run, figures come from
the clean-clone run of `.ci/run` on commit 407843d (`signoff run signoff/tadc.toml`, called "the CI
run" below). In that run both ramps spanned 1.25 times the window; the ramp rows name 1.5 times, so
the ramps were put back after it (doc/failures.md), and the ramp rows below also give the figures of
the clean-clone run of a1c92b0, with the 1.5 times ramps and the line before its centring. Model
figures come from `model/`.

| row (limit) | figure | status |
|---|---|---|
| function_typ: code error at typical (0) | 0 codes (convert, typical) | met |
| function: code error, every corner (at most 1) | 0 at typical and fast, 1 at slow, slow_cold and fast_hot (convert) | met |
| codes_wide, order_wide (0) | 0 and 0 at all five corners (ramp_wide; the same in the run of a1c92b0) | met |
| dnl_wide (at most 0.6 LSB) | 0.130 (typical), 0.137 (slow), 0.151 (fast_hot), 0.154 (fast), 0.176 (slow_cold) LSB (ramp_wide); 0.073 to 0.263 LSB in the run of a1c92b0 | met |
| codes_narrow, order_narrow (0) | 0 and 0 at all five corners (ramp_narrow; the same in the run of a1c92b0) | met |
| gain_ratio (2.0 +- 0.15) | 1.987 (slow), 1.990 (slow_cold), 2.013 (fast_hot), 2.030 (typical), 2.060 (fast) (gain) | met |
| vtc_inl (at most 3 %, extracted VTC) | 0.021 (typical), 0.028 (fast_hot), 0.072 (fast), 0.088 (slow_cold), 0.331 (slow) % (vtc_inl; the same in `signoff/vtc.toml`) | met |
| offset, 30 seeds, 3-sigma (at most 20 mV) | 30 of 30 samples: 3-sigma envelope -15.5 to +15.6 mV about the mean (offset, typical) | met |
| power (at most 1.5 mW) | 1.142 mW (power, typical) | met |
| sndr, agreement (model) | model not built | pending |
| fast_clock (stretch, 500 MS/s) | 15 code errors (convert_fast, typical) | missed, printed only |
| encoder rows | not built | pending |
| memory, project (at most 0.1 LSB) | 0.010 (fast, typical), 0.013 (fast_hot), 0.024 (slow), 0.045 (slow_cold) LSB (memory) | met |
| code_gain_wide / code_gain_narrow, project (0.8 to 1.2) | wide 0.871 (fast_hot) to 1.317 (slow_cold), narrow 0.877 to 1.310 (gain) | not met at slow_cold (signoff/pending) |
| code_gain_*_typ, project (0.95 to 1.05 at typical) | wide 1.025, narrow 1.041 (gain, typical) | met |
| tie_margin, project (at least 150 ps) | 170.2 (fast), 175.7 (fast_hot), 215.1 (typical), 288.2 (slow), 295.8 ps (slow_cold) (timing) | met |
| rest_margin, project (at least 100 ps) | 296.0 (slow_cold) to 2296.6 ps (timing) | met |
| settle_margin, project (at least 300 ps) | 93.0 (slow), 262.9 (slow_cold), 1419.7 to 2228.5 ps elsewhere (timing) | not met at slow and slow_cold (signoff/pending) |
| *_duty timing rows (45 and 55 % clock, 300 ps edges, slow and slow_cold) | tie 288.3 to 297.4 ps, rest 295.7 to 325.5 ps, settle 58.1 (slow, 45 %), 99.5 and 189.7 ps (slow_cold); at slow with 55 % the conversions aimed at a tie end later each cycle and one is lost (no value) (timing) | not met (signoff/pending) |
| timing_decisions, project (0) | 0 at every corner (timing) | met |

The drawn VTC (`signoff run signoff/vtc.toml` in the CI run): zero DRC errors in the kit's KLayout
deck, an LVS match (Magic and netgen), 78.6 x 87.3 um (6863 um2), 292 fF of extracted wiring (run of
a1c92b0; the layout is the same), vtc_inl 0.021 to 0.331 % at the five corners, and the planted
layout fault (one P-side input finger's gate on VINN, tests/faults/vtc_crossed_finger.patch) caught
by LVS: SIGNOFF PASS. Its picture: `doc/vtc_layout.png`. The drawn VTC's gain is trimmed on the
extracted netlist (doc/failures.md): its d0 is 0.69 ns at typical against 0.53 ns on the schematic,
which is what the settle margins and the lost conversion at slow pay for. The planted circuit fault
(NARROW on the slow cells' enable, tests/faults/narrow_polarity.patch) was caught in the CI run.

The converter's systematic offset is centred in the line: the 7-to-8 transition sat at -1.4 mV
(typical) and -3.9 mV (slow_cold) in the wide window and at -2.1 mV in the narrow one (offset bench
and a copy of it with NARROW high, nominal runs by hand); the N offset cell's shared load units
(cells/vdl.sp) moved it to +0.8 / -1.7 mV wide and +0.2 / +0.1 mV narrow at typical / slow_cold, which
brought the function row at slow_cold from 2 codes to 1.

Code gain as a fraction of ideal from the gain bench (transitions 4 and 12) and from the line through
ramp_wide's 15 transitions (10 mV over the ramp's LSB; the transitions are bisected, so the ramp's
span does not enter), the CI run:

| corner | wide, gain bench | wide, ramp_wide | difference | narrow, gain bench |
|---|---|---|---|---|
| slow | 0.885 | 0.868 | 2.0 % | 0.880 |
| typical | 1.025 | 1.003 | 2.2 % | 1.041 |
| fast_hot | 0.871 | 0.879 | 0.9 % | 0.877 |
| fast | 0.988 | 0.977 | 1.2 % | 1.017 |
| slow_cold | 1.317 | 1.271 | 3.6 % | 1.310 |

The two agree within 3 % except at slow_cold, where the code gain row is not met either.

Code gain against supply and input common mode, wide window, typical, from the block deck
`benches/blocks/vtc_codegain.sp` (the VTC's schematic before its trim on the extracted netlist, with
its VDB driving real step cells; a proxy that reads about 3 % below the gain bench at typical):

| VDD 1.08 V | VDD 1.2 V | VDD 1.32 V | VREF + 20 mV | VREF - 20 mV |
|---|---|---|---|---|
| 0.680 | 0.984 | 1.206 | 0.845 | 1.130 |

The code gain still follows the supply (doc/failures.md; signoff/pending, code-gain-supply), and at
the crossed corners (ff at 1.08 V and 105 C, ss at 1.32 V and -40 C) the converter reads 2 codes out
(`doc/crossed_corners.md`). The memory row assumes inputs that settle 0.8 ns before the CLK rise
through a 1 kohm source.

The code gain also rises in the cold: G is the ramp time times the input pair's gm / I, and the
stack copy that sets tau carries more current in the cold. A copy biased below its
zero-temperature-coefficient point (VRG 0.350 V) brought slow_cold to 1.082 with the VTC's
schematic, but drawn it lengthened tau at slow_cold so much that the gain bench read 0.596 there
(gain, extracted, by hand); it was not kept (doc/failures.md, signoff/pending).

The bias point of the VTC: `doc/bias_point.md`, with the Level-1 five-corner scan, the PSP sweep at
typical and the Level-1 with the charge of node S (model).

## Commands

Set up and run the main job, one conversion run of the whole converter at typical (it builds the
encoder's co-simulation library first):

    make convert

Pass the tests (what CI runs after installing the packages in requirements.txt): the encoder's
library, the short tests of the measurement scripts and the model, then the whole sign-off on every
configuration in signoff/:

    make check

The project needs `signoff`, the sign-off command of this machine kind, besides ngspice (with the
kit's OSDI models), Verilator and the IHP SG13G2 kit in `$PDK_ROOT`. `signoff run`'s last line is
its verdict; only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands
in `signoff/pending`, the list of rows, parts and faults not met or not built yet, which CI prints.

## CPU time and bench counts

C, the CPU time of one conversion of the whole circuit (about 1,000 PSP devices, the encoder
co-simulated) on one thread, was measured from the convert bench's runs (23 clock cycles each,
schematic): 253 s at typical (11 s a conversion) and 190 s at slow_cold (8.3 s), both with other
simulations sharing the 8 cores. `make cpu` measures it again on ten free-running conversions. The
solver settings that set C (reltol 1e-3, trapezoidal integration, trtol 1, which ngspice imposes with
XSPICE bridges) were chosen by an accuracy comparison recorded in doc/failures.md.

| bench | conversions a run (with start-up and encoder latency) | runs in `signoff run` |
|---|---|---|
| convert | 23 (16 kept: codes 5, 7, 8, 10, two each, both windows) | 5 corners, and once more for the planted fault |
| ramp_wide | 123 (70 ramp at 0.35 LSB, 45 bisection steps) | 5 |
| ramp_narrow | 75 (70 ramp at 0.35 LSB) | 5 |
| gain | 38 (32 bisection steps) | 5 |
| offset | 12 (8 bisection steps) | 30 mismatch samples at typical |
| power | 43 (40 averaged) | 1 |
| convert_fast | 21 at 2 ns (16 kept) | 1 |
| vtc_inl | 17 VTC cycles (VTC alone) | 5 |
| memory | 10 (4 kept: vd = -2 and +2 mV, each after +120 and after -120 mV) | 5 |
| timing | 15 (large steps, two probes, five conversions aimed at a tie at arbiter 15) | 5, and 4 more at slow and slow_cold (45 and 55 % duty, 300 ps edges) |

Time of each bench in the CI run, from each run's start to its figures, with eight runs sharing the
eight cores (each run is one thread, so this bounds its CPU time from above; ngspice itself reports
only wall time here):

| bench | runs | minutes a run | minutes in all |
|---|---|---|---|
| ramp_wide | 5 | 26.4 to 43.1 | 171 |
| offset | 30 | 4.2 to 5.3 | 142 |
| ramp_narrow | 5 | 14.0 to 21.8 | 89 |
| gain | 5 | 8.4 to 15.2 | 59 |
| timing | 9 | 4.4 to 7.5 | 50 |
| convert | 5 | 6.2 to 9.3 | 39 |
| memory | 5 | 2.5 to 5.0 | 19 |
| power | 1 | 16.6 | 17 |
| vtc_inl | 5 | 1.8 to 2.3 | 10 |
| convert_fast | 1 | 3.9 | 4 |

These are the CI run's, whose ramps held 112 and 64 conversions (1.25 times the window); with the
1.5 times ramps put back, ramp_wide holds 123 and ramp_narrow 75, about 10 % and 17 % more.
ramp_wide at typical with the 1.5 times ramp, run by hand on commit 4a396d4 alone on the machine,
took 38 minutes (no missing code, no order error, DNL 0.161 LSB).

Wall time: the clean-clone run of `.ci/run` on commit 407843d took 90 minutes here (5403 s, with no
other simulation of this project running); the spec checks took 4701 s and the planted fault 484 s.
Every bench ran slower than in the clean-clone run of a1c92b0 (78 minutes), ramp_wide aside, which
had fewer conversions. That is inside the plan's 100 minutes, but the longest single runs, ramp_wide at
fast_hot (43.1 min) and fast (38.9 min), exceed the plan's 30 (signoff/pending, ci-time). Verdict
of that run: SIGNOFF OPEN on `signoff/tadc.toml` (every failed row listed in signoff/pending) and
SIGNOFF PASS on `signoff/vtc.toml`.

## Layout of the project

- `cells/`: one block a file, hand-written SPICE on sg13_lv devices and the kit's rppd resistors
  and MOS capacitors: `vtc.sp`, `vdl_cell.sp`, `vdl.sp` (level), `arbiter.sp`, `clkgen.sp`,
  `tadc.sp` (top).
- `rtl/encoder.sv`: the encoder; `rtl/encoder_cosim.sv` wraps it in one input and one output vector
  for ngspice's d_cosim.
- `benches/`: the converter's benches (plain ngspice decks with the bench environment in
  `benches/tb/tadc_env.inc`) and block characterisation decks in `benches/blocks/`
  (`tools/blocksim.py CORNER DECK` runs one at a corner).
- `tools/`: measurement scripts with their tests in `tools/tests/`.
- `model/`: Level-1 model of the starving pair (`level1.py`), the same with the charge of node S
  (`dynamic.py`), the kit's VT and KP by the two-current method (`extract.py`, which generates
  `kit_vtkp.json`), the five-corner bias scan (`scan.py`), and their tests.
- `layout/vtc.py`: the VTC's layout, drawn by a script on the kit's KLayout PCells (`make layout`
  writes `build/gds/vtc.gds`; the GDS and the extraction are build output, not committed).
- `signoff/`: `tadc.toml` (kind models: the whole converter, with the extracted VTC),
  `vtc.toml` (kind analog: the drawn VTC alone, DRC, LVS and its linearity row), each including its
  copy of the locked limits, and `pending`.
- `benches/crossed.toml` and `tools/crossed.py`: each block's shortest bench at the crossed corners
  (outside CI; doc/crossed_corners.md).
- `doc/`: `bias_point.md` (the choice of the bias point), `design_review.rst` (review findings and
  the fixes as built), `failures.md` (design failures met and their fixes), `crossed_corners.md`,
  plots and the picture of the VTC's layout (`vtc_layout.png`).
- `tests/faults/`: planted faults (each a patch that says it is a deliberate test bug).

## References

- A. R. Macpherson, "A Time-Based 5GS/s CMOS Analog-to-Digital Converter", PhD thesis, University of
  Calgary, 2013: ch. 3 (VTC delay equation, Level-1 parameter extraction sec. 3.1.3, differential
  optimisation sec. 3.3), ch. 5.1 (VTC half-cell), ch. 6 (Vernier delay line).
- A. S. Hussein et al., "A 4-Bit 6GS/s Time-Based Analog-To-Digital Converter", sec. III (Vernier line
  with an offset stage, arbiter tie case, re-clocking).
