* arbiter: NAND latch and StrongARM flip-flop
.subckt arbiter A B CLKS T VDD VSS
* latch, A side
XPA   QA  A   VDD VDD sg13_lv_pmos w=1u l=0.13u     ; restores QA when A falls (0.3u took 0.4 ns at slow_cold)
XPFA  QA  QB  VDD VDD sg13_lv_pmos w=1u l=0.13u     ; holds QA high when B wins; regeneration with XNFA
XNA   QA  A   NA  VSS sg13_lv_nmos w=2u l=0.13u     ; input: VT mismatch over the tap slope is the main offset (0.056 ps/mV); 2u keeps sigma < 1 ps
XNFA  NA  QB  VSS VSS sg13_lv_nmos w=2.04u l=0.13u  ; feedback (0.03 ps/mV); 2 % wider than XNFB: a tie reads 1 (+0.4 ps at typical)
* latch, B side
XPB   QB  B   VDD VDD sg13_lv_pmos w=1u l=0.13u     ; as XPA
XPFB  QB  QA  VDD VDD sg13_lv_pmos w=1u l=0.13u     ; as XPFA
XNB   QB  B   NB  VSS sg13_lv_nmos w=2u l=0.13u     ; as XNA: A and B drive identical gates
XNFB  NB  QA  VSS VSS sg13_lv_nmos w=2u l=0.13u     ; feedback, nominal width
* StrongARM sense amplifier
* Its inputs are nearly full swing, so its offset does not matter. Its sizes trade the settling of
* T after CLKS against the CLKS load.
XNT   TL  CLKS VSS VSS sg13_lv_nmos w=2u l=0.13u    ; tail switch, evaluates while CLKS is high
XN1   DL  QB  TL  VSS sg13_lv_nmos w=1u l=0.13u     ; input, left: QB high (A won) pulls SL down
XN2   DR  QA  TL  VSS sg13_lv_nmos w=1u l=0.13u     ; input, right
XN3   SL  SR  DL  VSS sg13_lv_nmos w=1u l=0.13u     ; cross-coupled NMOS: regeneration
XN4   SR  SL  DR  VSS sg13_lv_nmos w=1u l=0.13u     ; cross-coupled NMOS
XP3   SL  SR  VDD VDD sg13_lv_pmos w=0.6u l=0.13u   ; cross-coupled PMOS: holds the high side
XP4   SR  SL  VDD VDD sg13_lv_pmos w=0.6u l=0.13u   ; cross-coupled PMOS
XP5   SL  CLKS VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; precharge while CLKS is low
XP6   SR  CLKS VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; precharge while CLKS is low
* output latch: T = NAND(SL, TB), TB = NAND(SR, T)
* It has no reset: a bench starts it with .ic on T.
XPT1  T   SL  VDD VDD sg13_lv_pmos w=2u l=0.13u     ; sets T: drives wire and a register input
XPT2  T   TB  VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNT1  T   SL  NT  VSS sg13_lv_nmos w=2u l=0.13u     ; with XNT2: clears T
XNT2  NT  TB  VSS VSS sg13_lv_nmos w=2u l=0.13u
XPB1  TB  SR  VDD VDD sg13_lv_pmos w=2u l=0.13u
XPB2  TB  T   VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNB1  TB  SR  NTB VSS sg13_lv_nmos w=1u l=0.13u
XNB2  NTB T   VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends arbiter
