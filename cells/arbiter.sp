* arbiter: rising-edge NAND SR latch, then a StrongARM sense-amplifier flip-flop with a NAND SR
* output latch. T = 1 when A rises first (A = tap Pk, B = tap Nk). IHP SG13G2, sg13_lv devices.
*
* Latch: QA = NAND(A, QB), QB = NAND(B, QA). Both inputs low: QA = QB = 1. The input that rises
* first pulls its own output low and holds the other side high; the decision is lost when the
* leading input falls. In each NAND the input device sits at the output and the feedback device
* at VSS, so the input's source rests at VSS whichever side wins.
* Tie: the feedback NMOS of the A side is 2 % wider than that of the B side, so QA falls a little
* faster and QB is a little more loaded: a tie reads T = 1 (offset +0.4 ps at typical). A and B
* drive identical gates (XNA/XPA against XNB/XPB), so the taps see equal capacitance.
* Near a tie the latch regenerates slowly (both outputs near 0.58 V, little overdrive at VT 0.5 V):
* a 1 ps split takes 150-190 ps to full swing at typical. The sense amplifier reads the partly
* resolved latch: a 1 ps split still reads right with the later tap 25 ps before CLKS rises
* (benches/blocks/arb_split.sp).
* SAFF: precharges SL, SR high while CLKS is low; evaluates while CLKS is high. QB high (A won)
* discharges the SL side, SL low sets T = 1 in the output latch, which holds T through precharge.
* Once SL or SR is low it stays there until CLKS falls, whatever the latch does (the taps fall
* after CLKS rises). The output latch has no reset: a bench starts it with .ic on T.
.subckt arbiter A B CLKS T VDD VSS
* --- arbiter latch, A side (output QA)
XPA   QA  A   VDD VDD sg13_lv_pmos w=1u l=0.13u     ; restores QA when A falls (0.3u took 0.4 ns at slow_cold)
XPFA  QA  QB  VDD VDD sg13_lv_pmos w=1u l=0.13u     ; holds QA high when B wins; regeneration with XNFA
XNA   QA  A   NA  VSS sg13_lv_nmos w=2u l=0.13u     ; input: VT mismatch over the tap slope is the main offset (0.056 ps/mV); 2u keeps sigma < 1 ps
XNFA  NA  QB  VSS VSS sg13_lv_nmos w=2.04u l=0.13u  ; feedback (0.03 ps/mV); 2 % wider than XNFB: a tie reads 1 (+0.4 ps at typical)
* --- arbiter latch, B side (output QB): the A side's devices, the feedback NMOS at nominal width
XPB   QB  B   VDD VDD sg13_lv_pmos w=1u l=0.13u     ; as XPA
XPFB  QB  QA  VDD VDD sg13_lv_pmos w=1u l=0.13u     ; as XPFA
XNB   QB  B   NB  VSS sg13_lv_nmos w=2u l=0.13u     ; as XNA: A and B drive identical gates
XNFB  NB  QA  VSS VSS sg13_lv_nmos w=2u l=0.13u     ; feedback, nominal width
* --- StrongARM sense amplifier on QB (left) and QA (right); its inputs are (nearly) full swing, so its
* own offset does not matter; its sizes trade T's settling after CLKS (the slow corner's budget)
* against the CLKS load (about 5 fF per arbiter)
XNT   TL  CLKS VSS VSS sg13_lv_nmos w=2u l=0.13u    ; tail switch, evaluates while CLKS is high
XN1   DL  QB  TL  VSS sg13_lv_nmos w=1u l=0.13u     ; input, left: QB high (A won) pulls SL down
XN2   DR  QA  TL  VSS sg13_lv_nmos w=1u l=0.13u     ; input, right
XN3   SL  SR  DL  VSS sg13_lv_nmos w=1u l=0.13u     ; cross-coupled NMOS: regeneration
XN4   SR  SL  DR  VSS sg13_lv_nmos w=1u l=0.13u     ; cross-coupled NMOS
XP3   SL  SR  VDD VDD sg13_lv_pmos w=0.6u l=0.13u   ; cross-coupled PMOS: holds the high side
XP4   SR  SL  VDD VDD sg13_lv_pmos w=0.6u l=0.13u   ; cross-coupled PMOS
XP5   SL  CLKS VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; precharge while CLKS is low
XP6   SR  CLKS VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; precharge while CLKS is low
* --- NAND SR output latch: T = NAND(SL, TB), TB = NAND(SR, T); holds while SL = SR = 1
XPT1  T   SL  VDD VDD sg13_lv_pmos w=2u l=0.13u     ; sets T: drives wire and a register input
XPT2  T   TB  VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNT1  T   SL  NT  VSS sg13_lv_nmos w=2u l=0.13u     ; with XNT2: clears T
XNT2  NT  TB  VSS VSS sg13_lv_nmos w=2u l=0.13u
XPB1  TB  SR  VDD VDD sg13_lv_pmos w=2u l=0.13u
XPB2  TB  T   VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNB1  TB  SR  NTB VSS sg13_lv_nmos w=1u l=0.13u
XNB2  NTB T   VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends arbiter
