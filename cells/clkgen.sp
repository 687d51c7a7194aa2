* clkgen: clock receiver and the two converter clocks. IHP SG13G2, sg13_lv devices.
* CLKV = CLK with its rising edge passed through two gates and its falling edge delayed by D_h.
* CLKS = inverted CLK whose rising edge comes D_s after CLK falls; it falls a few gates after CLK rises.
* Each delay is one VDB-starved inverter loading a MOS capacitor: the NMOS at VDB (l = 0.3u, 2 x the
* VDB diode) carries about 20 uA at typical and moves with the delay line's current over corners; the
* PMOS resets the node quickly when CLK rises. Capacitor lengths set D_h = 1.1 ns and D_s = 0.8 ns at
* typical with the VTC's VDB (benches/blocks/clkgen_t.sp); each capacitor stays inverted over the part
* of the ramp that sets the delay (VDD down to the next gate's trip point).
.subckt clkgen CLK VDB CLKV CLKS VDD VSS
* --- receiver
XRP   CKB  CLK VDD VDD sg13_lv_pmos w=3u l=0.13u       ; receiver of the bench clock: drives both delay
XRN   CKB  CLK VSS VSS sg13_lv_nmos w=1.5u l=0.13u     ; stages and the CLKV gate
* --- D_h stage: XH falls at 20 uA into its capacitor after CLK falls
XHP   XH   CKB VDD VDD sg13_lv_pmos w=2u l=0.13u       ; resets XH within ~50 ps when CLK rises
XHN   XH   CKB HS  VSS sg13_lv_nmos w=0.5u l=0.13u     ; switch in series with the starving device
XHS   HS   VDB VSS VSS sg13_lv_nmos w=2u l=0.3u ng=2   ; starving device, 2 x the VDB diode: 20 uA
XHC   VSS  XH  VSS VSS sg13_lv_nmos w=2u l=0.62u       ; MOS capacitor, sets D_h
XH1P  XH1  XH  VDD VDD sg13_lv_pmos w=2u l=0.13u       ; detects XH's slow fall; p/n = 2 puts its trip
XH1N  XH1  XH  VSS VSS sg13_lv_nmos w=1u l=0.13u       ; point near VDD/2
* --- CLKV = NAND(CKB, XH1) = CLK or (CLK delayed by D_h on its fall): CLK's rise passes two gates
XVP1  CLKV CKB VDD VDD sg13_lv_pmos w=4u l=0.13u       ; rising edge from CLK into the VTC's clock gates
XVP2  CLKV XH1 VDD VDD sg13_lv_pmos w=4u l=0.13u       ; holds CLKV high until XH1 rises
XVN1  CLKV CKB VN  VSS sg13_lv_nmos w=3u l=0.13u       ; series pair: falling edge once CLK is low
XVN2  VN   XH1 VSS VSS sg13_lv_nmos w=3u l=0.13u       ; and XH1 has risen
* --- D_s stage: XS falls at 20 uA into its capacitor after CLK falls
XSP   XS   CKB VDD VDD sg13_lv_pmos w=2u l=0.13u       ; resets XS when CLK rises: CLKS falls
XSN   XS   CKB SS  VSS sg13_lv_nmos w=0.5u l=0.13u     ; switch in series with the starving device
XSS   SS   VDB VSS VSS sg13_lv_nmos w=2u l=0.3u ng=2   ; starving device, 20 uA
XSC   VSS  XS  VSS VSS sg13_lv_nmos w=2u l=0.35u       ; MOS capacitor, sets D_s
* --- CLKS buffer: three inverters tapered by about 3, to 15 sense-amplifier clock inputs and wire
XS1P  XS1  XS  VDD VDD sg13_lv_pmos w=0.6u l=0.13u     ; small: its input is a slow ramp (crossbar current)
XS1N  XS1  XS  VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XS2P  XS2  XS1 VDD VDD sg13_lv_pmos w=1.6u l=0.13u
XS2N  XS2  XS1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XS3P  CLKS XS2 VDD VDD sg13_lv_pmos w=5u l=0.13u       ; about 75 fF of CLKS load: 10-90 % rise 115 ps
XS3N  CLKS XS2 VSS VSS sg13_lv_nmos w=2.5u l=0.13u
.ends clkgen
