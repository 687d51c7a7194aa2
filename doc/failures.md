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

## Arbiter and clock generator (cells/arbiter.sp, cells/clkgen.sp; arb_split, arb_offset and clkgen_t benches, schematic)

- **The arbiter latch does not resolve a 1 ps split within 100 ps.**
  - Failed: the NAND latch took 150 to 190 ps to separate QA and QB by 0.8 VDD after the later tap edge. It stayed at that speed at every size that was tried.
  - Cause: at the tie both outputs sit near 0.58 V. With a VT of about 0.5 V (sg13_lv at 1.2 V) the cross-coupled devices have little overdrive there. The regeneration time constant is 27 ps even for a bare inverter pair, and 30 to 36 ps in the NAND latch.
  - Fix: none inside the latch. The sense-amplifier flip-flop reads a partly resolved latch correctly. arb_split shows a 1 ps split giving the right T when the later tap rises only 25 ps before CLKS. The latch figures are still printed (latch_resolve_*).
- **The tie skew was too large.**
  - Failed: a feedback NMOS 5 % wider on the A side gave an offset of +1.2 ps, so a +1 ps split read 1.
  - Cause: the offset is very sensitive to the feedback device's strength.
  - Fix: 2 % wider (2.04u against 2u), which gives +0.4 ps at typical.
- **The input pair was too small for the mismatch budget.**
  - Failed: with XNA/XNB at w=1u, the offset sigma was 1.5 ps over 30 samples, with one sample at +6 ps.
  - Cause: the input device's VT mismatch divided by the tap slope dominates, at 0.06 ps/mV. Next comes the feedback NMOS at 0.025 to 0.03 ps/mV. L and W mismatch add nothing measurable.
  - Fix: input and feedback NMOS at w=2u. Sigma is now 0.91 ps over 30 samples (signoff seeds 1 and 2).
- **The offset bench moved its stimulus a cycle late.**
  - Failed: the first bisection bench changed the B-tap pulse source with `alter` between cycles. Every arbiter converged to about 0.1 ps whatever its mismatch; one converged to +7.9 ps.
  - Cause: a pulse source changed by `alter` during a stopped transient applied the new delay late, and sometimes not at all. The splits the arbiters actually saw lagged the bisection by one or more cycles.
  - Fix: the sources are behavioural 50 ps ramps, whose edge time is a DC control source. `alter vcbK dc = ...` takes effect at once; checked by measuring the tap splits in the waveforms.
- **The offset spread was the bench's, not the arbiter's.**
  - Failed: the first mismatch run gave 2.5 ps sigma.
  - Cause: the bench's tap inverters carried mismatch too.
  - Fix: bench devices carry mm_ok=0.
- **Control vectors overwrote node voltages.**
  - Failed: the resolve-time measure of the tie failed, and T readings were garbled.
  - Cause: `let b1 = ...` and `let t8 = ...` in the control section replaced the node-voltage vectors b1 and t8.
  - Fix: every control vector is named m_*.
- **'>' in a control-section condition redirected output to a file.**
  - Failed: `let b = x > vh` gave wrong values and wrote a file named vh.
  - Cause: ngspice's shell reads '>' as redirection.
  - Fix: use gt, lt, ge, and, or, not.
- **The clock generator's CLKV rising edge was slow.**
  - Failed: the first version, with four gates including the delay stage's capacitor node, delayed CLKV's rise by 290 ps.
  - Cause: the rising edge had to recharge the D_h capacitor before reaching CLKV.
  - Fix: CLKV = NAND(CKB, XH1) = CLK or (the delayed CLK). CLK's rise passes two gates (94 ps at typical with the real VTC load) and the delay sets only the falling edge.
- **D_h and D_s moved when the real VTC took over VDB.**
  - Failed: with the VTC's VDB (0.459 V at typical, against 0.464 V from the bench diode), D_h was 1.19 ns and D_s 0.85 ns.
  - Fix: capacitor lengths retuned (XHC l=0.62u, XSC l=0.35u), giving 1.107 ns and 0.801 ns.
- **The offset bench read T before it settled at the slow corners.**
  - Failed: arb_offset at slow gave offsets pinned at +-4 ps.
  - Cause: T was read 3.89 ns into each cycle. At slow, CLKS rises 3.63 ns into the cycle (3.13 ns after CLK) and T settles about 0.37 ns later.
  - Fix: T is read 60 ps before the next CLK rise, the encoder's register time. The taps fall 3.95 ns into the cycle, after CLKS at every corner.
- **'stop when time = t' missed stops after the second resume, at slow.**
  - Failed: the bisection skipped cycles.
  - Cause: no time point landed exactly on t. A breakpoint source did not help.
  - Fix: `stop when time > t`, deleted with `delete all` once met, then the next stop is set.
- **Sentinel checks counted good reads as failed.**
  - Failed: `if m_tv lt 0` flagged a T read low that settled at -1e-5 V.
  - Fix: sentinel -1, checked as lt -0.5.

## Vernier delay line (cells/vdl_cell.sp, cells/vdl.sp; vdl_tau and vdl_line benches, schematic, typical unless a corner is named)


1. Cell far too slow at the planned current. With the starving device at 4 x the VDB diode
   (40 uA) and units of about 0.75 fF, the fast cell took 126 ps (target 40-50 ps).
   Cause: the second inverter's PMOS conducts well only once X has fallen to about 0.4 V (an FO4
   inverter of this kit measures 80 ps at typical), and X falls slowly at low current; the next
   cell's input is most of the load, so scaling the whole cell up gains little.
   Fix: starving device at 45 x the diode, units of about 10 ps each, second inverter skewed
   3u/1.2u: 64 ps. The 40-50 ps target and the 0.9 ns latency are not met (1.40 ns on the P side).

2. tau_wide / tau_narrow 2.05 at typical and 2.10 at fast_hot. Cause: the R*C of the unit's
   switch (one finger, 0.8u) against its 7 fF unit is a sizeable part of the X ramp, so a unit
   adds more delay when X is slower (more units on). Fix: switch and MOS capacitor as two fingers
   with a shared drain, switch wider relative to its unit: ratio 1.99 to 2.02 over the five
   corners (vdl_tau).

