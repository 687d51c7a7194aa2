* vtc: pseudo-differential voltage-to-time converter with its Vconst replica and its stack replica
* (IHP SG13G2, sg13_lv devices, VDD 1.2 V).
*
* Half-cell (Macpherson, "A Time-Based 5GS/s CMOS Analog-to-Digital Converter", ch. 5.1):
* CLKV low: the PMOS precharges node X to VDD, the clock NMOS is off, and the stack below it
* (input NMOS M3 over Vconst NMOS M4) drains its inner nodes A and S to VSS. CLKV high: X falls
* at the rate set by the starving stack; one inverter makes OUT rise; the discharge helper then
* pulls X to VSS, which ends the stack current for the rest of the cycle.
*
* Clock device at the top of the stack (drain on X), for two reasons:
*  - during precharge the nodes below it (A, S) rest at VSS whatever the input is, so every
*    cycle starts from the same state and no input-dependent charge is shared into X when
*    CLKV rises (a clock device at the bottom would leave A and S precharged to VIN - VT);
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
* M4 finger (same L), so the ratio of M4's saturation current to IBIAS is nf4 (fingers per
* half) over nfr (replica fingers). IBIAS and nf4 are the knobs of the five-corner bias scan.
* At IBIAS 20 uA, nf4 4 the stack is on the plateau side (typical: VCONST 0.56 V, M4 in
* triode, DC stack current 33 uA at VREF with X at 0.8 V, gm/I of the stack 3.3 /V).
* Within one ramp the stack does not reach its DC state: node S starts at VSS and carries
* about 0.25 pF (mostly M4's channel to its decoupled gate), so it rises only 0.06 V by the
* trip at IBIAS 20 uA and 0.14 V at 2 uA. The VTC's gain and d0 therefore move little with
* IBIAS (schematic, typical: 2.29 ps/mV at 2 uA, 2.00 at 20 uA, 1.89 at 60 uA), unlike the
* DC stack (gm/I 0.5 /V at 4 uA, 3.7 /V at 60 uA).
*
* VDB (bias of every starved delay stage): a copy of one half's stack, clock device held on,
* input device gate at VRG, mirrored by a PMOS pair into a diode-connected sg13_lv_nmos
* w=1u l=0.3u (10 uA at typical), then an rppd + MOS-capacitor low-pass to the VDB port.
* VRG sits about a third of M3's overdrive below VREF, from an rppd divider of VREF:
* the code gain is VTC gain / tau. With the replica at VREF, tau's current would track the
* VTC's mid-scale current, but gm/I of the stack at a fixed gate voltage still moves about
* 2x over the corners. With the replica gate below VREF its current falls faster than the
* VTC's when VT rises, which lengthens tau where gm/I grows, so the corner spread of the
* code gain shrinks (first-order stationary where the offset is a third of the overdrive).
* Run so far (schematic): G x I(VDB) over the five corners, a stand-in for the code gain that
* takes tau as 1/I(VDB), spans 0.70..1.21 of typical with VRG = 0.6 V and 0.69..1.19 with
* VRG = VREF; tau of the real line at the corners decides.
*
* Parameters: nf4 = Vconst fingers per half, w4u/l4 = Vconst unit finger (also the replica
* diode's finger), nfr = replica diode fingers.
.subckt vtc CLKV VINP VINN VREF IBIAS VCONST VDB OUTP OUTN VDD VSS nf4=4 w4u=3u l4=3u nfr=1

* ---- Vconst replica --------------------------------------------------------------------------
XMVR  IBIAS IBIAS VSS VSS sg13_lv_nmos w={nfr*w4u} l={l4} ng={nfr}  ; diode copy of the M4 finger: VCONST = VGS at IBIAS/nfr per finger
XRVC  IBIAS VCONST VSS rppd w=0.5u l=20u                            ; about 10 kohm: with the cap below, keeps each half's M4 kickback off the diode
XCVC  VSS VCONST VSS VSS sg13_lv_nmos w=20u l=2.5u ng=4             ; MOS decoupling, 50 um2, about 0.6 pF in inversion (VCONST > VT), beside 1.4 pF of M4 gates

* ---- Stack replica and VDB ---------------------------------------------------------------------
* VRG = VREF * Rb / (Rt + Rb). With rppd w=0.5u (about 520 ohm per um): Rt l=48u (25 kohm),
* Rb l=288u (150 kohm): VRG = 0.600 V at VREF 0.7 V, 4 uA from VREF. To move VRG, change the two
* lengths (their sum sets the current, their ratio the voltage).
XRGT  VREF VRG VSS rppd w=0.5u l=48u                                ; divider top (VRG 0.600 V at typical)
XRGB  VRG VSS VSS rppd w=0.5u l=288u                                ; divider bottom
XMCKR DR VDD AR VSS sg13_lv_nmos w=1.5u l=0.5u                      ; copy of the clock device, held on
XMINR AR VRG SR VSS sg13_lv_nmos w=2.4u l=1.85u                     ; copy of the input device, gate at VRG
XMCSR SR VCONST VSS VSS sg13_lv_nmos w={nf4*w4u} l={l4} ng={nf4}    ; copy of the Vconst device
XMPR1 DR DR VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2                   ; mirror input: replica drain at 0.66 V (X mid-ramp), 21 uA at typical
XMPR2 DB0 DR VDD VDD sg13_lv_pmos w=3.3u l=0.5u ng=1                ; mirror output: 3.3/8 by size, about 0.47 with its higher VSD: 10 uA at typical
XMDB  DB0 DB0 VSS VSS sg13_lv_nmos w=1u l=0.3u                      ; the VDB diode (convention: 10 uA at typical)
XRDB  DB0 VDB VSS rppd w=0.5u l=40u                                 ; about 21 kohm: isolates the diode from the delay cells' kickback
XCDB  VSS VDB VSS VSS sg13_lv_nmos w=20u l=2.5u ng=4                ; MOS decoupling on VDB, about 0.5 pF

* ---- Reset of OUT -------------------------------------------------------------------------------
* The output inverter's devices are large for matching: its PMOS couples X's precharge edge
* into OUT (OUT above VDD, then a slow fall at slow). A reset NMOS on each OUT, driven by CLKV
* inverted, pulls OUT low as soon as CLKV falls (recovery of the line's low phase).
XMBP  CLKVB CLKV VDD VDD sg13_lv_pmos w=1u l=0.13u                  ; CLKV inverted, shared by both halves
XMBN  CLKVB CLKV VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMRP  OUTP CLKVB VSS VSS sg13_lv_nmos w=1u l=0.13u                  ; OUT reset, off during evaluation
XMRN  OUTN CLKVB VSS VSS sg13_lv_nmos w=1u l=0.13u

* ---- Half-cell P (VINP -> OUTP) ---------------------------------------------------------------
XMPCP XP CLKV VDD VDD sg13_lv_pmos w=1.5u l=0.13u                   ; unstarved precharge: X to VDD within ~0.2 ns
XMCKP XP CLKV AP VSS sg13_lv_nmos w=1.5u l=0.5u                     ; clock device (top of the stack, see above): long, a steady cascode
XMINP AP VINP SP VSS sg13_lv_nmos w=2.4u l=1.85u                    ; input device: W*L 4.4 um2, pair 3-sigma 7.9 mV from VT
XMCSP SP VCONST VSS VSS sg13_lv_nmos w={nf4*w4u} l={l4} ng={nf4}    ; Vconst device: W*L 36 um2 at nf4 4, pair 3-sigma 2.8 mV x its offset gain
XMHP  XP OUTP HP VSS sg13_lv_nmos w=1.5u l=0.13u                    ; discharge helper: pulls X to VSS once OUT is high, ending the stack current
XMHFP HP CLKV VSS VSS sg13_lv_nmos w=1.5u l=0.13u                   ; helper foot: off in precharge, so the helper never fights the PMOS
XCXP  VSS XP VSS VSS sg13_lv_nmos w=0.67u l=0.3u                    ; trim of the timing capacitance (X: about 40 fF, mostly the output inverter): G = 2.0 ps/mV
Cw_xp XP VSS 1.5f                                                   ; estimated wire load: node X, ~8 um
XMOPP OUTP XP VDD VDD sg13_lv_pmos w=6u l=0.25u                     ; output inverter, information edge: W*L 1.5 um2 for trip matching, W/L 24 to drive a vdl_cell input plus wire
XMONP OUTP XP VSS VSS sg13_lv_nmos w=1.4u l=0.5u                    ; output inverter pull-down: W*L 0.7 um2 for trip matching, holds OUT low during the ramp

* ---- Half-cell N (VINN -> OUTN), identical --------------------------------------------------
XMPCN XN CLKV VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XMCKN XN CLKV AN VSS sg13_lv_nmos w=1.5u l=0.5u
XMINN AN VINN SN VSS sg13_lv_nmos w=2.4u l=1.85u
XMCSN SN VCONST VSS VSS sg13_lv_nmos w={nf4*w4u} l={l4} ng={nf4}
XMHN  XN OUTN HN VSS sg13_lv_nmos w=1.5u l=0.13u
XMHFN HN CLKV VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XCXN  VSS XN VSS VSS sg13_lv_nmos w=0.67u l=0.3u
Cw_xn XN VSS 1.5f                                                   ; estimated wire load: node X, ~8 um
XMOPN OUTN XN VDD VDD sg13_lv_pmos w=6u l=0.25u
XMONN OUTN XN VSS VSS sg13_lv_nmos w=1.4u l=0.5u
.ends vtc
