* clkgen: converter clocks, CLKS self-timed from the line's last taps
.subckt clkgen CLK VDB P15 N15 CLKV CLKS VDD VSS
* receiver
XRP   CKB  CLK  VDD VDD sg13_lv_pmos w=6u l=0.13u      ; receiver of the bench clock
XRN   CKB  CLK  VSS VSS sg13_lv_nmos w=3u l=0.13u

* CLKS rises a fixed delay after the first of the last taps (P15, N15) rises. The latest tie of any
* arbiter is the tie at arbiter 15, where that first tap is also the later one, so the sense
* amplifiers' setup is that delay at every corner and input, whatever the line's latency.
* DONEB = NOT((P15 or N15) and EN), EN = ARM and CLKV: low once either last tap has risen, if armed,
* until CLKV falls. Each tap drives one NMOS and two PMOS, one at each place of the two mirrored
* PMOS stacks, so P15 and N15 see equal loads (review R8).
XEP1  ENB  ARM  VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XEP2  ENB  CLKV VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XEN1  ENB  ARM  EN1 VSS sg13_lv_nmos w=0.5u l=0.13u
XEN2  EN1  CLKV VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XEIP  EN   ENB  VDD VDD sg13_lv_pmos w=1u l=0.13u
XEIN  EN   ENB  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XDN1  DONEB P15 DN1 VSS sg13_lv_nmos w=1u l=0.13u      ; about 2 fF on each last tap beside its arbiter
XDN2  DONEB N15 DN1 VSS sg13_lv_nmos w=1u l=0.13u
XDN3  DN1  EN   VSS VSS sg13_lv_nmos w=2u l=0.13u
XDP1  DONEB EN  VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XDP2  DONEB P15 DP1 VDD sg13_lv_pmos w=0.3u l=0.13u    ; stack 1: P15 at the output
XDP3  DP1  N15  VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XDP4  DONEB N15 DP2 VDD sg13_lv_pmos w=0.3u l=0.13u    ; stack 2: N15 at the output
XDP5  DP2  P15  VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* setup delay: an RC of the kit's poly resistor and CLKSI's gates on DD, whose delay moves less
* over the corners than a gate's
XDR   DONEB DD  VSS rppd w=0.5u l=9u                   ; about 5 kohm

* ARM = NOT((P15 or N15) and (ARMB or CLKVB)): set once both last taps are low, cleared when CLKV
* falls. It allows one CLKS per conversion: the taps of a conversion may still be high at the next
* CLK rise (the slow line resets last at tap 15).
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

* CLKSI = NOT(DD and (CLKSB or CLKV)) = DONE or (CLKSI and not CLKV): CLKS stays high until CLKV rises
XSP1  CLKSI DD   VDD VDD sg13_lv_pmos w=2u l=0.13u
XSP2  CLKSI CLKSB SP VDD sg13_lv_pmos w=0.5u l=0.13u
XSP3  SP   CLKV VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XSN1  CLKSI DD   SN  VSS sg13_lv_nmos w=2u l=0.13u
XSN2  SN   CLKSB VSS VSS sg13_lv_nmos w=1u l=0.13u
XSN3  SN   CLKV VSS VSS sg13_lv_nmos w=2u l=0.13u
* CLKS buffer: to 15 sense-amplifier clock inputs and the CLKS wire
XS1P  CLKSB CLKSI VDD VDD sg13_lv_pmos w=4u l=0.13u
XS1N  CLKSB CLKSI VSS VSS sg13_lv_nmos w=2u l=0.13u
XS2P  CLKS CLKSB VDD VDD sg13_lv_pmos w=12u l=0.13u    ; about 100 fF of CLKS load
XS2N  CLKS CLKSB VSS VSS sg13_lv_nmos w=6u l=0.13u

* FIRED = NOT(DONEB and (FIREDB or CKB)) = DONE or (FIRED and CLK). It takes DONEB ahead of the
* RC: the taps of arbiter 1 fall about 1 ns after CLKV at slow and 0.3 ns at fast, so CLKV may fall
* before CLKS rises, and the line starts its reset earlier. DONE ends three gates after CLKV falls
* (through EN), so FIRED lets go then when CLK is already low.
XFN1  FIRED DONEB FN VSS sg13_lv_nmos w=1u l=0.13u
XFN3  FN   FIREDB VSS VSS sg13_lv_nmos w=1u l=0.13u
XFN4  FN   CKB  VSS VSS sg13_lv_nmos w=1u l=0.13u
XFP1  FIRED DONEB VDD VDD sg13_lv_pmos w=1u l=0.13u    ; FIRED drives CLKV's falling edge
XFP3  FIRED FIREDB FP2 VDD sg13_lv_pmos w=1u l=0.13u
XFP4  FP2  CKB  VDD VDD sg13_lv_pmos w=1u l=0.13u
XFIP  FIREDB FIRED VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XFIN  FIREDB FIRED VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XFDP  FIREDD FIREDB VDD VDD sg13_lv_pmos w=3u l=0.13u  ; drives CLKV's rising-edge PMOS
XFDN  FIREDD FIREDB VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* hold timer: after CLK falls, XH (falling at twice the VDB diode's current) holds CLKV high until
* FIRED ends it, which FIRED does first at 45 % duty and every corner; FIRED grounds XH, so CLKV
* cannot return once FIRED lets go. The hold does not latch CLKV at DC, where a latch closes a loop
* through the VTC and the line. Where the timer is shorter than CLK's low time (not at slow) it also
* ends a conversion whose taps never arrive.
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
XVN3  CLKV FIRED VSS VSS sg13_lv_nmos w=3u l=0.13u     ; CLKV's fall, two gates after DONEB
XVIP  CLKVB CLKV VDD VDD sg13_lv_pmos w=0.6u l=0.13u   ; CLKV inverted
XVIN  CLKVB CLKV VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* hint for the operating point (CLK low, precharge, armed, nothing fired): without it the whole
* converter's operating point at slow_cold failed in gmin and source stepping
.nodeset v(CKB)=1 v(CLKV)=0 v(CLKVB)=1 v(FIRED)=0 v(FIREDB)=1 v(FIREDD)=0 v(XH)=0 v(XH1)=1
.nodeset v(ARM)=1 v(ARMB)=0 v(EN)=0 v(ENB)=1 v(DONEB)=1 v(DD)=1 v(CLKSI)=0 v(CLKSB)=1 v(CLKS)=0
.ends clkgen
