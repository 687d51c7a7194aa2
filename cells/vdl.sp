* vdl: Vernier delay line (IHP SG13G2, sg13_lv devices, VDD 1.2 V). Level above vdl_cell.
*
* OUTP -> offset cell (P side) -> 14 slow cells; OUTN -> offset cell (N side) -> 14 fast cells.
* Tap k (k = 1..15) is taken after the offset cell and k-1 step cells, so at tap k the P edge
* arrives dt + (8-k)*tau before the N edge: +7 tau at tap 1, 0 at tap 8, -7 tau at tap 15.
* Information edges rise at every tap; the low phase resets the line behind them.
*
* Offset cells (design review R5): the N side carries 14 load units, all on in the wide window
* and 7 on in the narrow window (14 unit steps = 7 tau wide, 7 unit steps = 7 tau narrow);
* the P side carries the same 14 units with their switches off, so both sides have the same
* devices and parasitics and differ only by the switched capacitance.
* Step cells: P side slow (EN1 = VDD, EN2 = ENW: two units in wide, one in narrow), N side fast
* (EN1 = EN2 = VSS, both units present and off). ENW = NOT NARROW.
* Tap buffers: each line node drives the next cell and a buffer of two inverters (vdl_tap), and
* the buffer drives the tap port and its arbiter input. A NAND-latch arbiter loads its later
* input less than its earlier one (the later input's source node floats once the other side has
* won); on bare line nodes that made the steps about 7 ps longer where the P edge comes first than
* where the N edge does (t(N8) - t(P8) = -22 ps at dt = 0, wide, with cells/arbiter.sp of 2u
* input devices).
* Behind the buffers the line sees nearly the same load whatever the arbiters do (steps within
* +-0.8 ps); at its own tie an arbiter sees equal edges.
* The last line nodes drive a dummy cell each, so every line node sees one cell input and one
* buffer input.
* Wire loads are estimates and stand until extraction: 0.5 fF on each line node (cell to next
* cell and its buffer, abutted), 1 fF on each tap (buffer to arbiter input, about 5 um of Metal2
* at 0.2 fF/um).
*
* Offset unit lengths: a unit of the offset cell adds less delay than a step-cell unit. In a
* step cell a unit also slows the cell's output edge, which slows the next slow cell; the offset
* cell's buffer stops that, and its slow X lets the second inverter switch near its static trip.
* The 7 units on in both windows are 2.0 % longer and the 7 wide-only units 4.1 % longer than the
* step-cell units (0.75u, 0.765u against 0.735u). With them t(N8) - t(P8) at dt = 0 is -0.18 ps
* (wide) and -0.20 ps (narrow) at typical, tau 17.6 ps and 8.8 ps (benches/blocks/vdl_line.sp,
* schematic); offset / tau still moves with the corner (6.9 tau at slow to 7.3 tau at fast and
* fast_hot, wide, measured with the earlier 0.82u units).
*
* The offset cell is the vdl_cell circuit with 14 load units on X in place of 2, followed by two
* inverters. Each group of 7 units (with its 7 switches) is one device of 14 fingers, which keeps
* the simulated device count down; per finger it is the step cell's unit. X of the N-side offset
* cell falls 5 to 8 times slower than that of the P side, and the second inverter passes that
* slope on: without the buffer the first step cell on the N side sees a slow input edge and the
* first step comes out 4 to 8 ps short. Both sides carry the same buffer, so P1 and N1 get the
* same sharp edge. Its input devices are those of vdl_cell, so the VTC sees one vdl_cell input on
* each side.
.include vdl_cell.sp

