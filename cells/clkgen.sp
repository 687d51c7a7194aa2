* clkgen: CLKV and CLKS
.subckt clkgen CLK VDB P15 N15 CLKV CLKS VDD VSS
* receiver
XRP   CKB  CLK  VDD VDD sg13_lv_pmos w=2u l=0.13u      ; receiver of the bench clock
XRN   CKB  CLK  VSS VSS sg13_lv_nmos w=8u l=0.13u      ; switches low in CLK's swing: a 300 ps edge costs little

* tap latch: SB = NOT((P15 or N15) and (EN or (S and CLKVB))), EN = ARM and CLKV
* Each last tap drives one NMOS and two PMOS, one in each mirrored stack: equal loads on P15 and N15.
XEP1  ENB  ARM  VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XEP2  ENB  CLKV VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XEN1  ENB  ARM  EN1 VSS sg13_lv_nmos w=0.5u l=0.13u
XEN2  EN1  CLKV VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XEIP  EN   ENB  VDD VDD sg13_lv_pmos w=2u l=0.13u      ; drives XTN3
XEIN  EN   ENB  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XTN1  SB   P15  TN  VSS sg13_lv_nmos w=2u l=0.13u      ; about 3 fF on each last tap beside its arbiter
XTN2  SB   N15  TN  VSS sg13_lv_nmos w=2u l=0.13u
XTN3  TN   EN   VSS VSS sg13_lv_nmos w=4u l=0.13u      ; SB drives the RC: 52 ps less setup at slow than at half width
XTN4  TN   S    TH  VSS sg13_lv_nmos w=0.5u l=0.13u    ; hold
XTN5  TH   CLKVB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XTP1  SB   P15  TP1 VDD sg13_lv_pmos w=0.3u l=0.13u    ; stack 1: P15 at the output
XTP2  TP1  N15  VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XTP3  SB   N15  TP2 VDD sg13_lv_pmos w=0.3u l=0.13u    ; stack 2: N15 at the output
XTP4  TP2  P15  VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XTP5  SB   EN   TP3 VDD sg13_lv_pmos w=1u l=0.13u      ; clears the hold as CLKV rises
XTP6  TP3  S    VDD VDD sg13_lv_pmos w=1u l=0.13u
XTP7  TP3  CLKVB VDD VDD sg13_lv_pmos w=1u l=0.13u
XSIP  S    SB   VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XSIN  S    SB   VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* setup delay
* The RC drives the CLKS driver directly: each stage between costs about 100 ps at slow.
XDR   SB   DD   VSS rppd w=0.5u l=6.3u                 ; about 3.5 kohm: setup about 170 ps at fast
XS2P  CLKS DD   VDD VDD sg13_lv_pmos w=12u l=0.13u     ; about 100 fF of CLKS load
XS2N  CLKS DD   VSS VSS sg13_lv_nmos w=6u l=0.13u

