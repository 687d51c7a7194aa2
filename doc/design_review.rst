Design review
=============

The plan of the converter was reviewed before any design work by reviewers who had no part in it,
working concrete cases by hand (Level-1 and alpha-power estimates, the kit's mismatch coefficients);
nothing was simulated in that review. A second review of the plan added case C1. This table keeps
each finding with the fix as built and the run that covers it. Figures quoted here name their run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix as built
     - covered by
   * - R1
     - Vernier load units behind an NMOS switch in series with the line node charge only to
       VDD - VT, so their share of the load, and tau, moves 0.05x to 1.8x over the corners.
     - critical
     - ``cells/vdl_cell.sp``: each unit is an sg13_lv NMOS capacitor with its gate on node X;
       its source/drain is grounded by an NMOS switch (EN1, EN2). An unit that is on is inverted
       over the whole swing of X; one that is off floats on its channel side.
     - ``gain`` (row gain_ratio) and ``ramp_wide`` / ``ramp_narrow`` at five corners in
       ``signoff run``; tau of one cell in both windows: ``benches/blocks/vdl_tau.sp``.
   * - R2
     - Code gain (VTC gain over tau) spreads 0.5x to 2.0x over the corners with one fixed bench
       current; at the typical linearity peak the fast corner sits on the cliff.
     - critical
     - VDB comes from a replica of the starving stack (``cells/vtc.sp``); the bias point was
       chosen by the five-corner Level-1 scan on the kit's per-corner VT and KP
       (``model/scan.py``), on the plateau side, off the cliff at every corner; see C1 for the
       replica's gate voltage.
     - Level-1 scan (model) in ``doc/bias_point.md``; ``gain`` prints each window's code gain at
       five corners (schematic); ``model_sndr`` (sndr row) is not built yet (pending).
   * - R3
     - At the Level-1 peak gm/I = 1.8 /V, so G = 2 ps/mV needs d0 = 1.1 ns, which breaks the
       timing of one period at the slow corner.
     - major
     - Plateau-side bias: gm/I of the stack 3.3 /V (Level-1, typical), d0 about 0.6 ns; D_s and
       D_h from VDB-starved stages in ``cells/clkgen.sp``.
     - ``ramp_wide`` order and missing codes at ``slow`` (schematic, five corners).
   * - R4
     - Offset budget short: a 2 um2 input pair alone gives 11.7 mV 3-sigma; near the peak the
       Vconst devices' mismatch reaches the input multiplied by 2.7 to 3.8.
     - major
     - Input devices 2.4 um x 1.85 um (4.4 um2); Vconst devices 4 x 3 um x 3 um (36 um2) at an
       offset gain of 0.2 to 0.6 (Level-1, plateau side); clock device and output inverter of
       the VTC sized for matching (VTC alone 10.8 mV 3-sigma, vtc_offset bench, 30 seeds,
       schematic); starving devices of the line 13.5 um2 (slow-cell delay sigma 1.85 ps,
       vdl benches); arbiter input and feedback devices 2 um wide (0.91 ps sigma, arb_offset
       bench).
     - ``offset`` row, 30 fixed seeds at typical (schematic).
   * - R5
     - The offset cell carries 14 load units on the N side and none on the P side: about 17 ps
       of unmatched delay, 1.7 narrow LSB at typical.
     - critical
     - ``cells/vdl.sp``: both offset cells carry the same 14 units; the P side's switches are
       off.
     - ``convert`` narrow codes 7 and 8 at typical (row function_typ).
   * - R6
     - The encoder cannot correct and count between the sense amplifiers' output and the next
       clock edge at the slow Liberty corner.
     - major
     - ``rtl/encoder.sv`` registers t[14:0] on the CLK rise, then corrects, counts and registers
       d: two cycles from CLK rise to d.
     - Co-simulated in every converter bench; the flow's slack rows (encoder_setup,
       encoder_hold) are not built yet (pending).
   * - R7
     - CI CPU time: about 2,400 conversions at 8 to 30 CPU seconds each exceed the CI budget.
     - major
     - C measured first (README); every search runs inside one transient (one conversion a
       step); solver settings chosen by an accuracy comparison (``doc/failures.md``).
     - CPU per conversion and CI wall time recorded in README.
   * - R8
     - Unequal arbiter input loads (0.5 fF) cost about 1.5 ps per stage, 12 ps at arbiter 8.
     - major
     - ``cells/arbiter.sp``: A and B drive identical devices; the tie-reads-1 skew is a 2 %
       wider feedback NMOS inside the latch (+0.4 ps at typical, arb_split bench). The NAND
       latch still loads its trailing input less than its leading one behind the slow edges of
       starved cells, so ``cells/vdl.sp`` buffers each line node to its tap with two inverters
       (steps within 0.8 ps, vdl_line bench, schematic, typical).
     - ``convert`` narrow codes 7 and 8 (function_typ) and ``offset``.
   * - C1
     - With VDB tracking the VTC current, gm/I of the stack at a fixed gate voltage still moves
       the code gain over the corners by more than the SNDR window (0.75 to 1.2, a ratio of 1.6)
       allows, and no centring fixes it.
     - major
     - The stack replica's input gate sits at VRG = 0.6 V, below VREF, from an rppd divider
       (``cells/vtc.sp``): where VT rises, the replica's current falls faster than the VTC's,
       tau lengthens and the code gain grows less. Level-1 (model, kit VT and KP at five
       corners): code-gain spread 1.21 with VRG = 0.6 V against 1.43 with the replica at VREF.
       Centring: the step cells' load units at 0.735u (tau 17.6 ps wide, 8.8 ps narrow at
       typical, vdl_line bench, schematic), which puts both windows' corner ranges between 0.75
       and 1.2 on the gain bench then; the figures after S2 are in the next column.
     - Level-1 scan (model). On transistors, after the changes of S2 (clean-clone CI run of
       191dd88, schematic): the line through ramp_wide's 15 transitions gives 0.808 (slow) to
       1.054 (slow_cold) of ideal, and the gain bench 0.837 to 1.078 (wide) and 0.807 to 1.091
       (narrow), inside 0.75 to 1.2 at the five corners; rows ``code_gain_wide`` and
       ``code_gain_narrow``.

