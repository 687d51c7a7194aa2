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
       and 1.2 on the gain bench, though not on ramp_wide's transitions (next column).
     - Level-1 scan (model); on transistors the gain bench (``signoff sim ... gain`` at each
       corner, schematic, step-cell units 0.735u) gives the wide window's code gain as 0.77
       (slow) to 1.16 (fast) of ideal and the narrow window's as 0.76 to 1.19, but the line
       through ramp_wide's 15 transitions, the specification's measure of code gain, gives 0.82
       (slow) to 1.26 (fast) in the clean-clone CI run of 8f7d64f: fast is over. The check
       stands open in signoff/pending (code-gain-corners). The first cut's 'centred low'
       reading came mostly from the gain bench's early read of the arbiter outputs
       (doc/failures.md).
