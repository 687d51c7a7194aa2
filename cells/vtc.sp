* vtc: voltage-to-time converter
* w4u, l4: Vconst unit finger, four to a half
.subckt vtc CLKV VINP VINN VREF IBIAS VCONST VDB OUTP OUTN VDD VSS w4u=3u l4=3u

* Vconst replica
XMVR  IBIAS IBIAS VSS VSS sg13_lv_nmos w={w4u} l={l4}              ; diode copy of the M4 finger: VCONST = VGS at IBIAS per finger
XRVC  IBIAS VCONST VSS rppd w=0.5u l=20u                            ; about 10 kohm: with the cap below, keeps each half's M4 kickback off the diode
XCVC  VSS VCONST VSS VSS sg13_lv_nmos w=20u l=2.5u ng=4             ; MOS decoupling, 50 um2, about 0.6 pF in inversion (VCONST > VT), beside 1.4 pF of M4 gates

* stack replica and VDB
* To move VRG, change the divider's two lengths: their sum sets the current, their ratio the voltage.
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

* clock buffers
* CLKVD clocks the stack one gate after CLKVB, so that the resets are off before the clock device
* conducts.
XMBP  CLKVB CLKV VDD VDD sg13_lv_pmos w=2u l=0.13u                  ; CLKV inverted, shared by both halves
XMBN  CLKVB CLKV VSS VSS sg13_lv_nmos w=1u l=0.13u                  ; drives six reset gates and the CLKVD inverter
XMDP  CLKVD CLKVB VDD VDD sg13_lv_pmos w=4u l=0.13u                 ; CLKV delayed by two gates: precharge, clock and helper-foot gates
XMDN  CLKVD CLKVB VSS VSS sg13_lv_nmos w=2u l=0.13u

* OUT reset
* The large output PMOS couples the precharge edge of X into OUT, so OUT is pulled low as CLKV falls.
XMRP  OUTP CLKVB VSS VSS sg13_lv_nmos w=1u l=0.13u                  ; OUT reset, off during evaluation
XMRN  OUTN CLKVB VSS VSS sg13_lv_nmos w=1u l=0.13u

* half-cell P
XMPCP XP CLKVD VDD VDD sg13_lv_pmos w=1.5u l=0.13u                   ; unstarved precharge: X to VDD within ~0.2 ns
XMCKP XP CLKVD AP VSS sg13_lv_nmos w=1.5u l=0.5u                     ; clock device at the top of the stack: long, a steady cascode
* Input fingers are 0.62u, not 0.6u: four 0.6u fingers carry 4.4 % less than one 2.4u finger
* (narrow channel).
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

* half-cell N, as half-cell P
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