Review of the first circuit
---------------------------

The landed schematic of the first circuit was read device by device and simulated outside CI at
the five corners; the findings and the repairs as built are below. Figures name their run and are
of the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix as built
     - covered by
   * - S1
     - Memory: the stack's inner nodes A and S hold 3.8 to 5.8 % of an input step at the next
       CLKV rise; a -120 mV to 0 step reads 6 instead of 8 at fast_hot.
     - critical
     - ``cells/vtc.sp``: NMOS resets on S (2u) and A (0.3u) on CLKVB during precharge; the stack
       is clocked from CLKVD, one gate later, so the resets are off before the clock device
       conducts. The VTC alone moves its 7-to-8 transition by at most 0.012 mV between previous
       samples of +120 and -120 mV (vtc_memory, five corners). At slow the converter still moved
       it 0.124 LSB: the offset cells' node X, with its 28 load units, was not back at VDD at the
       next CLK rise; ``cells/vdl.sp``: the offset cell's reset PMOS at three cells' width.
     - Project row ``memory`` (memory bench, five corners); the gain bench against the ramp's
       transitions in README.
   * - S2
     - Code gain follows the supply: 1.2 to 1.08 V lowers G by 22 % and raises tau by 11 %; 0.82
       (slow) to 1.26 (fast) over the corners.
     - critical
     - Half of the VDB mirror's input is now a copy of IBIAS, half a copy of the stack, and G is
       retrimmed. Not closed: the step cell's input switch sets part of its current, so tau does
       not follow the VDB current alone and the code gain still falls at low supply
       (doc/failures.md). The step cell is the next change.
     - Project rows ``code_gain_wide``, ``code_gain_narrow`` (0.8 to 1.2, five corners) and
       their ``_typ`` rows (0.95 to 1.05); the code gain against VDD and VREF from
       ``benches/blocks/vtc_codegain.sp`` in the datasheet notes.
   * - S3
     - Code gain follows the input common mode (G 1.74 / 2.04 / 2.37 ps/mV at VREF +20 / 0 / -20 mV).
     - major
     - Not changed in the circuit; the range is stated from the vtc_codegain proxy (0.845 at
       +20 mV, 1.130 at -20 mV, wide, typical).
     - ``benches/blocks/vtc_codegain.sp`` (outside CI), for the datasheet.
   * - S4
     - Offset 3-sigma envelope 20.9 mV; the line's offset cells carry most of the line's 8.2 ps.
     - major
     - ``cells/vdl.sp``: the offset cell is the step cell at twice its width, the tap buffer's
       NMOS carries the larger share of its input area; line sigma at tap 8 5.25 ps (was 6.12,
       vdl_mm, 30 samples). The step cells now set most of it. The converter's systematic
       offset (-1.4 mV at typical, -3.9 mV at slow_cold, wide) is centred by the N offset cell's
       shared units (0.71u); the offset bench's shunts at 1 Gohm let every sample find its
       operating point.
     - Locked row ``offset`` (30 seeds, typical): 3-sigma envelope -15.5 to +15.6 mV, 30 of 30
       samples (clean-clone CI run of 407843d, extracted VTC).
   * - S5
     - Timing at slow: CLKS tracks the line badly (P15 64 ps after CLKS at -120 mV); arbiter 15's
       latch not at rest before the next conversion (-97 ps at slow_cold).
     - major
     - ``cells/clkgen.sp``: CLKS rises a setup delay after the first of P15 and N15;
       ``cells/arbiter.sp``: restoring PMOS 1u (0.3u). See K1 and K2 below for what the
       review of that scheme found.
     - Project rows ``tie_margin``, ``rest_margin``, ``settle_margin``, ``timing_decisions``
       (timing bench, five corners).
   * - S6
     - A 55 % clock at slow leaves CLKV low 0.43 ns; X starts below VDD.
     - major
     - CLKV falls once the last taps have fired, timed from the CLK rise through the line, not
       from the CLK fall.
     - The ``_duty`` rows: timing bench at slow and slow_cold with 45 and 55 % duty and 300 ps
       edges.
   * - S7
     - Block benches ran at trtol 7: the tap-15 split moved 19 ps.
     - major
     - ``option trtol=1`` in every bench that measures time; the VTC's trim and the offset
       cells' centring were redone at trtol 1.
     - Every deck in ``benches/`` and ``benches/blocks/``.
   * - S8
     - The technique is not confirmed on PSP: node S never settles during the ramp.
     - major
     - ``model/dynamic.py``: Level-1 with the charge of S (backward Euler on S and X), which
       reproduces the quasi-static delay as C_S goes to zero and the input device alone as C_S
       grows. PSP sweeps at five corners, three Vconst-device sizes (36, 9 and 2.25 um2 a half)
       and five to eight bench currents: the design size has no peak and no cliff at any corner;
       the smaller sizes peak at the slow corners once S settles, but put d0 past what the
       timing allows at fast. The design point stays (IBIAS 20 uA, 4 x 3u / 3u).
     - ``doc/bias_point.md`` with its plots (``make bias-scan``, outside CI).
   * - S9
     - CI time 57 to 81 minutes before stages 2 and 3.
     - major
     - Not yet reduced; each landing records the wall time.
     - signoff/pending (``ci-time``); README.