3. Reset (falling input edge) 120 to 230 ps per cell with a small reset PMOS and a small
   second-inverter NMOS. Cause: the input NMOS keeps X low until IN falls below its VT, then a
   small PMOS charges a large X. Fix: PMOS 1.8u and NMOS 1.2u (82/100 ps per fast/slow cell),
   traded against the information delay. Not met: the low phase takes 1.5 to 1.66 ns to travel
   the line at typical (target about 1 ns).

4. First step of the line 4 to 8 ps short (wide). Cause: X of the N-side offset cell (14 units on)
   falls 5 to 8 times slower than X of the P side; its second inverter passes the slow slope to
   tap N1, and the first fast cell is slower with a slow input edge. Fix: two inverters after the
   offset cell on both sides; the first step is then within 0.6 ps.

5. Offset 6.5 to 6.8 tau instead of 7. Cause: a step-cell unit also slows the cell's output edge
   and so the next slow cell; the offset cell's buffer stops that, and in the offset cell the slow
   X lets the second inverter switch near its static trip. Fix: offset-cell units 3.7 % (both
   windows) and 6.1 % (wide only) longer than step units; t(N8) - t(P8) at dt = 0 is -0.5 ps (wide)
   and -0.3 ps (narrow) at typical. Not fixed: offset / tau moves with the corner (see report).

6. tau from the cell bench (20.1 ps) did not match the line (21.7 ps). Cause: the bench drove the
   slow cell from a fast cell; in the line a slow cell drives a slow cell, whose slower output edge
   makes it slower still. Fix: in benches/blocks/vdl_tau.sp the two previous stages and the next
   one are in the same state as the cell under test.

7. With cells/arbiter.sp on bare line nodes the steps depended on which arbiter input leads:
   22.5 ps where P leads and 19 ps where N leads (1u arbiter input devices), 23.7 and 16.4 ps
   (2u): t(N8) - t(P8) = -22 ps (wide) and -16 ps (narrow) at dt = 0, and the steps that set the
   code thresholds (P leading at every earlier tap) were 2 to 3.5 ps above tau in both windows,
   which would pull the narrow/wide gain ratio to about 1.8. Cause: the NAND latch loads its
   trailing input less than its leading one (the trailing side's source node is pulled below VSS
   when the other output falls, then floats up with the input). A small test with ideal drivers
   showed only 0.3 ps; behind real starved cells the output edge is slow and the load matters
   more. Fix: a two-inverter buffer (vdl_tap) between each line node and its tap; the steps are
   then within +-0.8 ps and t(N8) - t(P8) within 0.5 ps. Costs 120 devices and about 0.13 mW.

8. Delay sigma of the slow cell 2.9 ps (limit 2.3 ps) with the starving device at 30 x the diode.
   Cause: mismatch spread over all devices (input pair, output pair, units, XS each 0.7 to 1.6 ps
   in a per-group run); larger XN1 or XN2 alone made it worse (3.3 to 3.5 ps). Fix: starving
   current raised to 45 x the diode with the units lengthened to keep tau: 1.24 ps (fast cell),
   1.85 ps (slow cell), with the same energy per cycle and a faster cell.

## Gain bench timing at the slow corners

- **Code gain at slow read from a stale arbiter output.** The gain bench first read T4 and T12 at
  its input stop, 0.3 ns before the next CLK rise. At slow the sense amplifiers settle only about
  0.4 ns after CLKS, late in the cycle, so the bench read the previous conversion's decision: the
  clean-clone CI run of the first cut gave 49 codes per volt at slow from the gain bench against
  72.6 from the 15 transitions of ramp_wide (schematic), and 82.6 against 98.6 at slow_cold. Fix:
  two stops a conversion, the input set 0.8 ns before the CLK rise and T read 60 ps before it,
  where the encoder registers it; the two searches of a window take turns, so a step still costs
  one conversion. The offset bench runs at typical only, where T has settled by its read, 0.3 ns
  before the rise.

## Benches in the first sign-off run on CI

That run (clean clone on CI, commit 1c1c749, schematic) failed on two benches; both were rerun here
with `signoff sim` on the same commit at one corner.

