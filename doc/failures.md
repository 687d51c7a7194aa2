# Design failures met on the way

Each note: what failed, its cause, its fix. Figures name the run that showed them (schematic unless
said otherwise).

## Benches and tools

- **Encoder library not found by d_cosim.** `ngspice vlnggen` names its library after the first
  `*.v` argument; with SystemVerilog sources (`*.sv`) it wrote a file called `.so`. Fix: the Makefile
  renames it to `build/cosim/encoder.so` and fails if no library was made.
- **Encoder ports in the wrong order.** A first co-simulation read code 0 for a thermometer of nine
  ones: d_cosim maps the first listed XSPICE port to the most significant bit of the Verilog vector.
  Fix: the benches list `[rst_n clk t15 ... t1]` and `[d3 ... d0]` (bench environment,
  `benches/tb/tadc_env.inc`).
- **Negative schedule values merged.** `compose v values -0.025 -0.025` gave one value, -0.05: the
  control language read the list as a subtraction. Fix: negative values in parentheses.
- **Bench vectors not zero.** `vector(n)` is 0, 1, ..., n-1, not zeros; the gain search indexed a
  search table with a conversion number and ngspice warned of an index out of range. Fix: every
  table starts as `vector(n) * 0` (plus its fill value).
- **`>` in a control expression.** `let c = (a > 0.6)` stopped ngspice with 'ambiguous output
  redirect'. Fix: the comparison operators `gt`, `lt`.
- **Window switched every conversion.** A first gain bench interleaved its wide and narrow searches
  and switched NARROW before each conversion; the slow cells' enable (ENW, from a small static
  inverter through the 1 kohm pin source) drives 21 switch gates and had not settled by the next
  conversion, so the narrow-to-wide ratio read 1.64 (gain bench, schematic, typical). Fix: each
  window's searches run together, with two settling conversions after NARROW changes; the transitions
  are read from the arbiter outputs T4 and T12 inside the cycle, so a step costs one conversion.
- **Solver accuracy against CPU time.** The XSPICE bridges make ngspice reduce trtol to 1 for the
  whole circuit, which doubles the time points. Overriding it (`xtrtol=7`) halved the CPU time but
  moved the located transitions by up to 4.4 mV (0.44 LSB) against the same circuit with trtol 1
  (gain bench, schematic, typical, both runs started from one snapshot of the cells), while
  `reltol=1e-3` with trapezoidal integration stayed within 1.5 % of the code gain of `gear` with
  `reltol=1e-4`. Fix: the converter benches use `reltol=1e-3` and keep trtol 1.

## VTC (cells/vtc.sp; vtc_inl, vtc_sweep, vtc_stack and vtc_offset benches, schematic, typical unless said)

- **vtc_inl: every point reported "edge missing".** Cause: the 50 % threshold was computed from
  v(vdd), which the deck's save list did not hold, so the threshold was undefined and every
  `meas` failed. Fix: v(vdd) saved; a missing edge writes a non-numeric line, so
  tools/vtc_inl.py exits non-zero.
- **First gain 1.83 ps/mV against 2.0.** Cause: node X carried less parasitic capacitance than
  estimated beside the first timing capacitor. Fix: the timing capacitor is the trim of G
  (retrimmed after every change of load or sizes below).
- **vtc_stack: the first sweep's measures vanished.** Cause: each `dc` opens a new current plot,
  so vectors measured before the second sweep were no longer visible. Fix: values kept in
  string variables (`set`) before the second sweep.
- **Memory of the previous input sample** (vtc_sweep: a flat error floor, -52 dBc at IBIAS 6 uA,
  all from sample n = 0). Cause: inputs stepped 0.9 ns before the CLKV rise had not settled
  (0.6 mV left of an 80 mV step at 6 uA): the input device's channel charge settles through the
  Vconst device, whose resistance rises as VCONST falls (about 0.8 ns at 6 uA, 0.24 ns at
  20 uA); and warm-up cycles at vd = 0 broke the record's periodicity. Fix: inputs stepped 2.0 ns
  after each CLKV rise; the sweep's warm-up cycles at vd_30 and vd_31.
- **Gain moved 3 % when the real vdl_cell replaced the stand-in load** (its input is larger;
  the output inverter's Miller capacitance couples it back onto X). Fix: retrimmed on the real
  cell. G depends on the first delay cell's input: retrim if that cell changes.
- **VTC-alone offset 6.1 mV sigma (18 mV 3-sigma, 30 seeds, typical) with minimum-length clock
  device and output inverter.** Cause: the output inverter's trip point reaches the input
  divided only by (VDD - trip) x gm/I, about 2 (PMOS x0.36, NMOS x0.12 of a 10 mV VT step), and
  the short clock device moved node A (x0.125); the minimum-area devices have 4 to 11 mV VT
  sigma. Fix: clock device 1.5u x 0.5u (a steady cascode: x0.01), output inverter PMOS 6u x 0.25u
  and NMOS 1.4u x 0.5u sized for matching, stack current raised (M3 2.4u x 1.85u) to keep G at
  2.0 ps/mV with the larger X capacitance: 3.6 mV sigma (10.8 mV 3-sigma).
- **Slow OUT fall and OUT above VDD at the slow corner** after the inverter was sized for
  matching (recovery 0.49 ns, OUT up to 1.35 V, X 12 mV short of VDD at the next rise). Cause:
  the large PMOS couples X's precharge edge into OUT, and the long NMOS was weak. Fix: a reset
  NMOS on each OUT driven by CLKV inverted (one small inverter in the block): recovery 0.19 ns
  at slow.
- **A larger discharge helper did not sharpen OUT** (1.5u and 4u: OUT 20-80 % rise 164 ps, then
  293 ps). Cause: the helper's gate is OUT itself, which is below VT while X crosses the trip.
  Fix: a wider, same-area output inverter (W/L 24 PMOS): 185 ps. Not closed: the first delay
  cell's input VT still reaches dt at 1.6 ps per 10 mV (about 1 mV input-referred sigma).
- **`signoff sim --at` with four IBIAS values started four ngspice runs at once** (more than
  the two allowed). Fix: one value per call, or `-j 2`.

## Whole converter

- **No operating point at slow_cold.** The first whole-converter runs at slow_cold failed their
  operating point (gmin and source stepping failed; blocksim run of benches/blocks/cpu_cycles.sp), or
  passed it and then stopped with 'Too many iterations without convergence' after the first
  conversion (convert bench through signoff). Cause: at -40 C the nodes behind the switched-off load
  units and the latches' inner nodes have almost no DC path, and the matrix is near singular;
  `method=gear` alone did not help. Fix: `rshunt=1e10` in every converter bench (10 Gohm from each
  node to VSS, at most 0.12 nA a node, far below the devices' own leakage at hot); the same
  five-conversion run then took 53 CPU seconds. Every converter bench now also checks that each stop
  of its transient came at the scheduled time, and voids its records if not.