* ARM = NOT((P15 or N15) and (ARMB or CLKVB)): one CLKS per conversion
XMN1  ARM  P15  MN1 VSS sg13_lv_nmos w=0.3u l=0.13u    ; the same load on both taps
XMN2  ARM  N15  MN1 VSS sg13_lv_nmos w=0.3u l=0.13u
XMN3  MN1  ARMB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMN4  MN1  CLKVB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP1  ARM  P15  MP1 VDD sg13_lv_pmos w=0.6u l=0.13u    ; both taps low: ARM up within the 100 ps of rest
XMP2  MP1  N15  VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMP3  ARM  ARMB MP2 VDD sg13_lv_pmos w=0.3u l=0.13u
XMP4  MP2  CLKVB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMIP  ARMB ARM  VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMIN  ARMB ARM  VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* FIRED = (S and EN) or (CLK and (FIRED or not ENDED))
* FIRED takes SB ahead of the RC, so CLKV may fall before CLKS rises.
XFN1  FIRED SB  FN  VSS sg13_lv_nmos w=1u l=0.13u
XFN2  FIRED ENB FN  VSS sg13_lv_nmos w=1u l=0.13u
XFN3  FN   FIREDB FN2 VSS sg13_lv_nmos w=1u l=0.13u
XFN5  FN2  ENDED VSS VSS sg13_lv_nmos w=1u l=0.13u
XFN4  FN   CKB  VSS VSS sg13_lv_nmos w=1u l=0.13u
XFP1  FIRED SB  FP1 VDD sg13_lv_pmos w=2u l=0.13u      ; FIRED drives CLKV's falling edge
XFP2  FP1  ENB  VDD VDD sg13_lv_pmos w=2u l=0.13u
XFP3  FIRED CKB FP2 VDD sg13_lv_pmos w=1u l=0.13u
XFP4  FP2  FIREDB VDD VDD sg13_lv_pmos w=1u l=0.13u
XFP5  FP2  ENDED VDD VDD sg13_lv_pmos w=1u l=0.13u     ; one forced precharge: CLK rose on a conversion not ended
XFIP  FIREDB FIRED VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XFIN  FIREDB FIRED VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XFDP  FIREDD FIREDB VDD VDD sg13_lv_pmos w=3u l=0.13u  ; drives CLKV's rising-edge PMOS
XFDN  FIREDD FIREDB VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* recovery: ENDED = FIREDD or S or (ARM and CLKVB) or (ENDED and CLK)
* A conversion that never fired reaches the next CLK rise with ENDED low, and FIRED then holds CLKV
* low for that whole period.
XDN1  ENDEDB FIREDD VSS VSS sg13_lv_nmos w=1u l=0.13u
XDN2  ENDEDB S    VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XDN3  ENDEDB ARM  DN1 VSS sg13_lv_nmos w=0.5u l=0.13u
XDN4  DN1  CLKVB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XDN5  ENDEDB ENDED DN2 VSS sg13_lv_nmos w=0.5u l=0.13u
XDN6  DN2  CLK  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XDP1  ENDEDB FIREDD DP1 VDD sg13_lv_pmos w=1u l=0.13u
XDP2  DP1  S    DP2 VDD sg13_lv_pmos w=1u l=0.13u
XDP3  DP2  ARM  DP3 VDD sg13_lv_pmos w=1u l=0.13u
XDP4  DP2  CLKVB DP3 VDD sg13_lv_pmos w=1u l=0.13u
XDP5  DP3  ENDED VDD VDD sg13_lv_pmos w=1u l=0.13u
XDP6  DP3  CLK  VDD VDD sg13_lv_pmos w=1u l=0.13u
XDIP  ENDED ENDEDB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XDIN  ENDED ENDEDB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* hold timer: XH holds CLKV high after CLK falls until FIRED grounds it
* A timer, not a latch: a latch on CLKV would close a loop through the VTC and the line at DC.
XHP1  XH   CKB  HP  VDD sg13_lv_pmos w=2u l=0.13u      ; resets XH within ~50 ps of the CLK rise
XHP2  HP   FIREDD VDD VDD sg13_lv_pmos w=2u l=0.13u    ; but not while FIRED holds XH low
XHN   XH   CKB  HS  VSS sg13_lv_nmos w=0.5u l=0.13u    ; switch in series with the starving device
XHS   HS   VDB  VSS VSS sg13_lv_nmos w=2u l=0.3u ng=2  ; starving device, 2 x the VDB diode
XHC   VSS  XH   VSS VSS sg13_lv_nmos w=2u l=0.76u      ; MOS capacitor: hold of about 1.9 ns at slow (est.)
XHF   XH   FIREDD VSS VSS sg13_lv_nmos w=1u l=0.13u    ; ends the hold once FIRED
XH1P  XH1  XH   VDD VDD sg13_lv_pmos w=2u l=0.13u      ; XH1 high: timer out
XH1N  XH1  XH   VSS VSS sg13_lv_nmos w=1u l=0.13u

* CLKV = not FIRED and (CLK or (timer running and CLKV))
XVP1  VP   CKB  VDD VDD sg13_lv_pmos w=10u l=0.13u     ; rising edge from CLK into the VTC's clock gates
XVP2  VP   XH1  VQ  VDD sg13_lv_pmos w=1u l=0.13u      ; holds CLKV high after CLK falls
XVP5  VQ   CLKVB VDD VDD sg13_lv_pmos w=1u l=0.13u     ; while CLKV is high: no glitch as FIRED lets go
XVP3  CLKV FIREDD VP VDD sg13_lv_pmos w=10u l=0.13u    ; in series with XVP1 on the rising edge
XVN1  CLKV CKB  VN  VSS sg13_lv_nmos w=1.5u l=0.13u    ; CLK low and (timer out or CLKV low); it ends
XVN2  VN   XH1  VSS VSS sg13_lv_nmos w=1.5u l=0.13u    ; CLKV's fall once FIRED lets go
XVN4  VN   CLKVB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XVN3  CLKV FIRED VSS VSS sg13_lv_nmos w=3u l=0.13u     ; CLKV's fall, two gates after SB
XVIP  CLKVB CLKV VDD VDD sg13_lv_pmos w=0.6u l=0.13u   ; CLKV inverted
XVIN  CLKVB CLKV VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends clkgen