- **offset: all 30 runs voided.** The bench stored its read of T8 in a control vector named `t8`,
  the name of the node it reads (`let t8 = v(t8)[n] / vdd`). From the next read on, ngspice warned
  'upper limit 1377 should be 277' at every step (the read no longer indexed the node's vector),
  and signoff voids a run on such a line, so the row had no value. Fix: the read is stored as
  `t8now`; the nominal run (`signoff sim ... offset --samples 0`, typical) then printed no such
  warning and -0.47 mV. Control vectors in the benches are not named after nodes.
- **ramp_wide at fast: 14 transitions, each one code high, the last missing.** The code was the sum
  of the encoder bridge outputs' voltages (0 or 1 V) weighted by 2^i. Every bracket the bench took
  from its ramp lay at the next code's first sample and code 15 was never counted, the pattern of
  a code read a hair below its integer (14.99999 fails `code >= 15`); at typical and fast_hot the
  same bench found all 15. Fix: each bit is compared with 0.5 before the sum (convert, ramp_wide,
  ramp_narrow, convert_fast).

## Code gain over the corners (second review of the plan, case C1)

- **The first gain figures were low at every corner, not only at slow.** The first CI run's gain
  bench gave 74.7 codes per volt at typical and 71.2 at fast_hot (wide), while the 15 transitions
  of ramp_wide on the same line gave 98.7 and 101.6 (signoff sim ramp_wide, commit 1c1c749): the
  early read of T (previous section) had lowered the gain bench's figures at those corners too, so
  the 'centred low' finding of the first cut was largely the bench's. The gain bench and ramp_wide
  do not measure the same slope (two transitions, 4 and 12, against a line through 15): at slow,
  with the corrected bench, 67.5 against 72.6.
- **Wide gain centred, narrow gain over 1.2 at fast.** With the step-cell units shortened from
  0.82u to 0.72u (tau 17.2 ps wide, 8.6 ps narrow at typical, vdl_line) the gain bench gave, wide:
  78.4 (slow), 99.2 (fast_hot), 105.3 (typical), 114.1 (slow_cold), 119.6 (fast) codes per volt,
  inside 75 to 120; narrow: 154.5, 190.0, 210.5, 229.1, 245.6, the last above 240. The narrow
  window's spread (1.59) is larger than the wide one's (1.53) because the narrow/wide ratio moves
  from 1.92 (fast_hot) to 2.05 (fast). Fix: units 0.735u, which centres both windows between
  their limits on the gain bench (offset-cell units 0.75u and 0.765u re-centred with it).
- **The gain bench and ramp_wide disagree at fast.** With the 0.735u units the gain bench gave
  115.5 codes per volt at fast (transitions 4 and 12 at -34.5 and +34.8 mV), while ramp_wide's 15
  transitions gave 126.1 (4 and 12 at -31.1 and +32.4 mV). Both ends move inwards by the same
  3.4 mV, about 5 % of the 69 mV jump between the gain bench's alternating inputs, which points to
  a memory of the previous sample; not run down yet. In the clean-clone CI run of 8f7d64f the two
  benches differ from 0.4 % (slow_cold) to 15 % (fast_hot). The specification measures code gain on
  the transitions, so the wide window is over 1.2 at fast (signoff/pending, code-gain-corners).

## Offset of the whole converter (offset bench, 30 seeds, typical, schematic)

- **3-sigma envelope -20.9 mV against 20.** Mean -1.6 mV, sigma 6.4 mV (offset, this commit). The
  row stands in signoff/pending. Where it comes from, with the kit's mismatch sections and fixed
  seeds (line-only decks made from benches/blocks/vdl_line.sp, wide window, both offset cells
  driven from one node, not committed): t(N8) - t(P8) has a sigma of 8.2 ps (16 seeds), 4.5 mV
  at the 1.82 ps/mV of the VTC in the converter; the VTC alone gives 3.6 mV (vtc_offset). Of the
  line's part, t(N1) - t(P1), the two offset cells and the first tap buffers, has 7.0 ps (16
  seeds); with mismatch on the N-side offset cell alone 2.5 ps (8 seeds), and on its starving
  device alone 2.7 ps (8 seeds). Sensitivities (vdl_line, typical, 5 mV in series with one gate):
  1.09 ps/mV for the N-side offset cell's starving device, 0.25 for its second inverter's input,
  0.09 for its buffer, 0.18 and 0.09 for a slow and a fast step cell's starving device, 0.09 for
  a tap buffer's input. With mismatch on the N-side offset cell's input switch XN1 alone (1.5u x
  0.13u) the sigma is 4.0 ps (8 seeds): as large as the starving device's, though the cell's
  comment means XN1 to be a cascode that M follows. Likely cause (from the sizes, not yet seen on
  a waveform): at 45 x the VDB diode the cell draws about 0.45 mA, near what a 1.5u device
  carries at VGS = VDD, so M falls with X, the starving device leaves saturation before X reaches
  the trip, and XN1's VT and length set the current; the same would hold in every step cell.
  Eight-seed sigmas are within about 25 %, so the split is rough. Not fixed yet: a wider XN1 (with the VTC's gain retrimmed for the larger input
  load and the offset cells re-centred) is the next attempt.

## Offset cells, second attempt (cells/vdl.sp; vdl_mm, vdl_centre, vdl_ofs_sens and vdl_line benches, schematic, typical unless a corner is named)

- **A wider input switch alone broke the offset's tracking over the corners.** With XN1 of the
  offset cell at 3u and the step cell's current, centred at typical, the offset was 5.9 tau at
  slow_cold and 7.9 tau at fast_hot (wide, vdl_centre). Cause: in the step cells the starving
  device XS is not saturated (node M sits near 0.13 V), so their current depends on VDD and on
  XN1; the wide switch saturated XS in the offset cell only. Fix: the offset cell is the step cell
  at twice its width (two 1.5u switches, XS of 90 fingers), the same current per unit width.
- **A longer starving device lost the current ratio.** XS at 90u x 0.6u: at the bench VDB, 45u x
  0.6u carries 0.97 / 0.87 / 1.07 of the 45u x 0.3u current at typical / slow / fast (short-channel
  threshold shift), and the cell's current then came from XN1. Fix: L stays 0.3u, the width doubles.
- **Every sensitivity read 0.0002 ps.** `alter @n.$m_dev...` does not expand a control variable
  inside a device path, so nothing was altered (vdl_ofs_sens). Fix: build the name first
  (`set m_name = "n.{$m_dev}.nsg13_lv_nmos"`), then `alter $m_name delvto = ...`.
- **Tap buffer mismatch 1.45 ps a tap.** The first inverter's 0.5u NMOS carries the information
  edge (15 mV threshold sigma). Fix: NMOS 1u and PMOS 0.5u, the same input area: 0.67 ps.
- **The line still misses its share at tap 8.** After the change, 30 line-only samples (vdl_mm)
  give a sigma of 5.25 ps at tap 8 (6.12 before), 3.62 ps at tap 1 (3.90 before); the seven step
  pairs and tap buffers alone, t(N8) - t(P8) less t(N1) - t(P1), give 4.85 to 5.21 ps against the
  4.7 ps of the budget. Cause: the step cells' XS is not saturated (above). Not fixed in this
  attempt: the step cell is the next one to change, and with it tau and the centring.

## Clock generator, self-timed (cells/clkgen.sp, cells/arbiter.sp; timing and clkgen_t benches, schematic)

- **Every other conversion skipped at slow (first self-timed version).** CLKV fell only 0.25 to
  0.4 ns before the next CLK rise, and FIRED cleared through a long gate chain, so it was still set
  at the rise and held CLKV low for the whole cycle. Fix: the tap detector is gated by CLKV, so it
  resets as soon as CLKV falls, and FIRED lets go a few gates later.
