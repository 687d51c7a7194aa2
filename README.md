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

The converter's benches simulate the drawn VTC's extracted netlist (capacitance only) and the other
blocks' schematics; the model's benches take their parameters from block simulations of the same
netlists at the same corner. Each figure names its bench and view; "the CI run" is the clean-clone run of `.ci/run` on commit
6585d51 (described under CI time below), which reproduced every figure of the runs made by hand
with `signoff sim` before it.

| row (limit) | figure (bench, view, run) | status |
|---|---|---|
| function_typ: code error at typical (0) | 0 codes (convert, extracted, CI run) | met |
| function: code error, every corner (at most 1) | 0 at typical and fast, 1 at slow, slow_cold and fast_hot (convert, extracted, CI run) | met |
| codes_wide, order_wide (0) | 0 and 0 at all five corners (ramp_wide, extracted, CI run) | met at the five sign-off corners; fails at ff, 1.08 V, 105 C (signoff/pending, crossed-corners) |
| dnl_wide (at most 0.6 LSB) | 0.069 (fast), 0.103 (slow), 0.154 (fast_hot), 0.161 (typical), 0.231 (slow_cold) LSB (ramp_wide, extracted, CI run) | met |
| codes_narrow, order_narrow (0) | 0 and 0 at all five corners (ramp_narrow, extracted, CI run) | met |
| gain_ratio (2.0 ± 0.15) | 1.987 to 2.060 (gain, extracted, CI run) | met |
| vtc_inl (at most 3 %) | 0.021 (typical) to 0.331 (slow) % (vtc_inl, extracted, CI run, also in `signoff/vtc.toml`) | met |
| offset, 30 seeds, 3-sigma (at most 20 mV) | 30 of 30 samples, 3-sigma envelope -15.5 to +15.6 mV (offset, extracted, CI run) | met |
| power (at most 1.5 mW) | 1.142 mW (power, extracted, CI run) | met |
| sndr (at least 21 dB, model) | 23.82 (fast_hot) to 25.47 dB (typical) at four corners, 20.23 dB at slow_cold (model_sndr, model, CI run) | not met at slow_cold (signoff/pending) |
| agreement (at most 0.5 LSB, slow) | 0.516 LSB at transition 14, 0.05 LSB or less at transitions 1 to 5 (agreement, model against extracted, CI run) | not met (signoff/pending) |
| encoder_bench, encoder_reset (0) | 0 failures, 0 unknown outputs (encoder_tb, encoder_reset, Icarus, CI run) | met |
| encoder_route, setup, hold | 0 violations, setup +0.068 ns, hold +0.110 ns (encoder_flow, slow and fast Liberty, CI run) | met |
| fast_clock (stretch, 500 MS/s) | 15 code errors (convert_fast, extracted, CI run) | missed, printed only |
| memory, project (at most 0.1 LSB) | 0.010 to 0.045 LSB (memory, extracted, CI run) | met |
| code_gain_wide / narrow, project (0.8 to 1.2) | wide 0.871 to 1.317, narrow 0.877 to 1.310 (gain, extracted, CI run) | not met at slow_cold (signoff/pending) |
| code_gain_*_typ, project (0.95 to 1.05) | wide 1.025, narrow 1.041 (gain, extracted, CI run) | met |
| sndr_typ, project (at least 21 dB at typical, model) | 25.47 dB (model_sndr, model, CI run) | met |
| tie_margin, rest_margin, timing_decisions, project | tie 170.2 ps or more, rest 296.0 ps or more, 0 wrong decisions (timing, extracted, CI run) | met |
| settle_margin, project (at least 300 ps) | 93.0 (slow), 262.9 (slow_cold), 1419.7 ps or more elsewhere (timing, extracted, CI run) | not met at slow and slow_cold (signoff/pending) |
| timing rows with 45 and 55 % duty, 300 ps edges | settle 58.1 to 189.7 ps; at slow with 55 % one conversion is lost (timing, extracted, CI run) | not met (signoff/pending) |

The datasheet (`doc/datasheet.md`) gives the pins, the default conditions, the code gain against
supply and common mode, the input settling, the clock's range and the plots. Design notes, one
section a file, are in `doc/design_notes.md`; design failures and their fixes in `doc/failures.md`;
the review findings and the runs that cover them in `doc/design_review.rst`; the bias point of the
VTC in `doc/bias_point.md`.

## Commands

Set up and run the main job, one conversion run of the whole converter at typical (it builds the
encoder's co-simulation library and the VTC's layout first):

    make convert

Pass the tests (what CI runs after installing the packages in requirements.txt): the encoder's
library, the short tests of the measurement scripts and the model, then the whole sign-off on every
configuration in signoff/:

    make check