.subckt vdl_ofs IN OUT ENA ENW VDB VDD VSS
XP1 X   IN  VDD VDD sg13_lv_pmos w=1.8u l=0.13u        ; as vdl_cell: the VTC output sees one vdl_cell input
XN1 X   IN  M   VSS sg13_lv_nmos w=1.5u l=0.13u        ; as vdl_cell
XS  M   VDB VSS VSS sg13_lv_nmos w=45u l=0.3u ng=45    ; as vdl_cell: same current, so 14 unit steps = 7 tau wide
XP2 O1  X   VDD VDD sg13_lv_pmos w=3u l=0.13u          ; as vdl_cell
XN2 O1  X   VSS VSS sg13_lv_nmos w=1.2u l=0.13u        ; as vdl_cell
XB1P O2 O1  VDD VDD sg13_lv_pmos w=2u l=0.13u          ; buffer: restores the edge of O1 whatever the slope of X
XB1N O2 O1  VSS VSS sg13_lv_nmos w=1u l=0.13u
XB2P OUT O2 VDD VDD sg13_lv_pmos w=3u l=0.13u          ; drives tap 1 (arbiter, first step cell, wire) as a vdl_cell output does
XB2N OUT O2 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XCA  UA  X   UA  VSS sg13_lv_nmos w=4.2u l=0.75u ng=14 ; 7 load units on in both windows (N side), as one device of 7 x 2 fingers
XWA  UA  ENA VSS VSS sg13_lv_nmos w=10.5u l=0.13u ng=14 ; their switch, 7 unit switches as one device
XCB  UB  X   UB  VSS sg13_lv_nmos w=4.2u l=0.765u ng=14 ; 7 load units on in the wide window only (N side)
XWB  UB  ENW VSS VSS sg13_lv_nmos w=10.5u l=0.13u ng=14 ; their switch
.ends vdl_ofs

* Tap buffer: small first inverter (light, fixed load on the line node; W*L kept for matching, as
* its delay mismatch adds to the offset of its own arbiter only), second inverter sized for an
* arbiter input plus wire.
.subckt vdl_tap IN OUT VDD VSS
XT1P M   IN VDD VDD sg13_lv_pmos w=1u l=0.13u     ; first inverter: about 2 fF on the line node
XT1N M   IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XT2P OUT M  VDD VDD sg13_lv_pmos w=1.5u l=0.13u   ; drives the arbiter input (its rising edge is the information edge)
XT2N OUT M  VSS VSS sg13_lv_nmos w=0.75u l=0.13u
.ends vdl_tap