- **CLKV stuck high at slow_cold.** ARM's pull-up (two 0.3u PMOS in series) did not set ARM in the
  150 ps during which both last taps were low, so CLKS never fired, and the hold timer, longer than
  the clock's low time, never ended the conversion. Fix: ARM pull-up 0.6u. A lost conversion is
  still not recovered at slow with a 55 % clock (the timer's 1.9 ns is longer than the 1.8 ns low
  time).
- **No operating point at slow_cold (gmin and source stepping failed).** A latch that held CLKV
  closed a loop through the VTC and the line; with that loop removed it still failed, for a reason
  not isolated. Fix: CLKV's hold comes from a timer started at the CLK fall, not a latch, and the
  cell carries a `.nodeset` hint.
- **CLKS never rose at slow with a timer started at the CLKV rise.** The timer expired at 3.0 ns,
  before the taps arrived. Fix: the timer runs from the CLK fall.
- **Setup delay spread 2.4x over the corners.** Gate delay alone gave 143 ps (fast) to 338 ps
  (slow) (clkgen_t). Fix: an rppd resistor in the path: about 2.0x. The settle margin at slow is
  then 301.5 ps against 300 (timing bench): not yet comfortable.
- **Rest margin 43 to 61 ps at slow.** CLKV fell after CLKS, so the slow line's reset started late.
  Fix: FIRED is taken ahead of the RC and drives CLKV's pull-down directly: 320 ps.
- **Timing bench: arbiter 1's tap fall missed at slow.** The measurement window ended at the next
  CLK rise, and at slow the tap falls after it. Fix: the window runs 1 ns further.
- **Timing bench: tie aims landed at -2.3 and +0.67 ps (targets -1.1 and +1.1, typical).** They
  were extrapolated from the 75 and 85 mV probes. Fix: each aim uses the two nearest earlier
  conversions.
- **Timing script dropped a 1.0 ps split.** Recomputed from times in ns it came out as 0.99999.
  Fix: the script reads the deck's split column.

## VTC memory and code gain (cells/vtc.sp; vtc_memory, vtc_codegain and vtc_inl benches, gain bench, schematic)

- **Memory of the previous sample (design review S1).** The 7-to-8 transition moved 19.1 mV at
  fast_hot and 11.1 mV at typical between a previous sample at +120 mV and one at -120 mV
  (vtc_memory). Cause: node S settled only through the Vconst device, in about 1 ns. With a reset
  of S alone 0.9 mV remained at slow: the input device's long channel then settled from the S end
  only. Fix: reset NMOS on both S and A during precharge: at most 0.012 mV at the five corners.
- **The resets cut G by a third.** With CLKVB on the resets and CLKV on the clock device, G fell
  from 1.67 to 1.08 ps/mV at fast_hot: the A reset and the clock device conducted together for
  about 0.1 ns at each rise, and X lost 0.45 V. Fix: the stack is clocked from CLKVD, one gate
  after CLKVB, so the resets are off first. It adds about 54 ps to d0 at typical.
- **The first vtc_codegain run took 14 CPU minutes.** A 2 ps print step capped ngspice's time step.
  Fix: 5 ps.
- **Code gain over the corners from VDB alone.** With the stack copy alone feeding the VDB mirror,
  the code gain spread from 0.81 (slow) to 1.10 (fast) in the vtc_codegain proxy. Cause: the
  replica current falls at ss and hot, and tau follows it. Fix: half the mirror input is a copy of
  IBIAS (0.86 to 1.10 at the same typical). Two parts in three gained only 0.87 at slow, because tau
  moves only as I(VDB)^-0.5 (19.13 / 17.31 / 16.35 ps at 8 / 10 / 12 uA, vdl_tau variant).
- **Code gain still follows the supply.** At 1.08 V, G falls 22 % and tau rises 10 % at the same VDB
  current (20.85 ps at 1.08 V against 19.13 ps at 1.2 V, 8 uA). Cause: the step cell's input switch
  XN1 (gate at VDD) sets part of the cell's current, so tau does not follow the VDB current alone.
  A weaker output NMOS in the VTC moved G's drop only from 22 % to 19 %. Not fixed: the step cell
  must change (its starving device saturated), with the line's centring after it.

## Clock generator, second attempt on review findings K1 and K2 (not kept; clkgen_t and timing benches, schematic)

- **A wider detector lost conversions at slow.** Detector 2u/4u (from 1u/2u) with a 6 kohm rppd
  improved the tie margin at fast, but at slow the conversions right after a +-120 mV conversion
  got no CLKV fall, no CLKS and no tap edges (timing bench). Cause: the previous conversion's taps
  came 80 to 120 ps later, so ARM was not set in time (review K1); why a detector change moves the
  taps is not found. A ramp_wide run at slow with that draft read one order error and a DNL of
  0.64 LSB. Fix: the draft was not kept.
- **A 15 kohm rppd made the setup longer, not flatter.** Setup 264 ps at fast and 475 ps at slow
  (clkgen_t). Cause: the resistor's own capacitance and its rise at the hot slow corner; the 5 kohm
  RC is only 45 to 59 ps of a delay that gates set (128 ps at fast, 298 ps at slow). Fix: none in
  the RC; the gates after it must be rebuilt (signoff/pending).
- **A hold timer from the CLKV rise had no window at slow.** It must outlast the latest DONE (about
  3.1 ns) and release before the next CLK rise after its own 0.4 ns reset, which left about 0.15 ns
  against the 0.44 ns that the timer moved between slow and slow_cold; every second conversion was
  lost there. The timer's node fell only 0.18 V/ns, so its trip time followed the capacitor
  closely (3.23 ns at l = 1.52u, 3.87 ns at 1.68u). Fix: not kept; the next attempt forces one
  precharge at the CLK rise when FIRED is low and a last tap is high.

## Whole converter with the self-timed clock (clean-clone CI run of 191dd88, schematic)

