* vdl: Vernier delay line (IHP SG13G2, sg13_lv devices, VDD 1.2 V). Level above vdl_cell.
*
* OUTP -> offset cell (P side) -> 14 slow cells; OUTN -> offset cell (N side) -> 14 fast cells.
* Tap k (k = 1..15) is taken after the offset cell and k-1 step cells, so at tap k the P edge
* leads the N edge by dt + (8-k)*tau: +7 tau at tap 1, 0 at tap 8, -7 tau at tap 15.
* Information edges rise at every tap; the low phase resets the line behind them.
*
* Offset cells (design review R5): the N side carries 14 load units, all on in the wide window
* and 7 on in the narrow window (14 unit steps = 7 tau wide, 7 unit steps = 7 tau narrow);
* the P side carries the same 14 units with their switches off, so both sides have the same
* devices and parasitics and differ only by the switched capacitance.
* Step cells: P side slow (EN1 = VDD, EN2 = ENW: two units in wide, one in narrow), N side fast
* (EN1 = EN2 = VSS, both units present and off). ENW = NOT NARROW.
* Taps P15/N15 drive a dummy cell each, so every tap sees an arbiter input plus one cell input.
* Wire loads are estimates (1 fF per tap: tap to its arbiter input and to the next cell, about
* 5 um of Metal2 at 0.2 fF/um) and stand until extraction.
*
* Offset unit lengths: a unit of the offset cell adds a little less delay than a step-cell unit
* (X of the N-side offset cell is slow, so its second inverter switches near its static trip,
* while in a step cell X overshoots it). The 7 units on in both windows are 0.8 % longer and the
* 7 wide-only units 3.8 % longer than the step-cell units (0.655u, 0.675u against 0.65u), which
* brings t(N8) - t(P8) to about 0 at dt = 0 in both windows at typical (benches/blocks/vdl_line.sp,
* run with each arbiter input behind two inverters, so that no tap's load follows the latch state).
*
* The offset cell is the vdl_cell circuit with 14 load units on X in place of 2, followed by two
* inverters. X of the N-side offset cell falls 5 to 8 times slower than that of the P side, and
* the second inverter passes that slope on: without the buffer the first step cell on the N side
* sees a slow input edge and the first step comes out 4 to 8 ps short. Both sides carry the same
* buffer, so P1 and N1 get the same sharp edge. Its input devices are those of vdl_cell, so the
* VTC sees one vdl_cell input on each side.
.include vdl_cell.sp

.subckt vdl_ofs IN OUT ENA ENW VDB VDD VSS
XP1 X   IN  VDD VDD sg13_lv_pmos w=1.8u l=0.13u        ; as vdl_cell: the VTC output sees one vdl_cell input
XN1 X   IN  M   VSS sg13_lv_nmos w=1.5u l=0.13u        ; as vdl_cell
XS  M   VDB VSS VSS sg13_lv_nmos w=30u l=0.3u ng=30    ; as vdl_cell: same current, so 14 unit steps = 7 tau wide
XP2 O1  X   VDD VDD sg13_lv_pmos w=3u l=0.13u          ; as vdl_cell
XN2 O1  X   VSS VSS sg13_lv_nmos w=1.2u l=0.13u        ; as vdl_cell
XB1P O2 O1  VDD VDD sg13_lv_pmos w=2u l=0.13u          ; buffer: restores the edge of O1 whatever the slope of X
XB1N O2 O1  VSS VSS sg13_lv_nmos w=1u l=0.13u
XB2P OUT O2 VDD VDD sg13_lv_pmos w=3u l=0.13u          ; drives tap 1 (arbiter, first step cell, wire) as a vdl_cell output does
XB2N OUT O2 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XC1  U1  X   U1  VSS sg13_lv_nmos w=0.6u l=0.655u ng=2  ; load unit 1 (on in both windows)
XW1  U1  ENA VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2   ; its switch: on in both windows (N side), off (P side)
XC2  U2  X   U2  VSS sg13_lv_nmos w=0.6u l=0.655u ng=2  ; load unit 2 (on in both windows)
XW2  U2  ENA VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2   ; its switch: on in both windows (N side), off (P side)
XC3  U3  X   U3  VSS sg13_lv_nmos w=0.6u l=0.655u ng=2  ; load unit 3 (on in both windows)
XW3  U3  ENA VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2   ; its switch: on in both windows (N side), off (P side)
XC4  U4  X   U4  VSS sg13_lv_nmos w=0.6u l=0.655u ng=2  ; load unit 4 (on in both windows)
XW4  U4  ENA VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2   ; its switch: on in both windows (N side), off (P side)
XC5  U5  X   U5  VSS sg13_lv_nmos w=0.6u l=0.655u ng=2  ; load unit 5 (on in both windows)
XW5  U5  ENA VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2   ; its switch: on in both windows (N side), off (P side)
XC6  U6  X   U6  VSS sg13_lv_nmos w=0.6u l=0.655u ng=2  ; load unit 6 (on in both windows)
XW6  U6  ENA VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2   ; its switch: on in both windows (N side), off (P side)
XC7  U7  X   U7  VSS sg13_lv_nmos w=0.6u l=0.655u ng=2  ; load unit 7 (on in both windows)
XW7  U7  ENA VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2   ; its switch: on in both windows (N side), off (P side)
XC8  U8  X   U8  VSS sg13_lv_nmos w=0.6u l=0.675u ng=2  ; load unit 8 (wide only)
XW8  U8  ENW VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2   ; its switch: on in the wide window only (N side), off (P side)
XC9  U9  X   U9  VSS sg13_lv_nmos w=0.6u l=0.675u ng=2  ; load unit 9 (wide only)
XW9  U9  ENW VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2   ; its switch: on in the wide window only (N side), off (P side)
XC10 U10 X   U10 VSS sg13_lv_nmos w=0.6u l=0.675u ng=2  ; load unit 10 (wide only)
XW10 U10 ENW VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2   ; its switch: on in the wide window only (N side), off (P side)
XC11 U11 X   U11 VSS sg13_lv_nmos w=0.6u l=0.675u ng=2  ; load unit 11 (wide only)
XW11 U11 ENW VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2   ; its switch: on in the wide window only (N side), off (P side)
XC12 U12 X   U12 VSS sg13_lv_nmos w=0.6u l=0.675u ng=2  ; load unit 12 (wide only)
XW12 U12 ENW VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2   ; its switch: on in the wide window only (N side), off (P side)
XC13 U13 X   U13 VSS sg13_lv_nmos w=0.6u l=0.675u ng=2  ; load unit 13 (wide only)
XW13 U13 ENW VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2   ; its switch: on in the wide window only (N side), off (P side)
XC14 U14 X   U14 VSS sg13_lv_nmos w=0.6u l=0.675u ng=2  ; load unit 14 (wide only)
XW14 U14 ENW VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2   ; its switch: on in the wide window only (N side), off (P side)
.ends vdl_ofs

.subckt vdl OUTP OUTN NARROW VDB P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15
+ N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 N14 N15 VDD VSS
* ENW = NOT NARROW: static, drives 14 step-cell switches and 7 offset-cell switches
XNWP ENW NARROW VDD VDD sg13_lv_pmos w=0.5u l=0.13u   ; static enable: small devices suffice
XNWN ENW NARROW VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* offset cells
XOP OUTP P1 VSS VSS VDB VDD VSS vdl_ofs   ; P side: 14 units, all switches off
XON OUTN N1 VDD ENW VDB VDD VSS vdl_ofs   ; N side: 7 units always on, 7 in the wide window: +7 tau
* step cells: tap k+1 after step cell k
XSP1  P1  P2  VDD ENW VDB VDD VSS vdl_cell   ; slow
XSP2  P2  P3  VDD ENW VDB VDD VSS vdl_cell   ; slow
XSP3  P3  P4  VDD ENW VDB VDD VSS vdl_cell   ; slow
XSP4  P4  P5  VDD ENW VDB VDD VSS vdl_cell   ; slow
XSP5  P5  P6  VDD ENW VDB VDD VSS vdl_cell   ; slow
XSP6  P6  P7  VDD ENW VDB VDD VSS vdl_cell   ; slow
XSP7  P7  P8  VDD ENW VDB VDD VSS vdl_cell   ; slow
XSP8  P8  P9  VDD ENW VDB VDD VSS vdl_cell   ; slow
XSP9  P9  P10 VDD ENW VDB VDD VSS vdl_cell   ; slow
XSP10 P10 P11 VDD ENW VDB VDD VSS vdl_cell   ; slow
XSP11 P11 P12 VDD ENW VDB VDD VSS vdl_cell   ; slow
XSP12 P12 P13 VDD ENW VDB VDD VSS vdl_cell   ; slow
XSP13 P13 P14 VDD ENW VDB VDD VSS vdl_cell   ; slow
XSP14 P14 P15 VDD ENW VDB VDD VSS vdl_cell   ; slow
XSN1  N1  N2  VSS VSS VDB VDD VSS vdl_cell   ; fast
XSN2  N2  N3  VSS VSS VDB VDD VSS vdl_cell   ; fast
XSN3  N3  N4  VSS VSS VDB VDD VSS vdl_cell   ; fast
XSN4  N4  N5  VSS VSS VDB VDD VSS vdl_cell   ; fast
XSN5  N5  N6  VSS VSS VDB VDD VSS vdl_cell   ; fast
XSN6  N6  N7  VSS VSS VDB VDD VSS vdl_cell   ; fast
XSN7  N7  N8  VSS VSS VDB VDD VSS vdl_cell   ; fast
XSN8  N8  N9  VSS VSS VDB VDD VSS vdl_cell   ; fast
XSN9  N9  N10 VSS VSS VDB VDD VSS vdl_cell   ; fast
XSN10 N10 N11 VSS VSS VDB VDD VSS vdl_cell   ; fast
XSN11 N11 N12 VSS VSS VDB VDD VSS vdl_cell   ; fast
XSN12 N12 N13 VSS VSS VDB VDD VSS vdl_cell   ; fast
XSN13 N13 N14 VSS VSS VDB VDD VSS vdl_cell   ; fast
XSN14 N14 N15 VSS VSS VDB VDD VSS vdl_cell   ; fast
* dummy loads on the last taps: one cell input each, as every other tap sees
XDP P15 PD VDD ENW VDB VDD VSS vdl_cell   ; dummy, slow like the P cells
XDN N15 ND VSS VSS VDB VDD VSS vdl_cell   ; dummy, fast like the N cells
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
