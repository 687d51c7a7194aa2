* vtc: pseudo-differential voltage-to-time converter with its Vconst replica and its stack replica
* (IHP SG13G2, sg13_lv devices, VDD 1.2 V).
*
* Half-cell (Macpherson, "A Time-Based 5GS/s CMOS Analog-to-Digital Converter", ch. 5.1):
* CLKV low: the PMOS precharges node X to VDD, the clock NMOS is off, and two reset NMOS hold
* the stack's inner nodes A and S (input NMOS M3 over Vconst NMOS M4) at VSS. CLKV high: X falls
* at the rate set by the starving stack; one inverter makes OUT rise; the discharge helper then
* pulls X to VSS, which ends the stack current for the rest of the cycle.
*
* Clock device at the top of the stack (drain on X), for two reasons:
*  - during precharge the nodes below it (A, S) are reset to VSS whatever the input is, so
*    every cycle starts from the same state and no input-dependent charge is shared into X
*    when CLKV rises (a clock device at the bottom would leave A and S precharged to VIN - VT);
*  - during the ramp it is a cascode: node A stays near VDD - VGS_ck while X swings, so M3's
*    current does not follow X (a straight ramp) and the input gate sees little Miller
*    kickback from X. Its own VT mismatch then reaches the input x0.01 only.
*
* Offset (input-referred, per device, from a 10 mV gate step on half P, schematic, typical):
* M3 x1, output PMOS x0.32, output NMOS x0.18, M4 x0.013, everything else < x0.01. The output
* inverter's trip point is seen through the slope of X (input-referred trip error = trip
* error / ((VDD - trip) * gm/I), about / 2), so its devices are sized for matching, not speed.
*
* Bias (architecture, section 5): VCONST comes from IBIAS through a diode-connected copy of one
* M4 finger (same L), so M4's saturation current is 4 x IBIAS per half (four fingers over one).
* IBIAS and the finger size are the knobs of the five-corner bias scan.
* At IBIAS 20 uA the stack is on the plateau side (typical: VCONST 0.56 V, M4 in
* triode, DC stack current 33 uA at VREF with X at 0.8 V, gm/I of the stack 3.3 /V).
* Within one ramp the stack does not reach its DC state: node S starts at VSS and carries
* about 0.25 pF (mostly M4's channel to its decoupled gate), so it rises only 0.06 V by the
* trip at IBIAS 20 uA and 0.14 V at 2 uA. The VTC's gain and d0 therefore move little with
* IBIAS (schematic, typical: 2.29 ps/mV at 2 uA, 2.00 at 20 uA, 1.89 at 60 uA), unlike the
* DC stack (gm/I 0.5 /V at 4 uA, 3.7 /V at 60 uA).
*
* VDB (bias of every starved delay stage): a PMOS mirror into a diode-connected sg13_lv_nmos
* w=1u l=0.3u (10 uA at typical), then an rppd + MOS-capacitor low-pass to the VDB port. The
* mirror's input carries two equal parts: a half-size copy of one half's stack (clock device
* held on, input device gate at VRG, from an rppd divider below VREF) and half of IBIAS, copied at
* VCONST. The code gain is VTC gain / tau. With the stack copy alone, VDB's current fell at ss
* and hot and rose at ff, and tau with it: code gain 0.81 (slow), 1.07 (typical), 1.10 (fast);
* with equal parts, 0.86, 1.08, 1.04, and 1.10 at fast_hot (vtc_codegain, schematic, before the
* final trim), and the line is faster at slow. tau moves only as I(VDB)^-0.5 (vdl_tau at 8, 10
* and 12 uA, typical), so a larger constant share gains little (0.87 at slow with two parts in three).
* The rest is supply: at 1.08 V G falls 22 % and tau rises 10 % at the same I(VDB), because the
* delay cell's current is set partly by its input switch, whose gate is at VDD.
*
* Matched devices are drawn finger by finger (layout/vtc.py), and each finger is its own instance
* here, so that each one gets its own mismatch draw.
*
* Parameters: w4u/l4 = Vconst unit finger, four a half (also the replica diode's finger).
.subckt vtc CLKV VINP VINN VREF IBIAS VCONST VDB OUTP OUTN VDD VSS w4u=3u l4=3u

* ---- Vconst replica --------------------------------------------------------------------------
XMVR  IBIAS IBIAS VSS VSS sg13_lv_nmos w={w4u} l={l4}              ; diode copy of the M4 finger: VCONST = VGS at IBIAS per finger
XRVC  IBIAS VCONST VSS rppd w=0.5u l=20u                            ; about 10 kohm: with the cap below, keeps each half's M4 kickback off the diode
XCVC  VSS VCONST VSS VSS sg13_lv_nmos w=20u l=2.5u ng=4             ; MOS decoupling, 50 um2, about 0.6 pF in inversion (VCONST > VT), beside 1.4 pF of M4 gates

* ---- Stack replica and VDB ---------------------------------------------------------------------
* VRG = VREF * Rb / (Rt + Rb). With rppd w=0.5u (about 520 ohm per um): Rt l=48u (25 kohm),
* Rb l=288u (150 kohm): VRG = 0.600 V at VREF 0.7 V, 4 uA from VREF. To move VRG, change the two
* lengths (their sum sets the current, their ratio the voltage).
XRGT  VREF VRG VSS rppd w=0.5u l=48u                                ; divider top (VRG 0.600 V at typical)
XRGB  VRG VSS VSS rppd w=0.5u l=288u                                ; divider bottom
XMCKR DR VDD AR VSS sg13_lv_nmos w=0.75u l=0.5u                     ; half-size copy of the clock device, held on
XMINR AR VRG SR VSS sg13_lv_nmos w=1.2u l=1.85u                     ; half-size copy of the input device, gate at VRG: 10.5 uA at typical
XMCSR1 SR VCONST VSS VSS sg13_lv_nmos w={w4u} l={l4}              ; half the Vconst device's fingers
XMCSR2 SR VCONST VSS VSS sg13_lv_nmos w={w4u} l={l4}
XMCC  DR VCONST VSS VSS sg13_lv_nmos w={w4u/2} l={l4}              ; half a Vconst finger: IBIAS/2, the corner-steady half of the mirror input
XMPR1 DR DR VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2                   ; mirror input: drain at 0.66 V (X mid-ramp), 20.5 uA at typical
XMPR2 DB0 DR VDD VDD sg13_lv_pmos w=3.5u l=0.5u ng=1                ; mirror output: 3.5/8 by size, about 0.49 with its higher VSD: 10 uA at typical
XMDB  DB0 DB0 VSS VSS sg13_lv_nmos w=1u l=0.3u                      ; the VDB diode (convention: 10 uA at typical)
XRDB  DB0 VDB VSS rppd w=0.5u l=40u                                 ; about 21 kohm: isolates the diode from the delay cells' kickback
XCDB  VSS VDB VSS VSS sg13_lv_nmos w=20u l=2.5u ng=4                ; MOS decoupling on VDB, about 0.5 pF

* ---- Clock buffers ----------------------------------------------------------------------------
* CLKVB resets OUT, A and S; CLKVD, one gate later, clocks the stack, so the resets are off before
* the clock device conducts. With CLKV on both, X lost 0.45 V in the first 0.1 ns through the clock
* device and the A reset (vtc_memory, fast_hot, schematic), a third of the swing that sets G.
* Without the A and S resets a 240 mV step moved the next vd = 0 sample by 19 mV (same bench):
* S settled only through M4. With the S reset alone 0.9 mV remained at slow, as M3's long channel
* then settled from its S end only; with both, at most 0.02 mV at the five corners.
XMBP  CLKVB CLKV VDD VDD sg13_lv_pmos w=2u l=0.13u                  ; CLKV inverted, shared by both halves
XMBN  CLKVB CLKV VSS VSS sg13_lv_nmos w=1u l=0.13u                  ; drives six reset gates and the CLKVD inverter
XMDP  CLKVD CLKVB VDD VDD sg13_lv_pmos w=4u l=0.13u                 ; CLKV delayed by two gates: precharge, clock and helper-foot gates
XMDN  CLKVD CLKVB VSS VSS sg13_lv_nmos w=2u l=0.13u

* ---- Reset of OUT -------------------------------------------------------------------------------
* The output inverter's devices are large for matching: its PMOS couples X's precharge edge
* into OUT (OUT above VDD, then a slow fall at slow). A reset NMOS on each OUT, driven by CLKV
* inverted, pulls OUT low as soon as CLKV falls (recovery of the line's low phase).
XMRP  OUTP CLKVB VSS VSS sg13_lv_nmos w=1u l=0.13u                  ; OUT reset, off during evaluation
XMRN  OUTN CLKVB VSS VSS sg13_lv_nmos w=1u l=0.13u

* ---- Half-cell P (VINP -> OUTP) ---------------------------------------------------------------
XMPCP XP CLKVD VDD VDD sg13_lv_pmos w=1.5u l=0.13u                   ; unstarved precharge: X to VDD within ~0.2 ns
XMCKP XP CLKVD AP VSS sg13_lv_nmos w=1.5u l=0.5u                     ; clock device (top of the stack, see above): long, a steady cascode
* The input fingers are 0.62u, not 2.4u / 4: four 0.6u fingers carry 4.4 % less than one 2.4u finger at
* the same bias (narrow channel), which raised G by 4.6 % and d0 by 12 ps (vtc_inl, typical, schematic).
XMINP1 AP VINP SP VSS sg13_lv_nmos w=0.62u l=1.85u                  ; input device, four fingers: W*L 4.6 um2, pair 3-sigma 7.7 mV from VT
XMINP2 AP VINP SP VSS sg13_lv_nmos w=0.62u l=1.85u
XMINP3 AP VINP SP VSS sg13_lv_nmos w=0.62u l=1.85u
XMINP4 AP VINP SP VSS sg13_lv_nmos w=0.62u l=1.85u
XMCSP1 SP VCONST VSS VSS sg13_lv_nmos w={w4u} l={l4}               ; Vconst device, four fingers: W*L 36 um2 at 3u x 3u, pair 3-sigma 2.8 mV x its offset gain
XMCSP2 SP VCONST VSS VSS sg13_lv_nmos w={w4u} l={l4}
XMCSP3 SP VCONST VSS VSS sg13_lv_nmos w={w4u} l={l4}
XMCSP4 SP VCONST VSS VSS sg13_lv_nmos w={w4u} l={l4}
XMSRP SP CLKVB VSS VSS sg13_lv_nmos w=2u l=0.13u                    ; S reset in precharge: wide, S carries 0.25 pF; its drain is small beside that
XMARP AP CLKVB VSS VSS sg13_lv_nmos w=0.3u l=0.13u                  ; A reset: feeds M3's long channel from both ends; small, A is the cascode node
XMHP  XP OUTP HP VSS sg13_lv_nmos w=1.5u l=0.13u                    ; discharge helper: pulls X to VSS once OUT is high, ending the stack current
XMHFP HP CLKVD VSS VSS sg13_lv_nmos w=1.5u l=0.13u                   ; helper foot: off in precharge, so the helper never fights the PMOS
XCXP  VSS XP VSS VSS sg13_lv_nmos w=0.6u l=0.5u                    ; trim of X, on the extracted VTC: G 1.77 ps/mV at typical (1.50 at 0.3u x 0.175u), code gain near 1
XMOPP OUTP XP VDD VDD sg13_lv_pmos w=6u l=0.25u                     ; output inverter, information edge: W*L 1.5 um2 for trip matching, W/L 24 to drive a vdl_cell input plus wire
XMONP OUTP XP VSS VSS sg13_lv_nmos w=1.4u l=0.5u                    ; output inverter pull-down: W*L 0.7 um2 for trip matching, holds OUT low during the ramp

* ---- Half-cell N (VINN -> OUTN), identical --------------------------------------------------
XMPCN XN CLKVD VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XMCKN XN CLKVD AN VSS sg13_lv_nmos w=1.5u l=0.5u
XMINN1 AN VINN SN VSS sg13_lv_nmos w=0.62u l=1.85u
XMINN2 AN VINN SN VSS sg13_lv_nmos w=0.62u l=1.85u
XMINN3 AN VINN SN VSS sg13_lv_nmos w=0.62u l=1.85u
XMINN4 AN VINN SN VSS sg13_lv_nmos w=0.62u l=1.85u
XMCSN1 SN VCONST VSS VSS sg13_lv_nmos w={w4u} l={l4}
XMCSN2 SN VCONST VSS VSS sg13_lv_nmos w={w4u} l={l4}
XMCSN3 SN VCONST VSS VSS sg13_lv_nmos w={w4u} l={l4}
XMCSN4 SN VCONST VSS VSS sg13_lv_nmos w={w4u} l={l4}
XMSRN SN CLKVB VSS VSS sg13_lv_nmos w=2u l=0.13u
XMARN AN CLKVB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMHN  XN OUTN HN VSS sg13_lv_nmos w=1.5u l=0.13u
XMHFN HN CLKVD VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XCXN  VSS XN VSS VSS sg13_lv_nmos w=0.6u l=0.5u
XMOPN OUTN XN VDD VDD sg13_lv_pmos w=6u l=0.25u
XMONN OUTN XN VSS VSS sg13_lv_nmos w=1.4u l=0.5u
.ends vtc