- **Three offset samples without a value.** At typical, mismatch samples 16, 21 and 24 failed their
  operating point (dynamic and true gmin stepping, source stepping, then the transient operating
  point), so the row could not be judged although the other 27 give a 3-sigma envelope of 14.4 mV.
  A direct `op` of the same netlists converges by source stepping, and without the clkgen's
  `.nodeset` by gmin stepping at once: the hint that the slow_cold corner needed is what fails
  under mismatch. Not fixed yet: the operating point of the clkgen must converge without a hint,
  or from a defined start of its latches, at every corner and sample (signoff/pending).
- **convert_fast out of step.** At 500 MS/s the transient stopped off its schedule after nine
  conversions, so the stretch row has no value (it gates nothing). The self-timed CLKV falls
  2.16 ns after the CLK rise at typical, past the 2 ns period; not run down yet.

## Memory at slow, found in the line (cells/vdl.sp; memory bench with probes, vtc_memory, vdl_centre, schematic, slow)

- **The 7-to-8 transition moved 0.124 LSB between previous samples of +120 and -120 mV at slow.**
  The VTC alone was clean there even with a 0.65 ns precharge (vtc_memory with CLKV high 3.3 ns of
  4: 0.067 mV), and the VTC's output split in the converter moved only 0.45 ps, but the tap-1 split
  moved 6 to 7 ps with the tap-8 split. Cause: the offset cells' node X (28 load units) was reset
  by a single vdl_cell's XP1 and was still 0.2 to 0.5 V short of VDD at the next CLK rise (0.56 V
  after +120 mV, 0.69 V after -120 mV on the N side), because CLKV falls about 150 ps later after
  a +120 mV sample. Fix: XP1 of the offset cell at three cells' width (5.4u): the tap-8 split then
  moves 0.28 ps against 5.5 ps with the same clkgen (scratch copy of the memory bench at slow),
  and the line's centring moves by 0.016 tau at typical and 0.054 tau at slow (vdl_centre).

## Code gain against the supply, four more variants (cells/vtc.sp, cells/vdl_cell.sp in scratch copies; vtc_codegain, typical, schematic)

Code gain (wide) at VDD 1.08 / 1.2 / 1.32 V, with G and tau at 1.08 V against 1.2 V:

| variant | code gain | G at 1.08 V | tau at 1.08 V |
|---|---|---|---|
| as built | 0.682 / 0.986 / 1.209 | -23 % | +11 % |
| step cell XN1 3u (XS saturated) | 0.940 / 1.256 / 1.492 | -23 % | +2.7 % |
| step cell XS 30u (0.3 mA) | 0.541 / 0.735 / 0.876 | -23 % | +4.4 % |
| VTC clock device 3u / 0.5u | 0.967 / 1.229 / 1.440 | -12.5 % | +11 % |
| VTC clock device 3u / 0.25u | 0.872 / 1.120 / 1.329 | -13.5 % | +11 % |

- **tau does not fall with VDD even with XS saturated.** Cause: the step cell's swing is VDD less
  the trip of its second inverter, which sits a PMOS threshold and overdrive below VDD, so tau keeps
  no trace of VDD; saturating XS only stops tau rising.
- **G falls 23 % at 1.08 V.** Cause: the clock device's gate is at VDD, so the cascode node A falls
  with VDD and takes the input device to the edge of triode. A wider clock device halves the drop
  (and raises G by 13 to 25 %, which the timing capacitor at X, near its smallest size already, cannot take back).
- **At ff, 1.08 V, 105 C (a crossed corner) the VTC's gain collapses.** G 0.72 ps/mV and code
  gain 0.39 (vtc_codegain and vtc_inl at that corner, schematic). Cause: as above, the cascode node A
  under a clock device whose gate is at VDD; the fast, hot stack needs more overdrive there. A clock
  device of 3u gave 0.78 there, and 1.01 with its half-size replica at 1.5u and the timing capacitor
  at 1u x 0.6u; 4.5u (replica 2.25u, capacitor 1.4u x 0.6u) gave 1.31, but G at
  typical rose 25 to 80 % with it, and the timing capacitor at X is already near its smallest
  size, so the code gain cannot be brought back at typical without a slower line (more tau) or a
  wider input device: G at ff, 1.08 V, 105 C stays about 0.66 to 0.72 of typical's in every
  variant. Listed (crossed-corners).
- Not adopted in this stage: both changes move d0, tau and the centring, and the VTC was being
  drawn. The two together would leave about -16 % at 1.08 V; tracking needs a swing in the delay
  cells that follows VDD as the VTC's does. Stays listed (code-gain-supply).

## The VTC drawn (layout/vtc.py, cells/vtc.sp; signoff/vtc.toml, vtc_inl bench, schematic and extracted)

- **Four 0.6u input fingers raised G 4.6 % and d0 by 12 ps** against one 2.4u device (vtc_inl,
  typical, schematic). Cause: narrow fingers carry 4.4 % less current at VGS 0.7 V (operating
  point); giving them the old device's junction areas did not help. Fix: 0.62u fingers.
- **The first extracted VTC had G 1.08 ps/mV, d0 0.70 ns and INL 0.58 %.** Cause: 14 to 16 fF of
  wiring on node A (tracks at 0.6 um pitch). X, precharged to VDD, shares its charge with A, reset
  to VSS, at each CLKV rise, so A's capacitance against X's sets G. Fix: tracks at 1.0 um pitch and
  0.2 um wide, the input row turned so that A stays in one band, the precharge PMOS turned so that X
  stays out of the top band.
- **47.6 ps (about 32 mV) of offset at vd = 0 and INL up to 1.7 % (extracted).** Cause: the A and S
  tracks of the two halves ran on different levels, so CLKVB coupled 1.9 fF into AP and 0.15 fF
  into AN (about 11 ps per fF of imbalance on A). Fix: twin nets that cross the axis swap levels
  near it in blocks of four whole levels, twins side by side share a level, both halves' nets get
  mirrored lanes: 2.3 ps (about 1.5 mV) and INL 0.05 %.
