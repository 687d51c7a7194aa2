* tadc: converter top
.include vtc.sp
.include vdl.sp
.include arbiter.sp
.include clkgen.sp

.subckt tadc CLK VINP VINN VREF IBIAS NARROW T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ VDD VSS
XCLK CLK VDB P15 N15 CLKV CLKS VDD VSS clkgen
XVTC CLKV VINP VINN VREF IBIAS VCONST VDB OUTP OUTN VDD VSS vtc
XVDL OUTP OUTN NARROW VDB P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15
+ N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 N14 N15 VDD VSS vdl
XA1  P1  N1  CLKS T1  VDD VSS arbiter
XA2  P2  N2  CLKS T2  VDD VSS arbiter
XA3  P3  N3  CLKS T3  VDD VSS arbiter
XA4  P4  N4  CLKS T4  VDD VSS arbiter
XA5  P5  N5  CLKS T5  VDD VSS arbiter
XA6  P6  N6  CLKS T6  VDD VSS arbiter
XA7  P7  N7  CLKS T7  VDD VSS arbiter
XA8  P8  N8  CLKS T8  VDD VSS arbiter
XA9  P9  N9  CLKS T9  VDD VSS arbiter
XA10 P10 N10 CLKS T10 VDD VSS arbiter
XA11 P11 N11 CLKS T11 VDD VSS arbiter
XA12 P12 N12 CLKS T12 VDD VSS arbiter
XA13 P13 N13 CLKS T13 VDD VSS arbiter
XA14 P14 N14 CLKS T14 VDD VSS arbiter
XA15 P15 N15 CLKS T15 VDD VSS arbiter
Cw_clkv CLKV VSS 10f   ; estimated wire load: clkgen to the two VTC half-cells, ~50 um
Cw_clks CLKS VSS 30f   ; estimated wire load: CLKS spine along 15 arbiters, ~150 um
Cw_p15  P15  VSS 2f    ; estimated wire load: tap 15 to clkgen's detector, ~10 um (equal on both taps)
Cw_n15  N15  VSS 2f    ; estimated wire load: tap 15 to clkgen's detector, ~10 um
Cw_vdb  VDB  VSS 20f   ; estimated wire load: VDB along the delay line and to clkgen, ~100 um
Cw_outp OUTP VSS 1f    ; estimated wire load: VTC output to the first delay cell, ~5 um
Cw_outn OUTN VSS 1f    ; estimated wire load: VTC output to the first delay cell, ~5 um
Cw_t1 T1 VSS 3f   ; estimated wire load plus the encoder register's D-pin input, ~10 um + 2 fF
Cw_t2 T2 VSS 3f   ; estimated wire load plus the encoder register's D-pin input, ~10 um + 2 fF
Cw_t3 T3 VSS 3f   ; estimated wire load plus the encoder register's D-pin input, ~10 um + 2 fF
Cw_t4 T4 VSS 3f   ; estimated wire load plus the encoder register's D-pin input, ~10 um + 2 fF
Cw_t5 T5 VSS 3f   ; estimated wire load plus the encoder register's D-pin input, ~10 um + 2 fF
Cw_t6 T6 VSS 3f   ; estimated wire load plus the encoder register's D-pin input, ~10 um + 2 fF
Cw_t7 T7 VSS 3f   ; estimated wire load plus the encoder register's D-pin input, ~10 um + 2 fF
Cw_t8 T8 VSS 3f   ; estimated wire load plus the encoder register's D-pin input, ~10 um + 2 fF
Cw_t9 T9 VSS 3f   ; estimated wire load plus the encoder register's D-pin input, ~10 um + 2 fF
Cw_t10 T10 VSS 3f   ; estimated wire load plus the encoder register's D-pin input, ~10 um + 2 fF
Cw_t11 T11 VSS 3f   ; estimated wire load plus the encoder register's D-pin input, ~10 um + 2 fF
Cw_t12 T12 VSS 3f   ; estimated wire load plus the encoder register's D-pin input, ~10 um + 2 fF
Cw_t13 T13 VSS 3f   ; estimated wire load plus the encoder register's D-pin input, ~10 um + 2 fF
Cw_t14 T14 VSS 3f   ; estimated wire load plus the encoder register's D-pin input, ~10 um + 2 fF
Cw_t15 T15 VSS 3f   ; estimated wire load plus the encoder register's D-pin input, ~10 um + 2 fF
.ends tadc