Review of the plan for stages 2 and 3
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix as built
     - covered by
   * - T1
     - With CLKS taken from the CLK fall no D_s meets both 45 and 55 % duty at slow.
     - major
     - CLKS and the fall of CLKV follow the line's last taps, which are timed from the CLK rise.
     - The ``_duty`` timing rows at slow and slow_cold.
   * - T2
     - The linearity peak's d0 does not fit the timing at slow.
     - major
     - The bias stays on the plateau side; the largest d0 that the timing allows per corner
       follows from the tie margin of the timing bench, and doc/bias_point.md tables it beside
       the PSP sweeps (S8). The drawn VTC's d0 is 0.69 ns at typical and 1.03 ns at slow
       (vtc_inl, extracted), which the settle margins at slow pay for.
     - doc/bias_point.md; the timing rows; signoff/pending (``tadc:spec:settle_margin``).
   * - T3
     - CI would take about 100 minutes with stages 2 and 3 at today's CPU per conversion.
     - major
     - Not yet reduced (S9).
     - README (wall time); signoff/pending (``ci-time``).
   * - T4
     - A one-LSB bisection after a code read misplaces the tail samples of the offset row.
     - major
     - The offset bench bisects -40 to +40 mV (four LSB each side) in eight steps with the
       both-ends guard, so no tail sample within 6 sigma falls outside its bracket; a sample
       that does writes no record and fails the row. It does not widen within the transient.
     - Locked row ``offset``.
   * - T5
     - The encoder flow's input delay from one 50 % duty case is 0.2 ns optimistic.
     - minor
     - The settle rows hold T settled 300 ps before the encoder's edge at every corner and duty,
       so flow/encoder.sdc sets t's input delay at 3.70 ns. The encoder's stage 1 lost its reset
       gate to meet it at the slow Liberty corner (setup slack +0.068 ns, encoder_flow).
     - ``encoder_setup`` row; the ``settle_margin`` rows (not met at slow, signoff/pending).

