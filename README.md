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

Figures from transistor-level runs are of the schematic (no block is drawn yet), from the
clean-clone run of `.ci/run` on commit d516c44 (signoff run, `build/signoff/tadc`) unless a row names
another run; that run had not finished every bench when this was written, and the rows it had not
reached are judged by CI. Model figures come from `model/` (Level-1).

| row (limit) | figure | status |
|---|---|---|
| function_typ: code error at typical (0) | 0 codes (convert, typical) | met |
| function: code error, every corner (at most 1) | 0 at typical, fast, fast_hot; 1 at slow and slow_cold (convert) | met |
| codes_wide, order_wide: missing codes, order errors (0) | 0 and 0 at slow and slow_cold (ramp_wide); typical, fast, fast_hot not finished in that run | met where run |
| dnl_wide (at most 0.6 LSB) | 0.107 LSB at slow, 0.095 at slow_cold (ramp_wide) | met where run |
| codes_narrow, order_narrow (0) | 0 and 0 at typical, slow, slow_cold (ramp_narrow) | met where run |
| gain_ratio (2.0 +- 0.15) | 2.00 typical, 2.02 fast, 1.97 fast_hot, 2.03 slow_cold (gain bench, that run); 1.97 at slow (signoff sim gain with the bench's read of T moved to 60 ps before the CLK rise, this commit) | met |
| vtc_inl (at most 3 %, on the extracted VTC) | 0.12 % at typical, 0.28 % at slow (vtc_inl, schematic: the VTC is not drawn yet) | met on the schematic; layout pending |
| offset, 30 seeds, 3-sigma (at most 20 mV) | not reached in that run; block estimate 14.5 mV from the VTC alone (10.8 mV 3-sigma, vtc_offset bench, 30 seeds), the line (1.24 and 1.85 ps a cell) and the arbiter (0.91 ps) | judged by CI |
| power (at most 1.5 mW) | 0.88 mW (signoff sim power at typical, schematic, an earlier snapshot of the line) | met |
| sndr (at least 21 dB, model) | model not built | pending |
| agreement (at most 0.5 LSB, model against slow) | model not built | pending |
| fast_clock (stretch, 500 MS/s) | not reached in that run | printed only |
| encoder_bench, encoder_reset, encoder_route, encoder_setup, encoder_hold | not built | pending |

Code gain of the wide window in codes per volt (ideal 100; the plan's window 75 to 120): 74.7 at
typical, 82.6 at fast and 71.2 at fast_hot (gain bench, that run); 67.5 at slow (signoff sim gain,
this commit's bench) and 72.6 from the 15 transitions of ramp_wide at slow; 98.6 at slow_cold (15
transitions of ramp_wide). That run's gain bench read the arbiters too early at slow and slow_cold
(doc/failures.md); its figures there are not used. The spread over
these corners is about 1.4 to 1.46, inside the 1.6 that the window allows, but the gain is centred
low: typical, slow and fast_hot lie under 75 (signoff/pending, code-gain-corners).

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

Wall time: the clean-clone run of `.ci/run` on commit d516c44 shared the 8 cores with four other
simulations and had not finished after 48 minutes, when its ramp_wide runs at typical, fast and
fast_hot were still going. The plan's budget (longest run 20 min, whole CI 45 min) is not met (signoff/pending,
ci-time); the run limits in signoff/tadc.toml (ramp_wide 100 min, ramp_narrow 60, gain 45) keep CI
inside its 120 minutes.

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