- **308 Metal1 spacing errors in the first DRC.** Stubs were drawn from terminal positions taken
  before the rows were stacked. Fix: terminals follow their device. Then pSD spacing at the tie
  ring's corners, the latch-up tie distance in the inner rows and the minimum Metal2 area of a
  one-terminal track: a pSD ring, ties in rows 1 and 3, a minimum track length.
- **Stubs between the two matched rows crossed in loops at most input-row gaps.** Fix: a 1.6 um
  gap; the script now stops with a message when stubs would cross.
- **The extracted VTC's gain was 16 % low: G 1.50 ps/mV at typical** against 1.79 of the schematic
  that set the code gain (1.65 with the schematic's wire estimates removed), and convert read one
  code out at typical (narrow window). Cause: the charge shared from X into A above. Fix: the timing
  capacitor at X from 0.3u x 0.175u to 0.6u x 0.5u, trimmed on the extracted netlist: G 1.77 ps/mV
  (1.0u x 0.5u gave 1.97) at typical. Over the corners the extracted G moves from the schematic's
  by 0.83 (fast_hot) to 0.98 (slow_cold) of it, before the trim.

## Clock generator, rebuilt (cells/clkgen.sp; clkgen_t, clkgen_miss, timing and convert benches, schematic unless the drawn VTC is named)

- **The CLKS latch had no state at DC.** The operating point needed a `.nodeset`, and that hint
  made three mismatch samples of the offset bench fail. Cause: CLKSI = NOT(DD and (CLKSB or CLKV))
  held its state only while CLKV was low, as it is at DC. Fix: the latch sits ahead of the RC and
  is cleared once both last taps are low; all converter operating points converge with no hint
  (30 of 30 typical mismatch samples in an operating-point-only deck).
- **The RC into the large CLKS driver.** 5 kohm gave a setup delay of 227 ps (fast) and 378 ps
  (slow); the driver fed by the RC's slow edge took 198 ps at slow. A three-inverter taper with a
  MOS capacitor gave 235 / 446 ps, a 24u / 12u driver with 1.4 kohm 209 / 404 ps (SB's pull-down,
  not the rppd, set the RC). Fix: SB's pull-down doubled, one 12u / 6u driver, 3.5 kohm: 170 / 286 ps.
- **300 ps clock edges added 63 ps from CLK to CLKV at slow.** Cause: the receiver switched at
  mid-swing into about 16u of gate. Fix: receiver 2u / 8u; 40 ps remain.
- **The first recovery gate lost operating points.** It recovered in clkgen_miss, but 13 of 30
  typical samples needed more than dynamic gmin and one had none. Cause: with ARM and CLKVB as its
  set term, ENDED's hold closed a loop at DC. Fix: the hold on CLK only (open at DC), with S as a
  set term.
- **blocksim stops on a failed .meas outside its interval,** so a missing edge could not be read
  as a result. Fix: clkgen_miss reads the levels first, then the edges.
- **The settle margin at slow fell from 345.2 to 277.5 ps with the drawn VTC.** The tie taps came
  73 ps later (3.082 against 3.009 ns after CLK): the drawn VTC's d0 is larger. Not fixed
  (signoff/pending).

## Bias point on PSP (benches/blocks/vtc_sweep.sp, model/scan.py, model/dynamic.py; schematic and model)

- **One PSP sweep at one corner and one size read as "PSP has no peak and no cliff".** Cause: one
  corner, one size. Fix: five corners by three Vconst sizes; the peak exists at the slow corners
  once node S settles (9 and 2.25 um2 a half), as doc/bias_point.md shows.
- **The Level-1 with the charge of S put the small device's peak at 4 uA** (12.09 bits at fast,
  model), where PSP gives 7.64 bits and peaks at 12 uA at slow and slow_cold. Cause: the square
  law's curvature. Fix: the model is used for trends and settling only; the choice rests on PSP.
- **Fifteen sweeps at eight bench currents did not fit in the time at hand** (18 thread-minutes each
  with the 2 ps step limit). Fix: five currents (4, 6, 12, 20, 60 uA) for 13 of the 15 runs; the
  committed deck keeps eight.

## Function at slow_cold with the drawn VTC (convert bench, extracted VTC)

- **Convert at slow_cold read 2 codes out (function allows 1)** in the clean-clone CI run of
  a1c92b0: +5 mV read 9, +25 mV read 11, narrow +12.5 mV read 12, while every negative input read
  right. Cause: the drawn VTC's G departs from its schematic's by 0.98 at slow_cold but 0.91 at
  typical, so the trim made at typical leaves the code gain at slow_cold about 8 % higher than
  before, on top of the line's offset at slow_cold (the offset cells reach about 7.4 tau there,
  vdl_centre). A timing capacitor of 0.5u x 0.4u (G 1.66 ps/mV at typical, about 0.95 of ideal code
  gain there) gave 1 code at slow_cold (signoff sim), but puts the typical code-gain row at its edge,
  and +5 mV still read 9. Fixed by the line's centring (below).

## Operating points lost with the rebuilt clkgen (offset bench samples 22 and 26; crossed corner tt, passives bcs)

- **Two offset samples and the tt / bcs crossed corner lost their operating point** inside the
  transient (dynamic and true gmin stepping, source stepping, then the transient operating point
  all failed; offset and convert benches, extracted VTC). A plain `op` of the same netlists with the
  benches' options (rshunt 1e10) fails both gmin methods and converges only by source stepping;
  without rshunt, or with rshunt 1e9, dynamic gmin stepping converges at once on both (sample 22 of
  the CI run of a1c92b0 and the tt / bcs convert netlist). With 1 Gohm the plain op of the convert
  netlists converges by dynamic gmin at slow, fast and fast_hot too, but at slow_cold it still needs
  source stepping. The 10 Gohm shunts were added for slow_cold, so 1 Gohm (1 nA at 1 V, against
  microamps on the slowest nodes) was first run in the offset bench's transients (below).