.subckt vdl OUTP OUTN NARROW VDB P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15
+ N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 N14 N15 VDD VSS
* ENW = NOT NARROW: static, drives 14 step-cell switches and 7 offset-cell switches
XNWP ENW NARROW VDD VDD sg13_lv_pmos w=0.5u l=0.13u   ; static enable: small devices suffice
XNWN ENW NARROW VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* offset cells
XOP OUTP LP1 VSS VSS VDB VDD VSS vdl_ofs   ; P side: 14 units, all switches off
XON OUTN LN1 VDD ENW VDB VDD VSS vdl_ofs   ; N side: 7 units always on, 7 in the wide window: +7 tau
* step cells: line node k+1 after step cell k
XSP1  LP1  LP2  VDD ENW VDB VDD VSS vdl_cell   ; slow
XSP2  LP2  LP3  VDD ENW VDB VDD VSS vdl_cell   ; slow
XSP3  LP3  LP4  VDD ENW VDB VDD VSS vdl_cell   ; slow
XSP4  LP4  LP5  VDD ENW VDB VDD VSS vdl_cell   ; slow
XSP5  LP5  LP6  VDD ENW VDB VDD VSS vdl_cell   ; slow
XSP6  LP6  LP7  VDD ENW VDB VDD VSS vdl_cell   ; slow
XSP7  LP7  LP8  VDD ENW VDB VDD VSS vdl_cell   ; slow
XSP8  LP8  LP9  VDD ENW VDB VDD VSS vdl_cell   ; slow
XSP9  LP9  LP10 VDD ENW VDB VDD VSS vdl_cell   ; slow
XSP10 LP10 LP11 VDD ENW VDB VDD VSS vdl_cell   ; slow
XSP11 LP11 LP12 VDD ENW VDB VDD VSS vdl_cell   ; slow
XSP12 LP12 LP13 VDD ENW VDB VDD VSS vdl_cell   ; slow
XSP13 LP13 LP14 VDD ENW VDB VDD VSS vdl_cell   ; slow
XSP14 LP14 LP15 VDD ENW VDB VDD VSS vdl_cell   ; slow
XSN1  LN1  LN2  VSS VSS VDB VDD VSS vdl_cell   ; fast
XSN2  LN2  LN3  VSS VSS VDB VDD VSS vdl_cell   ; fast
XSN3  LN3  LN4  VSS VSS VDB VDD VSS vdl_cell   ; fast
XSN4  LN4  LN5  VSS VSS VDB VDD VSS vdl_cell   ; fast
XSN5  LN5  LN6  VSS VSS VDB VDD VSS vdl_cell   ; fast
XSN6  LN6  LN7  VSS VSS VDB VDD VSS vdl_cell   ; fast
XSN7  LN7  LN8  VSS VSS VDB VDD VSS vdl_cell   ; fast
XSN8  LN8  LN9  VSS VSS VDB VDD VSS vdl_cell   ; fast
XSN9  LN9  LN10 VSS VSS VDB VDD VSS vdl_cell   ; fast
XSN10 LN10 LN11 VSS VSS VDB VDD VSS vdl_cell   ; fast
XSN11 LN11 LN12 VSS VSS VDB VDD VSS vdl_cell   ; fast
XSN12 LN12 LN13 VSS VSS VDB VDD VSS vdl_cell   ; fast
XSN13 LN13 LN14 VSS VSS VDB VDD VSS vdl_cell   ; fast
XSN14 LN14 LN15 VSS VSS VDB VDD VSS vdl_cell   ; fast
* dummy loads on the last line nodes: one cell input each, as every other line node sees
XDP LP15 PD VDD ENW VDB VDD VSS vdl_cell   ; dummy, slow like the P cells
XDN LN15 ND VSS VSS VDB VDD VSS vdl_cell   ; dummy, fast like the N cells
* tap buffers
XTP1  LP1  P1  VDD VSS vdl_tap
XTP2  LP2  P2  VDD VSS vdl_tap
XTP3  LP3  P3  VDD VSS vdl_tap
XTP4  LP4  P4  VDD VSS vdl_tap
XTP5  LP5  P5  VDD VSS vdl_tap
XTP6  LP6  P6  VDD VSS vdl_tap
XTP7  LP7  P7  VDD VSS vdl_tap
XTP8  LP8  P8  VDD VSS vdl_tap
XTP9  LP9  P9  VDD VSS vdl_tap
XTP10 LP10 P10 VDD VSS vdl_tap
XTP11 LP11 P11 VDD VSS vdl_tap
XTP12 LP12 P12 VDD VSS vdl_tap
XTP13 LP13 P13 VDD VSS vdl_tap
XTP14 LP14 P14 VDD VSS vdl_tap
XTP15 LP15 P15 VDD VSS vdl_tap
XTN1  LN1  N1  VDD VSS vdl_tap
XTN2  LN2  N2  VDD VSS vdl_tap
XTN3  LN3  N3  VDD VSS vdl_tap
XTN4  LN4  N4  VDD VSS vdl_tap
XTN5  LN5  N5  VDD VSS vdl_tap
XTN6  LN6  N6  VDD VSS vdl_tap
XTN7  LN7  N7  VDD VSS vdl_tap
XTN8  LN8  N8  VDD VSS vdl_tap
XTN9  LN9  N9  VDD VSS vdl_tap
XTN10 LN10 N10 VDD VSS vdl_tap
XTN11 LN11 N11 VDD VSS vdl_tap
XTN12 LN12 N12 VDD VSS vdl_tap
XTN13 LN13 N13 VDD VSS vdl_tap
XTN14 LN14 N14 VDD VSS vdl_tap
XTN15 LN15 N15 VDD VSS vdl_tap
* estimated wire loads
Cw_lp1 LP1 VSS 0.5f   ; estimated wire load
Cw_lp2 LP2 VSS 0.5f   ; estimated wire load
Cw_lp3 LP3 VSS 0.5f   ; estimated wire load
Cw_lp4 LP4 VSS 0.5f   ; estimated wire load
Cw_lp5 LP5 VSS 0.5f   ; estimated wire load
Cw_lp6 LP6 VSS 0.5f   ; estimated wire load
Cw_lp7 LP7 VSS 0.5f   ; estimated wire load
Cw_lp8 LP8 VSS 0.5f   ; estimated wire load
Cw_lp9 LP9 VSS 0.5f   ; estimated wire load
Cw_lp10 LP10 VSS 0.5f   ; estimated wire load
Cw_lp11 LP11 VSS 0.5f   ; estimated wire load
Cw_lp12 LP12 VSS 0.5f   ; estimated wire load
Cw_lp13 LP13 VSS 0.5f   ; estimated wire load
Cw_lp14 LP14 VSS 0.5f   ; estimated wire load
Cw_lp15 LP15 VSS 0.5f   ; estimated wire load
Cw_ln1 LN1 VSS 0.5f   ; estimated wire load
Cw_ln2 LN2 VSS 0.5f   ; estimated wire load
Cw_ln3 LN3 VSS 0.5f   ; estimated wire load
Cw_ln4 LN4 VSS 0.5f   ; estimated wire load
Cw_ln5 LN5 VSS 0.5f   ; estimated wire load
Cw_ln6 LN6 VSS 0.5f   ; estimated wire load
Cw_ln7 LN7 VSS 0.5f   ; estimated wire load
Cw_ln8 LN8 VSS 0.5f   ; estimated wire load
Cw_ln9 LN9 VSS 0.5f   ; estimated wire load
Cw_ln10 LN10 VSS 0.5f   ; estimated wire load
Cw_ln11 LN11 VSS 0.5f   ; estimated wire load
Cw_ln12 LN12 VSS 0.5f   ; estimated wire load
Cw_ln13 LN13 VSS 0.5f   ; estimated wire load
Cw_ln14 LN14 VSS 0.5f   ; estimated wire load
Cw_ln15 LN15 VSS 0.5f   ; estimated wire load
Cw_p1 P1 VSS 1f   ; estimated wire load
Cw_p2 P2 VSS 1f   ; estimated wire load
Cw_p3 P3 VSS 1f   ; estimated wire load
Cw_p4 P4 VSS 1f   ; estimated wire load
Cw_p5 P5 VSS 1f   ; estimated wire load
Cw_p6 P6 VSS 1f   ; estimated wire load
Cw_p7 P7 VSS 1f   ; estimated wire load
Cw_p8 P8 VSS 1f   ; estimated wire load
Cw_p9 P9 VSS 1f   ; estimated wire load
Cw_p10 P10 VSS 1f   ; estimated wire load
Cw_p11 P11 VSS 1f   ; estimated wire load
Cw_p12 P12 VSS 1f   ; estimated wire load
Cw_p13 P13 VSS 1f   ; estimated wire load
Cw_p14 P14 VSS 1f   ; estimated wire load
Cw_p15 P15 VSS 1f   ; estimated wire load
Cw_n1 N1 VSS 1f   ; estimated wire load
Cw_n2 N2 VSS 1f   ; estimated wire load
Cw_n3 N3 VSS 1f   ; estimated wire load
Cw_n4 N4 VSS 1f   ; estimated wire load
Cw_n5 N5 VSS 1f   ; estimated wire load
Cw_n6 N6 VSS 1f   ; estimated wire load
Cw_n7 N7 VSS 1f   ; estimated wire load
Cw_n8 N8 VSS 1f   ; estimated wire load
Cw_n9 N9 VSS 1f   ; estimated wire load
Cw_n10 N10 VSS 1f   ; estimated wire load
Cw_n11 N11 VSS 1f   ; estimated wire load
Cw_n12 N12 VSS 1f   ; estimated wire load
Cw_n13 N13 VSS 1f   ; estimated wire load
Cw_n14 N14 VSS 1f   ; estimated wire load
Cw_n15 N15 VSS 1f   ; estimated wire load
.ends vdl
