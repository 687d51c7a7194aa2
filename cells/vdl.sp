* vdl: Vernier delay line
.include vdl_cell.sp

* offset cell: the vdl_cell at twice its width, then a two-inverter buffer
.subckt vdl_ofs IN OUT ENA ENW VDB VDD VSS
XP1 X   IN  VDD VDD sg13_lv_pmos w=5.4u l=0.13u        ; three vdl_cell resets: X and its units back at VDD before the next sample
XN1A X  IN  M   VSS sg13_lv_nmos w=1.5u l=0.13u        ; two vdl_cell switches: two draws of L, whose mismatch no width averages
XN1B X  IN  M   VSS sg13_lv_nmos w=1.5u l=0.13u
XS  M   VDB VSS VSS sg13_lv_nmos w=90u l=0.3u ng=90    ; two vdl_cell starving devices: W*L 27 um2
XP2 O1  X   VDD VDD sg13_lv_pmos w=3u l=0.13u          ; as vdl_cell
XN2 O1  X   VSS VSS sg13_lv_nmos w=1.2u l=0.13u        ; as vdl_cell
XB1P O2 O1  VDD VDD sg13_lv_pmos w=2u l=0.13u          ; buffer: restores the edge of O1 whatever the slope of X
XB1N O2 O1  VSS VSS sg13_lv_nmos w=2u l=0.13u          ; takes the slow rise of O1: wide for its threshold mismatch
XB2P OUT O2 VDD VDD sg13_lv_pmos w=3u l=0.13u          ; drives tap 1 (arbiter, first step cell, wire) as a vdl_cell output does
XB2N OUT O2 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XCA  UA  X   UA  VSS sg13_lv_nmos w=8.4u l=0.71u ng=28  ; 14 load units on in both windows (N side), as one device of 14 x 2 fingers; shortened to centre the converter
XWA  UA  ENA VSS VSS sg13_lv_nmos w=21u l=0.13u ng=28  ; their switch, 14 unit switches as one device
XCB  UB  X   UB  VSS sg13_lv_nmos w=8.4u l=0.751u ng=28 ; 14 load units on in the wide window only (N side)
XWB  UB  ENW VSS VSS sg13_lv_nmos w=21u l=0.13u ng=28  ; their switch
.ends vdl_ofs

* tap buffer: keeps the arbiter's load off the line nodes
.subckt vdl_tap IN OUT VDD VSS
XT1P M   IN VDD VDD sg13_lv_pmos w=0.5u l=0.13u    ; reset edge only
XT1N M   IN VSS VSS sg13_lv_nmos w=1u l=0.13u      ; input area of a 0.5u/1u pair, half its delay mismatch
XT2P OUT M  VDD VDD sg13_lv_pmos w=1.5u l=0.13u   ; drives the arbiter input (its rising edge is the information edge)
XT2N OUT M  VSS VSS sg13_lv_nmos w=0.75u l=0.13u
.ends vdl_tap

* Vernier line
.subckt vdl OUTP OUTN NARROW VDB P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15
+ N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 N14 N15 VDD VSS
* ENW = NOT NARROW
XNWP ENW NARROW VDD VDD sg13_lv_pmos w=0.5u l=0.13u   ; static enable: small devices suffice
XNWN ENW NARROW VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* offset cells
XOP OUTP LP1 VSS VSS VDB VDD VSS vdl_ofs   ; P side: 28 units, all switches off
XON OUTN LN1 VDD ENW VDB VDD VSS vdl_ofs   ; N side: 14 units always on, 14 more in the wide window: +7 tau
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
* dummy loads: every line node sees one cell input and one buffer input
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