The project needs `signoff`, the sign-off command of this machine kind, besides ngspice (with the
kit's OSDI models), Verilator, Icarus Verilog, the kit's stock OpenROAD flow in `$FLOW_HOME` and the
IHP SG13G2 kit in `$PDK_ROOT`. `signoff run`'s last line is its verdict; only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of rows,
parts and faults not met or not built yet, which CI prints.

## CI time and bench counts

The clean-clone run of `.ci/run` on commit 6585d51 here (empty HOME, eight cores, no other
simulation running) took 113 minutes: setup, tests and layout about 3, `signoff/tadc.toml` 6074 s
of checks and 479 s for its three planted faults (run side by side), `signoff/vtc.toml` about 3.
Verdicts: SIGNOFF OPEN on `signoff/tadc.toml` (23 of 32 rows met, every failed row listed in
signoff/pending, the three faults caught) and SIGNOFF PASS on `signoff/vtc.toml`. That is over the
plan's 100 minutes and its longest run, ramp_wide at fast, took 57 minutes against 30
(signoff/pending, ci-time).

C, the CPU time of one conversion of the whole circuit (about 1,000 PSP devices, the encoder
co-simulated) on one thread, is about 11 s at typical (convert, schematic, machine shared); `make cpu`
measures it again. The times below are each run's start to its figures in the CI run, with eight
runs sharing the eight cores; each run is one thread, so this bounds its CPU time from above
(ngspice reports only wall time here).

| bench | conversions a run | runs | minutes a run | minutes in all |
|---|---|---|---|---|
| ramp_wide | 123 (70 ramp at 0.35 LSB, 45 bisection steps) | 5 | 33.6 to 57.0 | 229 |
| ramp_narrow | 75 (70 ramp at 0.35 LSB) | 5 | 20.6 to 31.5 | 130 |
| offset | 12 (8 bisection steps) | 30 samples | 3.7 to 4.8 | 127 |
| gain | 38 (32 bisection steps) | 5 | 10.9 to 17.1 | 69 |
| timing | 15 | 5 + 4 duty runs | 4.3 to 7.7 | 50 |
| convert | 23 (16 kept) | 5 + fault | 6.3 to 9.4 | 40 |
| model_sndr | VTC table (17 VTC cycles), line deck (12 conversions), Icarus | 5 + fault | 5.5 to 6.8 | 31 |
| agreement | model's parameters, then 62 conversions at slow | 1 | 25.0 | 25 |
| memory | 10 | 5 | 3.1 to 5.3 | 21 |
| power | 43 (40 averaged) | 1 | 17.3 | 17 |
| vtc_inl | 17 VTC cycles | 5 | 2.2 to 2.8 | 12 |
| encoder_flow | synthesis to route, two corners' timing (two cores) | 1 | 9.0 | 9 |
| convert_fast | 21 at 2 ns | 1 | 4.3 | 4 |
| encoder_tb, encoder_reset | Icarus | 1 each | under 0.1 | 0 |

signoff starts the benches in the order of the rows, so agreement and power, the last long single
runs, start after the 30 offset samples and set the end of the checks.

## Layout of the project

- `cells/`: one block a file, hand-written SPICE on sg13_lv devices and the kit's rppd resistors
  and MOS capacitors: `vtc.sp`, `vdl_cell.sp`, `vdl.sp` (level), `arbiter.sp`, `clkgen.sp`,
  `tadc.sp` (top).
- `rtl/encoder.sv`: the encoder; `rtl/encoder_cosim.sv` wraps it in one input and one output vector
  for ngspice's d_cosim.
- `benches/`: the converter's benches (plain ngspice decks with the bench environment in
  `benches/tb/tadc_env.inc`; `agreement.sp` is run by `tools/agreement.py`), block
  characterisation decks in `benches/blocks/` (`tools/blocksim.py CORNER DECK` runs one at a
  corner), the model's line deck in `benches/model/`, and the encoder's Icarus benches in
  `benches/logic/` (`benches/logic/run.sh BENCH`).
- `model/tadc_model.sv`: the real-number model of the converter, which instances `rtl/encoder.sv`;
  `model/tb_sine.sv` and `model/tb_transitions.sv` are its benches. `tools/model_params.py` makes
  its parameter file from block simulations, `tools/model_sndr.py` runs the tone and `tools/fft.py`
  the spectrum. The Python files in `model/` are the Level-1 model of the starving pair
  (`level1.py`), the same with the charge of node S (`dynamic.py`), the kit's VT and KP by the
  two-current method (`extract.py`, which generates `kit_vtkp.json`) and the five-corner bias scan
  (`scan.py`).
- `flow/encoder.sh`: the encoder through the kit's stock OpenROAD flow (its configuration, SDC and
  hooks in `flow/`; `tools/flow_figures.py` reads the reports).
- `tools/`: measurement scripts with their tests in `tools/tests/`; `tools/datasheet_plots.py`
  makes the datasheet's plots from a sign-off run's folders.
- `layout/vtc.py`: the VTC's layout, drawn by a script on the kit's KLayout PCells (`make layout`
  writes `build/gds/vtc.gds`; the GDS and the extraction are build output, not committed).
- `signoff/`: `tadc.toml` (kind models: the whole converter with the extracted VTC, the model and
  the encoder), `vtc.toml` (kind analog: the drawn VTC alone, DRC, LVS and its linearity row), each
  including its copy of the locked limits, and `pending`.
- `benches/crossed.toml` and `tools/crossed.py`: each block's shortest bench at the crossed corners
  (outside CI; doc/crossed_corners.md).
- `doc/`: `datasheet.md`, `design_notes.md`, `bias_point.md`, `design_review.rst`, `failures.md`,
  `crossed_corners.md`, and the plots (PNG) that the datasheet shows.
- `tests/faults/`: planted faults (each a patch that says it is a deliberate test bug);
  `tests/cases/`: test inputs of the scripts and the model.

## References

- A. R. Macpherson, "A Time-Based 5GS/s CMOS Analog-to-Digital Converter", PhD thesis, University of
  Calgary, 2013: ch. 3 (VTC delay equation, Level-1 parameter extraction sec. 3.1.3, differential
  optimisation sec. 3.3), ch. 5.1 (VTC half-cell), ch. 6 (Vernier delay line).
- A. S. Hussein et al., "A 4-Bit 6GS/s Time-Based Analog-To-Digital Converter", sec. III (Vernier line
  with an offset stage, arbiter tie case, re-clocking).