Review of the self-timed clock scheme
-------------------------------------

The clock scheme of S5 and S6 changes the plan's architecture (section 4), so it was reviewed the
same way: a reviewer with no part in it read the specification, the plan and the changed
netlists and worked cases by hand, with the timing bench's records; nothing was simulated for the
review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix as built
     - covered by
   * - K1
     - At slow a conversion that misses its DONE is never ended: DONEB needs ARM and CLKV, ARM
       needs both last taps low, the taps fall only after a precharge, and the hold timer,
       started at the CLK fall (about 1.9 ns at slow), outlasts a 55 % clock's low time. An
       input that brings tap 15 about 0.5 ns earlier than in the conversion before (the input
       common mode 0.15 to 0.2 V low for one conversion) can stop the converter.
     - major
     - ``cells/clkgen.sp``: a recovery gate. ENDED = FIREDD or S or (ARM and CLKVB) or (ENDED and
       CLK); a CLK rise on a conversion that never fired holds CLKV low for one whole period, a
       forced precharge. A timer from the CLKV rise was tried first and left no window at slow
       (doc/failures.md). clkgen_miss (a last tap held high through one CLK rise, slow, 45 and
       55 % duty): CLKV falls 474 to 477 ps after the CLK rise, the precharge lasts 3.61 ns and
       the next conversion is normal; the cell without the gate fails it.
     - ``benches/blocks/clkgen_miss.sp`` (outside CI).
   * - K2
     - The setup delay from the first tap 15 to CLKS is 173 ps at fast and 357 ps at slow: T
       settles 295.5 ps before the encoder's edge at slow (row 300 ps), and an input common mode
       10 mV below VREF costs about 20 ps more.
     - major
     - ``cells/clkgen.sp`` rebuilt: a tap latch (set by the first last tap while armed, low at
       DC, so the cell needs no operating-point hint), then the rppd (3.5 kohm), then the CLKS
       driver directly; the receiver skewed (2u / 8u) so that a 300 ps edge costs 40 ps, not 63.
       Setup 170 ps at fast and 286 ps at slow (was 173 / 357, clkgen_t). Settle margin at slow
       345.2 ps with the VTC's schematic, but 277.5 ps with the drawn VTC, whose d0 is larger
       (timing bench, signoff sim at slow).
     - Rows ``settle_margin`` and ``settle_margin_duty`` (signoff/pending).
   * - K3
     - The changed timing is not fully covered: no row on the earliest loss (printed as
       hold_margin_ps), and the timing bench has no narrow-window, overrange, off-VREF common
       mode or missed-DONE case; the 300 ps edges were not run.
     - minor
     - The duty rows now run with 300 ps edges at slow and slow_cold; hold_margin_ps is printed
       (363 ps at fast to 808 ps at slow, timing bench; 319 ps at fast with the rebuilt clkgen).
       The missed-DONE case is a block bench (clkgen_miss, K1). The other cases are not added
       yet. The 124.4 ps tie margin once read at fast with a 55 % clock was the bench's aim
       landing off a tie (a 63.7 ps split); real ties give 169.7 to 174.4 ps there.
     - Timing bench; signoff/pending (``timing-tie-aim``).
