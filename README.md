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

All transistor-level figures are of the schematic (no block is drawn yet), from the clean-clone
run of `.ci/run` on commit 8f7d64f (`signoff run signoff/tadc.toml`, verdict SIGNOFF OPEN, 81
minutes on this 8-core machine) unless a row names another run. The cells of 8f7d64f are this
commit's. Model figures come from `model/` (Level-1).

| row (limit) | figure | status |
|---|---|---|
| function_typ: code error at typical (0) | 0 codes (convert, typical) | met |
| function: code error, every corner (at most 1) | 0 at typical; 1 at slow, slow_cold, fast and fast_hot (convert) | met |
| codes_wide, order_wide: missing codes, order errors (0) | 0 and 0 at all five corners (ramp_wide) | met |
| dnl_wide (at most 0.6 LSB) | 0.074 (slow), 0.147 (slow_cold), 0.162 (fast_hot), 0.207 (typical), 0.405 (fast) LSB (ramp_wide) | met |
| codes_narrow, order_narrow (0) | 0 and 0 at all five corners (ramp_narrow) | met |
| gain_ratio (2.0 +- 0.15) | 1.937 (fast_hot), 1.961 (slow), 1.984 (slow_cold), 2.000 (typical), 2.052 (fast) (gain) | met |
| vtc_inl (at most 3 %, on the extracted VTC) | 0.110 (fast_hot) to 0.282 (slow) % (vtc_inl) | met on the schematic; layout pending |
| offset, 30 seeds, 3-sigma (at most 20 mV) | mean -1.6 mV, sigma 6.4 mV: the 3-sigma envelope reaches -20.9 mV (offset, typical) | not met (signoff/pending) |
| power (at most 1.5 mW) | 0.870 mW (power, typical) | met |
| sndr (at least 21 dB, model) | model not built | pending |
| agreement (at most 0.5 LSB, model against slow) | model not built | pending |
| fast_clock (stretch, 500 MS/s) | 15 of 16 conversions wrong (convert_fast, typical) | missed, printed only |
| encoder_bench, encoder_reset, encoder_route, encoder_setup, encoder_hold | not built | pending |

The planted fault (NARROW on the slow cells' enable, tests/faults/narrow_polarity.patch) made
function_typ fail in that run, as it should.

Code gain, in codes per volt and as a fraction of ideal (100 wide, 200 narrow); the plan asks 0.75
to 1.2 at every corner before layout, and the specification measures it as the slope of a line
through a window's 15 transitions (ramp_wide, that run; the narrow window's transitions are not
located by any bench yet). The gain bench bisects only transitions 4 and 12, its two searches
taking turns (the input jumps by about 70 mV from one conversion to the next); it reads from
0.4 % higher (slow_cold) to 15 % lower (fast_hot) than ramp_wide, which points to a memory of the
previous sample under its alternating inputs (not yet run down):

| corner | wide, ramp_wide (15 transitions) | wide, gain bench | narrow, gain bench |
|---|---|---|---|
| slow | 81.9 (0.82) | 77.5 (0.77) | 152.0 (0.76) |
| slow_cold | 110.9 (1.11) | 111.3 (1.11) | 220.8 (1.10) |
| typical | 111.7 (1.12) | 103.3 (1.03) | 206.6 (1.03) |
| fast_hot | 115.6 (1.16) | 98.1 (0.98) | 190.0 (0.95) |
| fast | 126.1 (1.26): over | 115.5 (1.16) | 237.0 (1.19) |

Taken on the 15 transitions the spread is 1.54, inside the 1.6 that the window allows, but fast is
over 1.2; a tau about 7 % longer would centre the five corners, with little margin at either end.
The five-corner check stands open in signoff/pending (code-gain-corners).

The bias point of the VTC and its Level-1 five-corner scan: `doc/bias_point.md`, with
`doc/vtc_enob_vs_vconst.png` (VTC ENOB against VCONST, Level-1 at five corners beside PSP at
typical).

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

Wall time: the first CI run of the whole sign-off (commit 1c1c749, on CI) took 57 minutes (3418 s
for `.ci/run`); the clean-clone run of `.ci/run` on commit 8f7d64f on this machine took 81 minutes
(4847 s, of which the spec checks 4454 s and the planted fault 364 s). Both are within CI's 120
minutes but over the plan's 45; the longest single runs are ramp_wide's. The plan's budget
(longest run 20 min, whole CI 45 min) is not met (signoff/pending, ci-time); the run limits in
signoff/tadc.toml (ramp_wide 100 min, ramp_narrow 60, gain 45) keep CI inside its 120 minutes.
The offset cells' load units and their switches, 28 devices a side before, are now four a side
(same fingers), which removes 48 of the line's devices.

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
- `model/`: Level-1 model of the starving pair (`level1.py`), the kit's VT and KP by the two-current
  method (`extract.py`, which generates `kit_vtkp.json`), the five-corner bias scan (`scan.py`), and
  their tests.
- `signoff/`: `tadc.toml` (kind models, including its copy of the locked limits) and `pending`.
- `doc/`: `bias_point.md` (the choice of the bias point), `design_review.rst` (review findings and
  the fixes as built), `failures.md` (design failures met and their fixes), plots.
- `tests/faults/`: planted faults (each a patch that says it is a deliberate test bug).

## References

- A. R. Macpherson, "A Time-Based 5GS/s CMOS Analog-to-Digital Converter", PhD thesis, University of
  Calgary, 2013: ch. 3 (VTC delay equation, Level-1 parameter extraction sec. 3.1.3, differential
  optimisation sec. 3.3), ch. 5.1 (VTC half-cell), ch. 6 (Vernier delay line).
- A. S. Hussein et al., "A 4-Bit 6GS/s Time-Based Analog-To-Digital Converter", sec. III (Vernier line
  with an offset stage, arbiter tie case, re-clocking).