## Centring, offset samples and node A of the drawn VTC (offset, convert, vtc_inl benches, drawn VTC; `signoff sim` by hand)

- **The offset bench's lost samples.** With rshunt at 1 Gohm in the offset bench, all 30 typical
  samples converge (dynamic gmin stepping for sample 22) and give values: mean -2.26 mV, sigma
  5.2 mV, 3-sigma envelope -17.9 to +13.4 mV (offset, typical, 30 samples, before the centring). The
  same bench at 1 Gohm also converged at slow, slow_cold, fast and fast_hot (one nominal run each).
  Fix: 1 Gohm in the offset bench, which runs at typical only; the corner benches keep 10 Gohm.
- **The converter's 7-to-8 transition sat below zero:** -1.4 mV (typical) and -3.9 mV (slow_cold)
  wide, -2.1 mV at both narrow; -0.8 mV (fast) and +0.2 mV (fast_hot) wide (offset bench and a copy
  of it with NARROW high, one nominal run each). Cause: the rest of the converter's systematic
  offset, in time, on top of the line's own (vdl_centre); at slow_cold the code gain of 1.3 made
  it two codes at +5 and +25 mV. Fix: the N offset cell's 14 units that both windows use (XCA) from
  0.756u to 0.71u long: +0.8 / -1.7 mV wide and +0.2 / +0.1 mV narrow at typical / slow_cold; 0.70u
  gave +1.7 / -1.4 wide and +0.9 / +0.5 narrow. Convert then reads 0 codes out at typical and 1 at
  slow_cold.
- **Node A precharged instead of reset (tried, not kept).** X shares its charge with node A (reset
  to VSS) at each CLKV rise; the extracted VTC's G was 16 % low for it and was trimmed back with a
  larger timing capacitor, so its d0 grew to 0.69 ns (0.53 on the schematic), which the settle
  margin at slow pays for. The A reset NMOS was turned into a precharge from VDD (drain at VDD, A
  held near VDD - VT, in an edited copy of the extracted netlist): G 2.66 ps/mV and d0 0.835 ns
  against 1.77 and 0.691 (vtc_inl, typical), INL 0.23 % against 0.02 %. So the shared charge had
  made d0 shorter, not longer; the precharge raises G / d0 from 2.6 to 3.2 /V, and would give d0
  near 0.56 ns only with 1.5 times the stack current (input fingers 1.5 times wider), a redraw of
  the input rows. Not kept in this stage.
- **Ramps over 1.25 times the window (not kept).** To shorten CI's longest run, both ramps were cut
  to +-100 / +-50 mV at the same 0.345 LSB step (ramp_wide 123 to 112 conversions). The locked ramp
  rows name a ramp over 1.5 times the window, so the span is the row's, not the bench's: put back.
  In the CI run of 407843d (with the short ramps) ramp_wide at fast_hot still took 43.1 minutes.
- **The KLU solver gave no speed.** `option klu` in the convert bench: the same codes, 9.2 minutes
  against 8.3 with Sparse 1.3 (typical, both runs side by side sharing the cores).

## Code gain in the cold (cells/vtc.sp, stack replica and VDB, in a scratch copy; gain bench, vtc_codegain, operating-point decks; not kept)

- **The code gain rises 1.19 times from typical to slow_cold** (1.127 / 1.336, gain bench, VTC
  schematic; 1.021 / 1.310 on the drawn VTC in the CI run of a1c92b0). Cause: G is the ramp time
  times the input pair's gm / I, which rises in the cold, and the stack copy that sets VDB, its
  gate at VRG 0.600 V well above threshold, carries more current in the cold (mobility): 7.48 uA
  at slow, 8.85 uA at slow_cold, so tau shortens just as G rises.
- **VRG at 0.350 V (tried, not kept).** Divider 168u / 168u (same total length), below the copy's
  zero-temperature-coefficient point, so its current falls in the cold (10.98 uA at slow, 5.58 uA
  at slow_cold); the copy widened to 8.5u over all four Vconst fingers, the IBIAS copy at 0.4
  IBIAS. With the VTC's schematic: 0.960 / 1.136 / 1.082 at slow / typical / slow_cold, 1.108 at
  fast_hot (gain bench, wide). Drawn (copy in four 2.125u fingers, two more Vconst fingers in the
  Vconst row, 99.4 x 86.8 um, DRC and LVS clean after one via fix below): 0.855 / 0.960 / 0.596,
  gain ratio 2.55 at slow_cold (gain bench, extracted). At slow_cold transition 12 moved to +84.9 mV
  while transition 4 sat at -49.4 mV: most likely tau, longer there by design, made the conversions
  that tie at the line's far taps too late for the 4 ns period, where the settle margin was
  already short (234 ps); not probed. Typical also fell 6 % against the schematic run, not run
  down. So tau should not grow at slow_cold while the line's latency stays as it is
  (timing-budgets); the code gain in the cold would have to come from G instead.
- **Two vias merged into one 0.29 um wide (Via1 width, KLayout DRC)** in that drawing: a VSS stub
  landed 0.1 um from the via that joins the VSS track to the tie ring. Fix: layout/vtc.py places no
  via within 0.45 um of another on the same track and bridges the two in Metal1 (the committed
  layout is unchanged by it, compared layer by layer).
- **The block proxy missed the cold rise.** vtc_codegain read slow_cold / typical 0.912 where the
  gain bench reads 1.186 (both schematic), so the proxy ranks changes (the factor at slow_cold of
  the VRG change was 0.84 on the proxy, 0.81 on the converter) but not corner ratios. Cause not
  found; candidates are the clkgen's CLKV timing, the whole line and the offset cells on VDB, and
  the proxy's +-60 mV against the transitions at +-35 mV.
- **A lower VRG alone moved slow_cold by at most 4 %** (VRG 0.55 to 0.40 V, copy at 1.2u;
  operating-point decks): the copy's current fell at typical and the constant IBIAS part took
  over. Fix: the copy widened to restore its current.
