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
