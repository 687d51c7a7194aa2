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
 CLK ──► clkgen ──CLKV (falling edge delayed D_h)──────────────────────────┐
           └──────CLKS (rises D_s after CLK falls) ──► 15 sense amplifiers  │
 IBIAS ──► vtc: Vconst replica ─VCONST─┐   stack replica (gate 0.6 V) ─► VDB (delay stages, clkgen)
 VREF ───► vtc (replica divider only)  │
 VINP ───► vtc half P ─OUTP─► vdl: offset cell (P, units off) ─► 14 slow cells ─ taps P1..P15
 VINN ───► vtc half N ─OUTN─► vdl: offset cell (N, +7 tau)    ─► 14 fast cells ─ taps N1..N15
 NARROW ─► vdl (one of two load units per slow cell, 7 of 14 in the offset cell)
 taps ──► arbiter x15 (NAND SR latch + StrongARM on CLKS) ─T15..T1─► rtl/encoder.sv ─► D[3:0]
```

## Results

All transistor-level figures are of the schematic (no block is drawn yet). Runs named "this
commit" are `signoff sim signoff/tadc.toml BENCH --corner C` on this commit's cells; runs named
"1c1c749" are the same command on the previous line (step-cell load units 0.82u instead of 0.735u,
same VTC, arbiters and clock generator) or the first CI run on that commit. Model figures come from
`model/` (Level-1).

| row (limit) | figure | status |
|---|---|---|
| function_typ: code error at typical (0) | 0 codes (convert, typical, this commit) | met |
| function: code error, every corner (at most 1) | 0 at typical; 1 at slow, slow_cold, fast and fast_hot, where the code gain is 0.77 to 1.16 of ideal (convert, this commit) | met |
| codes_wide, order_wide: missing codes, order errors (0) | 0 and 0 at fast (ramp_wide, this commit); 0 and 0 at typical, fast_hot, slow, slow_cold (ramp_wide, 1c1c749) | met where run |
| dnl_wide (at most 0.6 LSB) | 0.41 LSB at fast (ramp_wide, this commit); 0.058 at typical, 0.229 at fast_hot (ramp_wide, 1c1c749), 0.107 at slow, 0.095 at slow_cold (first CI run, 1c1c749) | met where run |
| codes_narrow, order_narrow (0) | 0 and 0 at fast (ramp_narrow, this commit); 0 and 0 at the other four corners (ramp_narrow, 1c1c749) | met where run |
| gain_ratio (2.0 +- 0.15) | 2.00 typical, 1.96 slow, 2.05 fast, 1.98 slow_cold, 1.94 fast_hot (gain, this commit) | met |
| vtc_inl (at most 3 %, on the extracted VTC) | 0.12 % at typical, 0.28 % at slow (vtc_inl, first CI run; the VTC and its load are unchanged since) | met on the schematic; layout pending |
| offset, 30 seeds, 3-sigma (at most 20 mV) | mean -1.6 mV, sigma 6.4 mV: the 3-sigma envelope reaches -20.9 mV (offset, typical, this commit) | not met (signoff/pending) |
| power (at most 1.5 mW) | 0.88 mW (power, typical, 1c1c749) | met |
| sndr (at least 21 dB, model) | model not built | pending |
| agreement (at most 0.5 LSB, model against slow) | model not built | pending |
| fast_clock (stretch, 500 MS/s) | 15 of 16 conversions wrong (first CI run, 1c1c749) | missed, printed only |
| encoder_bench, encoder_reset, encoder_route, encoder_setup, encoder_hold | not built | pending |

ramp_wide at fast on 1c1c749 found 14 transitions, each one code high: the bench summed the
encoder bridges' output voltages into a code, and a code read a hair below its integer failed the
comparison (doc/failures.md). The bench now rounds each bit; at fast on this commit (signoff sim
ramp_wide) it finds all 15: no missing code, no order error, DNL 0.41 LSB.

Code gain, in codes per volt and as a fraction of ideal (100 wide, 200 narrow); the plan asks 0.75
to 1.2 at every corner before layout, and the specification measures it as the slope of a line
through a window's 15 transitions. The gain bench bisects only transitions 4 and 12, its two
searches taking turns (the input jumps by about 70 mV from one conversion to the next); ramp_wide
locates all 15 on a slow ramp. At fast the two differ by 9 %, which points to a memory of the
previous sample in the gain bench's alternating inputs (not yet run down):

| corner | wide, gain bench | narrow, gain bench | wide, ramp_wide (15 transitions) |
|---|---|---|---|
| slow | 77.5 (0.77) | 152.0 (0.76) | not run on this commit |
| fast_hot | 98.1 (0.98) | 190.0 (0.95) | not run on this commit |
| typical | 103.3 (1.03) | 206.6 (1.03) | not run on this commit |
| slow_cold | 111.3 (1.11) | 220.8 (1.10) | not run on this commit |
| fast | 115.5 (1.16) | 237.0 (1.19) | 126.1 (1.26): over |

All from `signoff sim` on this commit (schematic). On 1c1c749, whose tau was 1.14 times longer,
ramp_wide gave 72.6 (slow), 98.6 (slow_cold), 98.7 (typical) and 101.6 (fast_hot). The five-corner
check stands open in signoff/pending (code-gain-corners).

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

Wall time: the first CI run of the whole sign-off (commit 1c1c749, 8 cores) took 57 minutes
(3418 s for `.ci/run`), within CI's 120 but over the plan's 45; its longest runs are ramp_wide's
(about 25 to 50 min at one corner when the cores are shared). The plan's budget (longest run 20
min, whole CI 45 min) is not met (signoff/pending, ci-time); the run limits in signoff/tadc.toml
(ramp_wide 100 min, ramp_narrow 60, gain 45) keep CI inside its 120 minutes. The offset cells'
load units and their switches, 28 devices a side before, are now four a side (same fingers), which removes 48
of the line's devices.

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