- **A wide copy over two Vconst fingers kept a weak temperature slope:** its source SR rose to
  about 50 mV, which degenerated it. Fix: four fingers (SR 26 mV at typical).
- **The hot corners moved about half as much as tau ~ I(VDB)^-0.5 predicts** (fast_hot +7 %
  against +11 %): at ff tau depends weakly on VDB (14.9 ps at fast and fast_hot with VDB at 0.449
  and 0.376 V, vtc_codegain).

## Operating point of ramp_narrow at typical (clean-clone CI run of ecabef7)

- **CI failed: ramp_narrow at typical found no operating point.** With the ramps back over 1.5
  times the window, the run starts at vd = -60 mV (it was -50 mV with the 1.25 times ramp that the
  run of 407843d passed), and gmin stepping, source stepping and the transient operating point all
  failed, so codes_narrow and order_narrow had no figure at typical. Found by rerunning the ramp
  benches at the five corners (`signoff sim`, extracted VTC): the other four corners started. The
  hand run of ramp_wide at typical before that commit had not covered ramp_narrow. Cause: unit
  nodes behind off switches have no DC path, and 10 Gohm of rshunt leaves the Newton iteration
  near-singular at some inputs. Fix: rshunt 1 Gohm in ramp_narrow, as in the offset bench; the
  operating point then converged at typical and the ramp ran (figures in README).

## Encoder through the stock OpenROAD flow (flow/encoder.sh, slow and fast Liberty, 5 % derate)

- **Setup at slow failed by 0.164 ns in the first run.** The flow's buffer_ports put a buf_1
  (0.094 ns) into each t input. Fix: only the outputs are buffered (BUFFER_PORTS_ARGS = -outputs);
  the arbiters drive a register input over a short wire. Setup then -0.071 ns.
- **Setup at slow still failed by 0.071 ns.** The synchronous reset of the stage-1 register put an
  AND gate (0.128 ns) ahead of a register whose setup is 0.193 ns at slow, inside the 0.30 ns that
  the arbiters leave. Fix: stage 1 has no reset; a one-bit register follows rst_n and holds d at 0
  until t has been sampled out of reset, so the outputs are the same cycle for cycle. Setup
  +0.068 ns, hold +0.110 ns, no routing violation (encoder_flow, by hand).

## Real-number model (model/tadc_model.sv, tools/model_params.py, benches/model/line_taps.sp; model with the extracted VTC)

- **Code 0 never appeared at slow.** The VTC table ends at ±80 mV and was clamped, while the outer
  transitions at slow lie near ±80 mV. Fix: the table is extended along its end segments.
- **The model's code gain read 3.4 % low at typical** (0.36 LSB at transition 1 against ramp_wide).
  The line's leads move 7 to 13 % more than the VTC table's dt at every corner: the table is taken at
  VDD/2 on a lighter load, and the VTC's edges change shape with vd. Fix: a line gain per window,
  measured in the line deck against the table.
- **The line's bias drifts for many conversions after the operating point.** Tau rose 2.7 % from
  conversion 2 to 29 at typical and was still rising: conversion kickback lifts the mean of VDB
  about 2.7 mV above the VDB diode's node, which relaxes through the 21 kohm rppd into several pF of
  starving gates (about 100 ns), and VCONST falls 1.7 mV over 13 conversions. Not fixed: the
  parameters represent the first conversions of a run, and every converter bench that starts from
  the operating point sees its code gain move along the run.
- **The narrow line settled slowly after NARROW rose mid-run** (tap-1 lead 13 ps off in the first
  conversion, tau 2.5 % high in the second). Fix: the narrow window runs from its own operating
  point in the line deck.
- **ngspice control traps in the line deck:** `>` inside `let` redirects output (use `gt`); `reset`
  drops the `option` settings (trtol back to 7); `delete all` drops `save`; stops set after an
  analysis lie in the past unless `reset` runs first. Each was fixed in the deck.
- **Agreement at slow missed by 0.016 LSB** (agreement bench, model against the whole converter with
  the extracted VTC, by hand). Transitions 1 to 5 agree within 0.05 LSB; 11 to 15 lie 3.3 to 5.2 mV
  above the model's, with the worst at transition 14 (0.516 LSB). The model's 7-to-8 transition sits
  at -0.2 mV and the transistors' at +2.1 mV. First attempt: the line gain, the extended table and a
  bisection of arbiter 8 over ±31 mV (it was ±4 mV, which a line whose offset moved could not
  bracket; the planted load-unit fault stopped the bench there). Not yet run down: the drift of the
  line's bias over a run, and the VTC's loads in the converter (offset cells) against the table's
  bench (two step cells on each output).
- **Second attempt on agreement (scratch copy, not kept): arbiter 8 bisected in eight reads** (to
  0.125 mV in place of 0.5 mV; threshold -0.417 ps against -1.373 ps). The model's transitions
  moved by +0.3 to +0.6 mV, and the bench still read 0.516 LSB, now at transition 15 (model
  76.52 mV, transistors 81.68 mV), with 14 at 0.422 LSB and 11 to 13 at 0.328 LSB (agreement, slow,
  by hand with `signoff sim`). So the threshold's bracket was not the cause: the transistors'
  transfer above mid-scale at slow is what the model misses.
- **Third attempt on agreement (scratch copy, not kept): 20 warm-up conversions at vd = 0 before
  the line deck's bisection**, so that the parameters see the line's bias after its drift (tau
  23.91 ps against 23.63, threshold -0.535 ps). Transition 1 agreed within 0.05 LSB and 8 within
  0.14, but 11 to 13 stayed 0.328 LSB and 14 0.516 LSB off (model 66.20 mV, transistors 71.35 mV;
  agreement, slow, by hand). Neither the threshold nor the drift explains the upper half: the
  transistors' transitions 11 to 15 lie 3.3 to 5.2 mV above the model's in every run, while the
  lower half agrees. Candidates not yet run: the VTC table's loads (two step cells) against the
  converter's offset cells, and CLKV from the clock generator against the table's inverters.
