arb_split: 15 arbiters on one clkgen
.include ../../cells/clkgen.sp
.include ../../cells/arbiter.sp
.include ../../cells/vtc.sp
.include ../../cells/vdl_cell.sp

VDD  vdd  0 {vdd}
VDDA vdda 0 {vdd}
VDDC vddc 0 {vdd}
VCLK clksrc 0 pulse(0 {vdd} 0.475n 50p 50p 1.95n 4n)
RCLK clksrc clk 50
* VTC at VREF: VDB for the hold timer and the load of CLKV, a delay cell on each output
VREF vref 0 {vref}
RINP vref vinp 100
RINN vref vinn 100
IB   vdd ibias 20u
RIB  vdd ibias 10Meg
XVTC clkv vinp vinn vref ibias vconst vdb outp outn vdd 0 vtc
XDP  outp dp 0 0 vdb vdd 0 vdl_cell
XDN  outn dn 0 0 vdb vdd 0 vdl_cell
Cw_outp outp 0 1f ; estimated wire load
Cw_outn outn 0 1f ; estimated wire load
Cw_vdb  vdb  0 20f ; estimated wire load
Cw_clkv clkv 0 10f ; estimated wire load
* last taps: one tap-like buffer, rising 2.9 ns after each CLK rise and falling 1.5 ns later
VLT  ltsrc 0 pulse(0 {vdd} 3.375n 50p 50p 1.5n 4n)
XLT1 ltm ltsrc vdd vdd sg13_lv_pmos w=1u l=0.13u mm_ok=0
XLT2 ltm ltsrc 0 0 sg13_lv_nmos w=0.5u l=0.13u mm_ok=0
XLT3 lt ltm vdd vdd sg13_lv_pmos w=1.5u l=0.13u mm_ok=0
XLT4 lt ltm 0 0 sg13_lv_nmos w=0.75u l=0.13u mm_ok=0
XCG clk vdb lt lt clkv clks vddc 0 clkgen
Cw_clks clks 0 30f ; estimated wire load

* tap: an inverter as a delay-cell output, loaded by the next cell's input devices and wire
.subckt tap IN TAP VDD VSS
XI1 M IN VDD VDD sg13_lv_pmos w=1u l=0.13u mm_ok=0
XI2 M IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u mm_ok=0
XO1 TAP M VDD VDD sg13_lv_pmos w=2u l=0.13u mm_ok=0
XO2 TAP M VSS VSS sg13_lv_nmos w=1u l=0.13u mm_ok=0
XL1 NX TAP VDD VDD sg13_lv_pmos w=1.8u l=0.13u mm_ok=0
XL2 NX TAP VSS VSS sg13_lv_nmos w=1.5u l=0.13u mm_ok=0
Cw_tap TAP VSS 1f ; estimated wire load
.ends tap

* arbiter 1: |split| 0 ps
VAE1 sae1 0 pulse(0 {vdd} 1675.0000p 50p 50p 2200.0000p 8n)
VAO1 sa1 sae1 pulse(0 {vdd} 5675.0000p 50p 50p 2200.0000p 8n)
VBE1 sbe1 0 pulse(0 {vdd} 1675.0000p 50p 50p 2200.0000p 8n)
VBO1 sb1 sbe1 pulse(0 {vdd} 5675.0000p 50p 50p 2200.0000p 8n)
XTA1 sa1 a1 vdd 0 tap
XTB1 sb1 b1 vdd 0 tap
XA1 a1 b1 clks t1 vdda 0 arbiter
Cw_t1 t1 0 3f ; estimated wire load
* arbiter 2: |split| 0.2 ps
VAE2 sae2 0 pulse(0 {vdd} 1674.9000p 50p 50p 2200.0000p 8n)
VAO2 sa2 sae2 pulse(0 {vdd} 5675.1000p 50p 50p 2200.0000p 8n)
VBE2 sbe2 0 pulse(0 {vdd} 1675.1000p 50p 50p 2200.0000p 8n)
VBO2 sb2 sbe2 pulse(0 {vdd} 5674.9000p 50p 50p 2200.0000p 8n)
XTA2 sa2 a2 vdd 0 tap
XTB2 sb2 b2 vdd 0 tap
XA2 a2 b2 clks t2 vdda 0 arbiter
Cw_t2 t2 0 3f ; estimated wire load
* arbiter 3: |split| 0.4 ps
VAE3 sae3 0 pulse(0 {vdd} 1674.8000p 50p 50p 2200.0000p 8n)
VAO3 sa3 sae3 pulse(0 {vdd} 5675.2000p 50p 50p 2200.0000p 8n)
VBE3 sbe3 0 pulse(0 {vdd} 1675.2000p 50p 50p 2200.0000p 8n)
VBO3 sb3 sbe3 pulse(0 {vdd} 5674.8000p 50p 50p 2200.0000p 8n)
XTA3 sa3 a3 vdd 0 tap
XTB3 sb3 b3 vdd 0 tap
XA3 a3 b3 clks t3 vdda 0 arbiter
Cw_t3 t3 0 3f ; estimated wire load
* arbiter 4: |split| 0.6 ps
VAE4 sae4 0 pulse(0 {vdd} 1674.7000p 50p 50p 2200.0000p 8n)
VAO4 sa4 sae4 pulse(0 {vdd} 5675.3000p 50p 50p 2200.0000p 8n)
VBE4 sbe4 0 pulse(0 {vdd} 1675.3000p 50p 50p 2200.0000p 8n)
VBO4 sb4 sbe4 pulse(0 {vdd} 5674.7000p 50p 50p 2200.0000p 8n)
XTA4 sa4 a4 vdd 0 tap
XTB4 sb4 b4 vdd 0 tap
XA4 a4 b4 clks t4 vdda 0 arbiter
Cw_t4 t4 0 3f ; estimated wire load
* arbiter 5: |split| 0.8 ps
VAE5 sae5 0 pulse(0 {vdd} 1674.6000p 50p 50p 2200.0000p 8n)
VAO5 sa5 sae5 pulse(0 {vdd} 5675.4000p 50p 50p 2200.0000p 8n)
VBE5 sbe5 0 pulse(0 {vdd} 1675.4000p 50p 50p 2200.0000p 8n)
VBO5 sb5 sbe5 pulse(0 {vdd} 5674.6000p 50p 50p 2200.0000p 8n)
XTA5 sa5 a5 vdd 0 tap
XTB5 sb5 b5 vdd 0 tap
XA5 a5 b5 clks t5 vdda 0 arbiter
Cw_t5 t5 0 3f ; estimated wire load
* arbiter 6: |split| 1 ps
VAE6 sae6 0 pulse(0 {vdd} 1674.5000p 50p 50p 2200.0000p 8n)
VAO6 sa6 sae6 pulse(0 {vdd} 5675.5000p 50p 50p 2200.0000p 8n)
VBE6 sbe6 0 pulse(0 {vdd} 1675.5000p 50p 50p 2200.0000p 8n)
VBO6 sb6 sbe6 pulse(0 {vdd} 5674.5000p 50p 50p 2200.0000p 8n)
XTA6 sa6 a6 vdd 0 tap
XTB6 sb6 b6 vdd 0 tap
XA6 a6 b6 clks t6 vdda 0 arbiter
Cw_t6 t6 0 3f ; estimated wire load
* arbiter 7: |split| 2 ps
VAE7 sae7 0 pulse(0 {vdd} 1674.0000p 50p 50p 2200.0000p 8n)
VAO7 sa7 sae7 pulse(0 {vdd} 5676.0000p 50p 50p 2200.0000p 8n)
VBE7 sbe7 0 pulse(0 {vdd} 1676.0000p 50p 50p 2200.0000p 8n)
VBO7 sb7 sbe7 pulse(0 {vdd} 5674.0000p 50p 50p 2200.0000p 8n)
XTA7 sa7 a7 vdd 0 tap
XTB7 sb7 b7 vdd 0 tap
XA7 a7 b7 clks t7 vdda 0 arbiter
Cw_t7 t7 0 3f ; estimated wire load
* arbiter 8: |split| 5 ps
VAE8 sae8 0 pulse(0 {vdd} 1672.5000p 50p 50p 2200.0000p 8n)
VAO8 sa8 sae8 pulse(0 {vdd} 5677.5000p 50p 50p 2200.0000p 8n)
VBE8 sbe8 0 pulse(0 {vdd} 1677.5000p 50p 50p 2200.0000p 8n)
VBO8 sb8 sbe8 pulse(0 {vdd} 5672.5000p 50p 50p 2200.0000p 8n)
XTA8 sa8 a8 vdd 0 tap
XTB8 sb8 b8 vdd 0 tap
XA8 a8 b8 clks t8 vdda 0 arbiter
Cw_t8 t8 0 3f ; estimated wire load
* arbiters 9-15: 50 ps source ramps whose 50 % rise and fall times within each 4 ns cycle are the
* values of the DC sources VR*/VF* in ps (set by the control section for cycles 2 and 3)
* arbiter 9: hold -50 ps
VRA9 ra9 0 1700
VFA9 fa9 0 3600
VRB9 rb9 0 1800
VFB9 fb9 0 3700
BA9 sa9 0 V = {vdd}*min(1, max(0, (time - 4n*floor(time/4n) - v(ra9)*1p + 25p)/50p))*min(1, max(0, (v(fa9)*1p + 25p - (time - 4n*floor(time/4n)))/50p))
BB9 sb9 0 V = {vdd}*min(1, max(0, (time - 4n*floor(time/4n) - v(rb9)*1p + 25p)/50p))*min(1, max(0, (v(fb9)*1p + 25p - (time - 4n*floor(time/4n)))/50p))
XTA9 sa9 a9 vdd 0 tap
XTB9 sb9 b9 vdd 0 tap
XA9 a9 b9 clks t9 vdda 0 arbiter
Cw_t9 t9 0 3f ; estimated wire load
* arbiter 10: hold -25 ps
VRA10 ra10 0 1700
VFA10 fa10 0 3600
VRB10 rb10 0 1800
VFB10 fb10 0 3700
BA10 sa10 0 V = {vdd}*min(1, max(0, (time - 4n*floor(time/4n) - v(ra10)*1p + 25p)/50p))*min(1, max(0, (v(fa10)*1p + 25p - (time - 4n*floor(time/4n)))/50p))
BB10 sb10 0 V = {vdd}*min(1, max(0, (time - 4n*floor(time/4n) - v(rb10)*1p + 25p)/50p))*min(1, max(0, (v(fb10)*1p + 25p - (time - 4n*floor(time/4n)))/50p))
XTA10 sa10 a10 vdd 0 tap
XTB10 sb10 b10 vdd 0 tap
XA10 a10 b10 clks t10 vdda 0 arbiter
Cw_t10 t10 0 3f ; estimated wire load
* arbiter 11: hold 0 ps
VRA11 ra11 0 1700
VFA11 fa11 0 3600
VRB11 rb11 0 1800
VFB11 fb11 0 3700
BA11 sa11 0 V = {vdd}*min(1, max(0, (time - 4n*floor(time/4n) - v(ra11)*1p + 25p)/50p))*min(1, max(0, (v(fa11)*1p + 25p - (time - 4n*floor(time/4n)))/50p))
BB11 sb11 0 V = {vdd}*min(1, max(0, (time - 4n*floor(time/4n) - v(rb11)*1p + 25p)/50p))*min(1, max(0, (v(fb11)*1p + 25p - (time - 4n*floor(time/4n)))/50p))
XTA11 sa11 a11 vdd 0 tap
XTB11 sb11 b11 vdd 0 tap
XA11 a11 b11 clks t11 vdda 0 arbiter
Cw_t11 t11 0 3f ; estimated wire load
* arbiter 12: hold 50 ps
VRA12 ra12 0 1700
VFA12 fa12 0 3600
VRB12 rb12 0 1800
VFB12 fb12 0 3700
BA12 sa12 0 V = {vdd}*min(1, max(0, (time - 4n*floor(time/4n) - v(ra12)*1p + 25p)/50p))*min(1, max(0, (v(fa12)*1p + 25p - (time - 4n*floor(time/4n)))/50p))
BB12 sb12 0 V = {vdd}*min(1, max(0, (time - 4n*floor(time/4n) - v(rb12)*1p + 25p)/50p))*min(1, max(0, (v(fb12)*1p + 25p - (time - 4n*floor(time/4n)))/50p))
XTA12 sa12 a12 vdd 0 tap
XTB12 sb12 b12 vdd 0 tap
XA12 a12 b12 clks t12 vdda 0 arbiter
Cw_t12 t12 0 3f ; estimated wire load
* arbiter 13: setup 100 ps
VRA13 ra13 0 1700
VFA13 fa13 0 3600
VRB13 rb13 0 1800
VFB13 fb13 0 3700
BA13 sa13 0 V = {vdd}*min(1, max(0, (time - 4n*floor(time/4n) - v(ra13)*1p + 25p)/50p))*min(1, max(0, (v(fa13)*1p + 25p - (time - 4n*floor(time/4n)))/50p))
BB13 sb13 0 V = {vdd}*min(1, max(0, (time - 4n*floor(time/4n) - v(rb13)*1p + 25p)/50p))*min(1, max(0, (v(fb13)*1p + 25p - (time - 4n*floor(time/4n)))/50p))
XTA13 sa13 a13 vdd 0 tap
XTB13 sb13 b13 vdd 0 tap
XA13 a13 b13 clks t13 vdda 0 arbiter
Cw_t13 t13 0 3f ; estimated wire load
* arbiter 14: setup 50 ps
VRA14 ra14 0 1700
VFA14 fa14 0 3600
VRB14 rb14 0 1800
VFB14 fb14 0 3700
BA14 sa14 0 V = {vdd}*min(1, max(0, (time - 4n*floor(time/4n) - v(ra14)*1p + 25p)/50p))*min(1, max(0, (v(fa14)*1p + 25p - (time - 4n*floor(time/4n)))/50p))
BB14 sb14 0 V = {vdd}*min(1, max(0, (time - 4n*floor(time/4n) - v(rb14)*1p + 25p)/50p))*min(1, max(0, (v(fb14)*1p + 25p - (time - 4n*floor(time/4n)))/50p))
XTA14 sa14 a14 vdd 0 tap
XTB14 sb14 b14 vdd 0 tap
XA14 a14 b14 clks t14 vdda 0 arbiter
Cw_t14 t14 0 3f ; estimated wire load
* arbiter 15: setup 25 ps
VRA15 ra15 0 1700
VFA15 fa15 0 3600
VRB15 rb15 0 1800
VFB15 fb15 0 3700
BA15 sa15 0 V = {vdd}*min(1, max(0, (time - 4n*floor(time/4n) - v(ra15)*1p + 25p)/50p))*min(1, max(0, (v(fa15)*1p + 25p - (time - 4n*floor(time/4n)))/50p))
BB15 sb15 0 V = {vdd}*min(1, max(0, (time - 4n*floor(time/4n) - v(rb15)*1p + 25p)/50p))*min(1, max(0, (v(fb15)*1p + 25p - (time - 4n*floor(time/4n)))/50p))
XTA15 sa15 a15 vdd 0 tap
XTB15 sb15 b15 vdd 0 tap
XA15 a15 b15 clks t15 vdda 0 arbiter
Cw_t15 t15 0 3f ; estimated wire load

* defined start of the output latches (T low); the CLKS edge of cycle 0 then sets each one
.ic v(t1)=0 v(t2)=0 v(t3)=0 v(t4)=0 v(t5)=0 v(t6)=0 v(t7)=0 v(t8)=0 v(t9)=0 v(t10)=0 v(t11)=0 v(t12)=0 v(t13)=0 v(t14)=0 v(t15)=0

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vdd) v(clk) v(clks) i(vdda) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(a1) v(a2) v(a3) v(a4) v(a5) v(a6) v(a7) v(a8) v(a9) v(a10) v(a11) v(a12) v(a13) v(a14) v(a15) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8) v(b9) v(b10) v(b11) v(b12) v(b13) v(b14) v(b15) v(sa6) v(sa8) v(sb8) v(xa1.qa) v(xa1.qb) v(xa6.qa) v(xa6.qb)
* meas prints go to /dev/null: the figures are the echo lines
let m_bad = 0
* one stop at a time: 'stop when time > t' is deleted once met, then the next one is set
stop when time > 8.3n
tran 2p 19.8n
* --- at 8.3 ns: CLKS rise and tap delays of cycle 1; hold and setup arbiters for cycle 2 (B leads)
meas tran m_vsup avg v(vdd) from=0.1n to=0.2n > /dev/null
let m_vh = m_vsup/2
let m_cs1 = -1
let m_dr = -1
let m_df = -1
meas tran m_cs1 when v(clks)=m_vh rise=2 > /dev/null
meas tran m_dr trig v(sa6) val=m_vh rise=2 targ v(a6) val=m_vh rise=2 > /dev/null
meas tran m_df trig v(sa6) val=m_vh fall=2 targ v(a6) val=m_vh fall=2 > /dev/null
if m_cs1 lt 0 or m_dr lt 0 or m_df lt 0
  let m_bad = m_bad + 1
end
* in-cycle times in ps: CLKS rise, and where a source edge must sit for its tap edge to land at a time
let m_cs = (m_cs1 - 4n)*1e12
let m_trs = m_dr*1e12
let m_tfs = m_df*1e12
let m_x = 1650
alter vrb9 dc = $&m_x
let m_x = 1750
alter vra9 dc = $&m_x
let m_x = m_cs + -50 - m_tfs
alter vfb9 dc = $&m_x
let m_x = m_cs + -50 - m_tfs + 100
alter vfa9 dc = $&m_x
let m_x = 1650
alter vrb10 dc = $&m_x
let m_x = 1750
alter vra10 dc = $&m_x
let m_x = m_cs + -25 - m_tfs
alter vfb10 dc = $&m_x
let m_x = m_cs + -25 - m_tfs + 100
alter vfa10 dc = $&m_x
let m_x = 1650
alter vrb11 dc = $&m_x
let m_x = 1750
alter vra11 dc = $&m_x
let m_x = m_cs + 0 - m_tfs
alter vfb11 dc = $&m_x
let m_x = m_cs + 0 - m_tfs + 100
alter vfa11 dc = $&m_x
let m_x = 1650
alter vrb12 dc = $&m_x
let m_x = 1750
alter vra12 dc = $&m_x
let m_x = m_cs + 50 - m_tfs
alter vfb12 dc = $&m_x
let m_x = m_cs + 50 - m_tfs + 100
alter vfa12 dc = $&m_x
let m_x = m_cs - 100 - m_trs - 1
alter vrb13 dc = $&m_x
let m_x = m_cs - 100 - m_trs
alter vra13 dc = $&m_x
let m_x = m_cs + 300
if m_x gt 3950
  let m_x = 3950
end
alter vfb13 dc = $&m_x
alter vfa13 dc = $&m_x
let m_x = m_cs - 50 - m_trs - 1
alter vrb14 dc = $&m_x
let m_x = m_cs - 50 - m_trs
alter vra14 dc = $&m_x
let m_x = m_cs + 300
if m_x gt 3950
  let m_x = 3950
end
alter vfb14 dc = $&m_x
alter vfa14 dc = $&m_x
let m_x = m_cs - 25 - m_trs - 1
alter vrb15 dc = $&m_x
let m_x = m_cs - 25 - m_trs
alter vra15 dc = $&m_x
let m_x = m_cs + 300
if m_x gt 3950
  let m_x = 3950
end
alter vfb15 dc = $&m_x
alter vfa15 dc = $&m_x
delete all
stop when time > 12.3n
resume
* --- at 12.3 ns: the same arbiters for cycle 3 (A leads)
let m_x = 1650
alter vra9 dc = $&m_x
let m_x = 1750
alter vrb9 dc = $&m_x
let m_x = m_cs + -50 - m_tfs
alter vfa9 dc = $&m_x
let m_x = m_cs + -50 - m_tfs + 100
alter vfb9 dc = $&m_x
let m_x = 1650
alter vra10 dc = $&m_x
let m_x = 1750
alter vrb10 dc = $&m_x
let m_x = m_cs + -25 - m_tfs
alter vfa10 dc = $&m_x
let m_x = m_cs + -25 - m_tfs + 100
alter vfb10 dc = $&m_x
let m_x = 1650
alter vra11 dc = $&m_x
let m_x = 1750
alter vrb11 dc = $&m_x
let m_x = m_cs + 0 - m_tfs
alter vfa11 dc = $&m_x
let m_x = m_cs + 0 - m_tfs + 100
alter vfb11 dc = $&m_x
let m_x = 1650
alter vra12 dc = $&m_x
let m_x = 1750
alter vrb12 dc = $&m_x
let m_x = m_cs + 50 - m_tfs
alter vfa12 dc = $&m_x
let m_x = m_cs + 50 - m_tfs + 100
alter vfb12 dc = $&m_x
let m_x = m_cs - 100 - m_trs - 1
alter vra13 dc = $&m_x
let m_x = m_cs - 100 - m_trs
alter vrb13 dc = $&m_x
let m_x = m_cs + 300
if m_x gt 3950
  let m_x = 3950
end
alter vfa13 dc = $&m_x
alter vfb13 dc = $&m_x
let m_x = m_cs - 50 - m_trs - 1
alter vra14 dc = $&m_x
let m_x = m_cs - 50 - m_trs
alter vrb14 dc = $&m_x
let m_x = m_cs + 300
if m_x gt 3950
  let m_x = 3950
end
alter vfa14 dc = $&m_x
alter vfb14 dc = $&m_x
let m_x = m_cs - 25 - m_trs - 1
alter vra15 dc = $&m_x
let m_x = m_cs - 25 - m_trs
alter vrb15 dc = $&m_x
let m_x = m_cs + 300
if m_x gt 3950
  let m_x = 3950
end
alter vfa15 dc = $&m_x
alter vfb15 dc = $&m_x
delete all
resume
* --- after the run
let m_v90 = 0.9*m_vsup
let m_v10 = 0.1*m_vsup
* CLKS rises of cycles 1 to 4; the encoder registers T at 8.5, 12.5 and 16.5 ns (cycles 1, 2, 3)
let m_cs2 = -1
meas tran m_cs2 when v(clks)=m_vh rise=3 > /dev/null
if m_cs2 lt 0
  let m_bad = m_bad + 1
end
let m_cs3 = -1
meas tran m_cs3 when v(clks)=m_vh rise=4 > /dev/null
if m_cs3 lt 0
  let m_bad = m_bad + 1
end
let m_cs4 = -1
meas tran m_cs4 when v(clks)=m_vh rise=5 > /dev/null
if m_cs4 lt 0
  let m_bad = m_bad + 1
end
let clks_rise_after_clk_ns = m_cs1*1e9 - 4.5
echo "clks_rise_after_clk_ns = $&clks_rise_after_clk_ns"
let m_t_errors = 0
let m_settle = 0
let m_split_errors = 0
let m_lo = -100
let m_hi = 100
* read T of each arbiter in its two read cycles (m_d1, m_d2), check its hold and settling
let m_d1 = vector(15)
let m_d2 = vector(15)
let m_v1 = -1
let m_v2 = -1
let m_mn1 = -1
let m_mx1 = -1
let m_mn2 = -1
let m_mx2 = -1
let m_w1 = 8.4n
let m_w2 = 12.4n
meas tran m_v1 find v(t1) at=8.5n > /dev/null
meas tran m_v2 find v(t1) at=12.5n > /dev/null
meas tran m_mn1 min v(t1) from=$&m_w1 to=$&m_cs2 > /dev/null
meas tran m_mx1 max v(t1) from=$&m_w1 to=$&m_cs2 > /dev/null
meas tran m_mn2 min v(t1) from=$&m_w2 to=$&m_cs3 > /dev/null
meas tran m_mx2 max v(t1) from=$&m_w2 to=$&m_cs3 > /dev/null
if m_v1 lt -0.5 or m_v2 lt -0.5 or m_mx1 lt -0.5 or m_mx2 lt -0.5
  let m_bad = m_bad + 1
end
let m_d1[0] = m_v1 gt m_vh
let m_d2[0] = m_v2 gt m_vh
if (m_d1[0] and m_mn1 lt m_v90) or (not m_d1[0] and m_mx1 gt m_v10) or (m_d2[0] and m_mn2 lt m_v90) or (not m_d2[0] and m_mx2 gt m_v10)
  let m_t_errors = m_t_errors + 1
end
let m_v1 = -1
let m_v2 = -1
let m_mn1 = -1
let m_mx1 = -1
let m_mn2 = -1
let m_mx2 = -1
let m_w1 = 8.4n
let m_w2 = 12.4n
meas tran m_v1 find v(t2) at=8.5n > /dev/null
meas tran m_v2 find v(t2) at=12.5n > /dev/null
meas tran m_mn1 min v(t2) from=$&m_w1 to=$&m_cs2 > /dev/null
meas tran m_mx1 max v(t2) from=$&m_w1 to=$&m_cs2 > /dev/null
meas tran m_mn2 min v(t2) from=$&m_w2 to=$&m_cs3 > /dev/null
meas tran m_mx2 max v(t2) from=$&m_w2 to=$&m_cs3 > /dev/null
if m_v1 lt -0.5 or m_v2 lt -0.5 or m_mx1 lt -0.5 or m_mx2 lt -0.5
  let m_bad = m_bad + 1
end
let m_d1[1] = m_v1 gt m_vh
let m_d2[1] = m_v2 gt m_vh
if (m_d1[1] and m_mn1 lt m_v90) or (not m_d1[1] and m_mx1 gt m_v10) or (m_d2[1] and m_mn2 lt m_v90) or (not m_d2[1] and m_mx2 gt m_v10)
  let m_t_errors = m_t_errors + 1
end
let m_v1 = -1
let m_v2 = -1
let m_mn1 = -1
let m_mx1 = -1
let m_mn2 = -1
let m_mx2 = -1
let m_w1 = 8.4n
let m_w2 = 12.4n
meas tran m_v1 find v(t3) at=8.5n > /dev/null
meas tran m_v2 find v(t3) at=12.5n > /dev/null
meas tran m_mn1 min v(t3) from=$&m_w1 to=$&m_cs2 > /dev/null
meas tran m_mx1 max v(t3) from=$&m_w1 to=$&m_cs2 > /dev/null
meas tran m_mn2 min v(t3) from=$&m_w2 to=$&m_cs3 > /dev/null
meas tran m_mx2 max v(t3) from=$&m_w2 to=$&m_cs3 > /dev/null
if m_v1 lt -0.5 or m_v2 lt -0.5 or m_mx1 lt -0.5 or m_mx2 lt -0.5
  let m_bad = m_bad + 1
end
let m_d1[2] = m_v1 gt m_vh
let m_d2[2] = m_v2 gt m_vh
if (m_d1[2] and m_mn1 lt m_v90) or (not m_d1[2] and m_mx1 gt m_v10) or (m_d2[2] and m_mn2 lt m_v90) or (not m_d2[2] and m_mx2 gt m_v10)
  let m_t_errors = m_t_errors + 1
end
let m_v1 = -1
let m_v2 = -1
let m_mn1 = -1
let m_mx1 = -1
let m_mn2 = -1
let m_mx2 = -1
let m_w1 = 8.4n
let m_w2 = 12.4n
meas tran m_v1 find v(t4) at=8.5n > /dev/null
meas tran m_v2 find v(t4) at=12.5n > /dev/null
meas tran m_mn1 min v(t4) from=$&m_w1 to=$&m_cs2 > /dev/null
meas tran m_mx1 max v(t4) from=$&m_w1 to=$&m_cs2 > /dev/null
meas tran m_mn2 min v(t4) from=$&m_w2 to=$&m_cs3 > /dev/null
meas tran m_mx2 max v(t4) from=$&m_w2 to=$&m_cs3 > /dev/null
if m_v1 lt -0.5 or m_v2 lt -0.5 or m_mx1 lt -0.5 or m_mx2 lt -0.5
  let m_bad = m_bad + 1
end
let m_d1[3] = m_v1 gt m_vh
let m_d2[3] = m_v2 gt m_vh
if (m_d1[3] and m_mn1 lt m_v90) or (not m_d1[3] and m_mx1 gt m_v10) or (m_d2[3] and m_mn2 lt m_v90) or (not m_d2[3] and m_mx2 gt m_v10)
  let m_t_errors = m_t_errors + 1
end
let m_v1 = -1
let m_v2 = -1
let m_mn1 = -1
let m_mx1 = -1
let m_mn2 = -1
let m_mx2 = -1
let m_w1 = 8.4n
let m_w2 = 12.4n
meas tran m_v1 find v(t5) at=8.5n > /dev/null
meas tran m_v2 find v(t5) at=12.5n > /dev/null
meas tran m_mn1 min v(t5) from=$&m_w1 to=$&m_cs2 > /dev/null
meas tran m_mx1 max v(t5) from=$&m_w1 to=$&m_cs2 > /dev/null
meas tran m_mn2 min v(t5) from=$&m_w2 to=$&m_cs3 > /dev/null
meas tran m_mx2 max v(t5) from=$&m_w2 to=$&m_cs3 > /dev/null
if m_v1 lt -0.5 or m_v2 lt -0.5 or m_mx1 lt -0.5 or m_mx2 lt -0.5
  let m_bad = m_bad + 1
end
let m_d1[4] = m_v1 gt m_vh
let m_d2[4] = m_v2 gt m_vh
if (m_d1[4] and m_mn1 lt m_v90) or (not m_d1[4] and m_mx1 gt m_v10) or (m_d2[4] and m_mn2 lt m_v90) or (not m_d2[4] and m_mx2 gt m_v10)
  let m_t_errors = m_t_errors + 1
end
let m_v1 = -1
let m_v2 = -1
let m_mn1 = -1
let m_mx1 = -1
let m_mn2 = -1
let m_mx2 = -1
let m_w1 = 8.4n
let m_w2 = 12.4n
let m_ts = -1
meas tran m_ts when v(t6)=m_vh cross=LAST from=$&m_cs1 to=$&m_cs2 > /dev/null
if m_ts gt 0 and m_ts - m_cs1 gt m_settle
  let m_settle = m_ts - m_cs1
end
let m_ts = -1
meas tran m_ts when v(t6)=m_vh cross=LAST from=$&m_cs2 to=$&m_cs3 > /dev/null
if m_ts gt 0 and m_ts - m_cs2 gt m_settle
  let m_settle = m_ts - m_cs2
end
meas tran m_v1 find v(t6) at=8.5n > /dev/null
meas tran m_v2 find v(t6) at=12.5n > /dev/null
meas tran m_mn1 min v(t6) from=$&m_w1 to=$&m_cs2 > /dev/null
meas tran m_mx1 max v(t6) from=$&m_w1 to=$&m_cs2 > /dev/null
meas tran m_mn2 min v(t6) from=$&m_w2 to=$&m_cs3 > /dev/null
meas tran m_mx2 max v(t6) from=$&m_w2 to=$&m_cs3 > /dev/null
if m_v1 lt -0.5 or m_v2 lt -0.5 or m_mx1 lt -0.5 or m_mx2 lt -0.5
  let m_bad = m_bad + 1
end
let m_d1[5] = m_v1 gt m_vh
let m_d2[5] = m_v2 gt m_vh
if (m_d1[5] and m_mn1 lt m_v90) or (not m_d1[5] and m_mx1 gt m_v10) or (m_d2[5] and m_mn2 lt m_v90) or (not m_d2[5] and m_mx2 gt m_v10)
  let m_t_errors = m_t_errors + 1
end
let m_v1 = -1
let m_v2 = -1
let m_mn1 = -1
let m_mx1 = -1
let m_mn2 = -1
let m_mx2 = -1
let m_w1 = 8.4n
let m_w2 = 12.4n
let m_ts = -1
meas tran m_ts when v(t7)=m_vh cross=LAST from=$&m_cs1 to=$&m_cs2 > /dev/null
if m_ts gt 0 and m_ts - m_cs1 gt m_settle
  let m_settle = m_ts - m_cs1
end
let m_ts = -1
meas tran m_ts when v(t7)=m_vh cross=LAST from=$&m_cs2 to=$&m_cs3 > /dev/null
if m_ts gt 0 and m_ts - m_cs2 gt m_settle
  let m_settle = m_ts - m_cs2
end
meas tran m_v1 find v(t7) at=8.5n > /dev/null
meas tran m_v2 find v(t7) at=12.5n > /dev/null
meas tran m_mn1 min v(t7) from=$&m_w1 to=$&m_cs2 > /dev/null
meas tran m_mx1 max v(t7) from=$&m_w1 to=$&m_cs2 > /dev/null
meas tran m_mn2 min v(t7) from=$&m_w2 to=$&m_cs3 > /dev/null
meas tran m_mx2 max v(t7) from=$&m_w2 to=$&m_cs3 > /dev/null
if m_v1 lt -0.5 or m_v2 lt -0.5 or m_mx1 lt -0.5 or m_mx2 lt -0.5
  let m_bad = m_bad + 1
end
let m_d1[6] = m_v1 gt m_vh
let m_d2[6] = m_v2 gt m_vh
if (m_d1[6] and m_mn1 lt m_v90) or (not m_d1[6] and m_mx1 gt m_v10) or (m_d2[6] and m_mn2 lt m_v90) or (not m_d2[6] and m_mx2 gt m_v10)
  let m_t_errors = m_t_errors + 1
end
let m_v1 = -1
let m_v2 = -1
let m_mn1 = -1
let m_mx1 = -1
let m_mn2 = -1
let m_mx2 = -1
let m_w1 = 8.4n
let m_w2 = 12.4n
let m_ts = -1
meas tran m_ts when v(t8)=m_vh cross=LAST from=$&m_cs1 to=$&m_cs2 > /dev/null
if m_ts gt 0 and m_ts - m_cs1 gt m_settle
  let m_settle = m_ts - m_cs1
end
let m_ts = -1
meas tran m_ts when v(t8)=m_vh cross=LAST from=$&m_cs2 to=$&m_cs3 > /dev/null
if m_ts gt 0 and m_ts - m_cs2 gt m_settle
  let m_settle = m_ts - m_cs2
end
meas tran m_v1 find v(t8) at=8.5n > /dev/null
meas tran m_v2 find v(t8) at=12.5n > /dev/null
meas tran m_mn1 min v(t8) from=$&m_w1 to=$&m_cs2 > /dev/null
meas tran m_mx1 max v(t8) from=$&m_w1 to=$&m_cs2 > /dev/null
meas tran m_mn2 min v(t8) from=$&m_w2 to=$&m_cs3 > /dev/null
meas tran m_mx2 max v(t8) from=$&m_w2 to=$&m_cs3 > /dev/null
if m_v1 lt -0.5 or m_v2 lt -0.5 or m_mx1 lt -0.5 or m_mx2 lt -0.5
  let m_bad = m_bad + 1
end
let m_d1[7] = m_v1 gt m_vh
let m_d2[7] = m_v2 gt m_vh
if (m_d1[7] and m_mn1 lt m_v90) or (not m_d1[7] and m_mx1 gt m_v10) or (m_d2[7] and m_mn2 lt m_v90) or (not m_d2[7] and m_mx2 gt m_v10)
  let m_t_errors = m_t_errors + 1
end
let m_v1 = -1
let m_v2 = -1
let m_mn1 = -1
let m_mx1 = -1
let m_mn2 = -1
let m_mx2 = -1
let m_w1 = 12.4n
let m_w2 = 16.4n
let m_ts = -1
meas tran m_ts when v(t9)=m_vh cross=LAST from=$&m_cs2 to=$&m_cs3 > /dev/null
if m_ts gt 0 and m_ts - m_cs2 gt m_settle
  let m_settle = m_ts - m_cs2
end
let m_ts = -1
meas tran m_ts when v(t9)=m_vh cross=LAST from=$&m_cs3 to=$&m_cs4 > /dev/null
if m_ts gt 0 and m_ts - m_cs3 gt m_settle
  let m_settle = m_ts - m_cs3
end
meas tran m_v1 find v(t9) at=12.5n > /dev/null
meas tran m_v2 find v(t9) at=16.5n > /dev/null
meas tran m_mn1 min v(t9) from=$&m_w1 to=$&m_cs3 > /dev/null
meas tran m_mx1 max v(t9) from=$&m_w1 to=$&m_cs3 > /dev/null
meas tran m_mn2 min v(t9) from=$&m_w2 to=$&m_cs4 > /dev/null
meas tran m_mx2 max v(t9) from=$&m_w2 to=$&m_cs4 > /dev/null
if m_v1 lt -0.5 or m_v2 lt -0.5 or m_mx1 lt -0.5 or m_mx2 lt -0.5
  let m_bad = m_bad + 1
end
let m_d1[8] = m_v1 gt m_vh
let m_d2[8] = m_v2 gt m_vh
if (m_d1[8] and m_mn1 lt m_v90) or (not m_d1[8] and m_mx1 gt m_v10) or (m_d2[8] and m_mn2 lt m_v90) or (not m_d2[8] and m_mx2 gt m_v10)
  let m_t_errors = m_t_errors + 1
end
let m_v1 = -1
let m_v2 = -1
let m_mn1 = -1
let m_mx1 = -1
let m_mn2 = -1
let m_mx2 = -1
let m_w1 = 12.4n
let m_w2 = 16.4n
let m_ts = -1
meas tran m_ts when v(t10)=m_vh cross=LAST from=$&m_cs2 to=$&m_cs3 > /dev/null
if m_ts gt 0 and m_ts - m_cs2 gt m_settle
  let m_settle = m_ts - m_cs2
end
let m_ts = -1
meas tran m_ts when v(t10)=m_vh cross=LAST from=$&m_cs3 to=$&m_cs4 > /dev/null
if m_ts gt 0 and m_ts - m_cs3 gt m_settle
  let m_settle = m_ts - m_cs3
end
meas tran m_v1 find v(t10) at=12.5n > /dev/null
meas tran m_v2 find v(t10) at=16.5n > /dev/null
meas tran m_mn1 min v(t10) from=$&m_w1 to=$&m_cs3 > /dev/null
meas tran m_mx1 max v(t10) from=$&m_w1 to=$&m_cs3 > /dev/null
meas tran m_mn2 min v(t10) from=$&m_w2 to=$&m_cs4 > /dev/null
meas tran m_mx2 max v(t10) from=$&m_w2 to=$&m_cs4 > /dev/null
if m_v1 lt -0.5 or m_v2 lt -0.5 or m_mx1 lt -0.5 or m_mx2 lt -0.5
  let m_bad = m_bad + 1
end
let m_d1[9] = m_v1 gt m_vh
let m_d2[9] = m_v2 gt m_vh
if (m_d1[9] and m_mn1 lt m_v90) or (not m_d1[9] and m_mx1 gt m_v10) or (m_d2[9] and m_mn2 lt m_v90) or (not m_d2[9] and m_mx2 gt m_v10)
  let m_t_errors = m_t_errors + 1
end
let m_v1 = -1
let m_v2 = -1
let m_mn1 = -1
let m_mx1 = -1
let m_mn2 = -1
let m_mx2 = -1
let m_w1 = 12.4n
let m_w2 = 16.4n
let m_ts = -1
meas tran m_ts when v(t11)=m_vh cross=LAST from=$&m_cs2 to=$&m_cs3 > /dev/null
if m_ts gt 0 and m_ts - m_cs2 gt m_settle
  let m_settle = m_ts - m_cs2
end
let m_ts = -1
meas tran m_ts when v(t11)=m_vh cross=LAST from=$&m_cs3 to=$&m_cs4 > /dev/null
if m_ts gt 0 and m_ts - m_cs3 gt m_settle
  let m_settle = m_ts - m_cs3
end
meas tran m_v1 find v(t11) at=12.5n > /dev/null
meas tran m_v2 find v(t11) at=16.5n > /dev/null
meas tran m_mn1 min v(t11) from=$&m_w1 to=$&m_cs3 > /dev/null
meas tran m_mx1 max v(t11) from=$&m_w1 to=$&m_cs3 > /dev/null
meas tran m_mn2 min v(t11) from=$&m_w2 to=$&m_cs4 > /dev/null
meas tran m_mx2 max v(t11) from=$&m_w2 to=$&m_cs4 > /dev/null
if m_v1 lt -0.5 or m_v2 lt -0.5 or m_mx1 lt -0.5 or m_mx2 lt -0.5
  let m_bad = m_bad + 1
end
let m_d1[10] = m_v1 gt m_vh
let m_d2[10] = m_v2 gt m_vh
if (m_d1[10] and m_mn1 lt m_v90) or (not m_d1[10] and m_mx1 gt m_v10) or (m_d2[10] and m_mn2 lt m_v90) or (not m_d2[10] and m_mx2 gt m_v10)
  let m_t_errors = m_t_errors + 1
end
let m_v1 = -1
let m_v2 = -1
let m_mn1 = -1
let m_mx1 = -1
let m_mn2 = -1
let m_mx2 = -1
let m_w1 = 12.4n
let m_w2 = 16.4n
let m_ts = -1
meas tran m_ts when v(t12)=m_vh cross=LAST from=$&m_cs2 to=$&m_cs3 > /dev/null
if m_ts gt 0 and m_ts - m_cs2 gt m_settle
  let m_settle = m_ts - m_cs2
end
let m_ts = -1
meas tran m_ts when v(t12)=m_vh cross=LAST from=$&m_cs3 to=$&m_cs4 > /dev/null
if m_ts gt 0 and m_ts - m_cs3 gt m_settle
  let m_settle = m_ts - m_cs3
end
meas tran m_v1 find v(t12) at=12.5n > /dev/null
meas tran m_v2 find v(t12) at=16.5n > /dev/null
meas tran m_mn1 min v(t12) from=$&m_w1 to=$&m_cs3 > /dev/null
meas tran m_mx1 max v(t12) from=$&m_w1 to=$&m_cs3 > /dev/null
meas tran m_mn2 min v(t12) from=$&m_w2 to=$&m_cs4 > /dev/null
meas tran m_mx2 max v(t12) from=$&m_w2 to=$&m_cs4 > /dev/null
if m_v1 lt -0.5 or m_v2 lt -0.5 or m_mx1 lt -0.5 or m_mx2 lt -0.5
  let m_bad = m_bad + 1
end
let m_d1[11] = m_v1 gt m_vh
let m_d2[11] = m_v2 gt m_vh
if (m_d1[11] and m_mn1 lt m_v90) or (not m_d1[11] and m_mx1 gt m_v10) or (m_d2[11] and m_mn2 lt m_v90) or (not m_d2[11] and m_mx2 gt m_v10)
  let m_t_errors = m_t_errors + 1
end
let m_v1 = -1
let m_v2 = -1
let m_mn1 = -1
let m_mx1 = -1
let m_mn2 = -1
let m_mx2 = -1
let m_w1 = 12.4n
let m_w2 = 16.4n
let m_ts = -1
meas tran m_ts when v(t13)=m_vh cross=LAST from=$&m_cs2 to=$&m_cs3 > /dev/null
if m_ts gt 0 and m_ts - m_cs2 gt m_settle
  let m_settle = m_ts - m_cs2
end
let m_ts = -1
meas tran m_ts when v(t13)=m_vh cross=LAST from=$&m_cs3 to=$&m_cs4 > /dev/null
if m_ts gt 0 and m_ts - m_cs3 gt m_settle
  let m_settle = m_ts - m_cs3
end
meas tran m_v1 find v(t13) at=12.5n > /dev/null
meas tran m_v2 find v(t13) at=16.5n > /dev/null
meas tran m_mn1 min v(t13) from=$&m_w1 to=$&m_cs3 > /dev/null
meas tran m_mx1 max v(t13) from=$&m_w1 to=$&m_cs3 > /dev/null
meas tran m_mn2 min v(t13) from=$&m_w2 to=$&m_cs4 > /dev/null
meas tran m_mx2 max v(t13) from=$&m_w2 to=$&m_cs4 > /dev/null
if m_v1 lt -0.5 or m_v2 lt -0.5 or m_mx1 lt -0.5 or m_mx2 lt -0.5
  let m_bad = m_bad + 1
end
let m_d1[12] = m_v1 gt m_vh
let m_d2[12] = m_v2 gt m_vh
if (m_d1[12] and m_mn1 lt m_v90) or (not m_d1[12] and m_mx1 gt m_v10) or (m_d2[12] and m_mn2 lt m_v90) or (not m_d2[12] and m_mx2 gt m_v10)
  let m_t_errors = m_t_errors + 1
end
let m_v1 = -1
let m_v2 = -1
let m_mn1 = -1
let m_mx1 = -1
let m_mn2 = -1
let m_mx2 = -1
let m_w1 = 12.4n
let m_w2 = 16.4n
let m_ts = -1
meas tran m_ts when v(t14)=m_vh cross=LAST from=$&m_cs2 to=$&m_cs3 > /dev/null
if m_ts gt 0 and m_ts - m_cs2 gt m_settle
  let m_settle = m_ts - m_cs2
end
let m_ts = -1
meas tran m_ts when v(t14)=m_vh cross=LAST from=$&m_cs3 to=$&m_cs4 > /dev/null
if m_ts gt 0 and m_ts - m_cs3 gt m_settle
  let m_settle = m_ts - m_cs3
end
meas tran m_v1 find v(t14) at=12.5n > /dev/null
meas tran m_v2 find v(t14) at=16.5n > /dev/null
meas tran m_mn1 min v(t14) from=$&m_w1 to=$&m_cs3 > /dev/null
meas tran m_mx1 max v(t14) from=$&m_w1 to=$&m_cs3 > /dev/null
meas tran m_mn2 min v(t14) from=$&m_w2 to=$&m_cs4 > /dev/null
meas tran m_mx2 max v(t14) from=$&m_w2 to=$&m_cs4 > /dev/null
if m_v1 lt -0.5 or m_v2 lt -0.5 or m_mx1 lt -0.5 or m_mx2 lt -0.5
  let m_bad = m_bad + 1
end
let m_d1[13] = m_v1 gt m_vh
let m_d2[13] = m_v2 gt m_vh
if (m_d1[13] and m_mn1 lt m_v90) or (not m_d1[13] and m_mx1 gt m_v10) or (m_d2[13] and m_mn2 lt m_v90) or (not m_d2[13] and m_mx2 gt m_v10)
  let m_t_errors = m_t_errors + 1
end
let m_v1 = -1
let m_v2 = -1
let m_mn1 = -1
let m_mx1 = -1
let m_mn2 = -1
let m_mx2 = -1
let m_w1 = 12.4n
let m_w2 = 16.4n
let m_ts = -1
meas tran m_ts when v(t15)=m_vh cross=LAST from=$&m_cs2 to=$&m_cs3 > /dev/null
if m_ts gt 0 and m_ts - m_cs2 gt m_settle
  let m_settle = m_ts - m_cs2
end
let m_ts = -1
meas tran m_ts when v(t15)=m_vh cross=LAST from=$&m_cs3 to=$&m_cs4 > /dev/null
if m_ts gt 0 and m_ts - m_cs3 gt m_settle
  let m_settle = m_ts - m_cs3
end
meas tran m_v1 find v(t15) at=12.5n > /dev/null
meas tran m_v2 find v(t15) at=16.5n > /dev/null
meas tran m_mn1 min v(t15) from=$&m_w1 to=$&m_cs3 > /dev/null
meas tran m_mx1 max v(t15) from=$&m_w1 to=$&m_cs3 > /dev/null
meas tran m_mn2 min v(t15) from=$&m_w2 to=$&m_cs4 > /dev/null
meas tran m_mx2 max v(t15) from=$&m_w2 to=$&m_cs4 > /dev/null
if m_v1 lt -0.5 or m_v2 lt -0.5 or m_mx1 lt -0.5 or m_mx2 lt -0.5
  let m_bad = m_bad + 1
end
let m_d1[14] = m_v1 gt m_vh
let m_d2[14] = m_v2 gt m_vh
if (m_d1[14] and m_mn1 lt m_v90) or (not m_d1[14] and m_mx1 gt m_v10) or (m_d2[14] and m_mn2 lt m_v90) or (not m_d2[14] and m_mx2 gt m_v10)
  let m_t_errors = m_t_errors + 1
end
* splits: T per split, and the offset bracket (largest split reading 1, smallest reading 0)
let m_tt = m_d1[0] and m_d2[0]
echo "t_split_0 = $&m_tt"
if m_tt
  let m_lo = 0
else
  let m_hi = 0
end
let m_tt = m_d1[1]
echo "t_split_p0p2 = $&m_tt"
let m_tt = m_d2[1]
echo "t_split_m0p2 = $&m_tt"
if m_d1[1] and 0.2 gt m_lo
  let m_lo = 0.2
end
if not m_d1[1] and 0.2 lt m_hi
  let m_hi = 0.2
end
if m_d2[1] and -0.2 gt m_lo
  let m_lo = -0.2
end
if not m_d2[1] and -0.2 lt m_hi
  let m_hi = -0.2
end
let m_tt = m_d1[2]
echo "t_split_p0p4 = $&m_tt"
let m_tt = m_d2[2]
echo "t_split_m0p4 = $&m_tt"
if m_d1[2] and 0.4 gt m_lo
  let m_lo = 0.4
end
if not m_d1[2] and 0.4 lt m_hi
  let m_hi = 0.4
end
if m_d2[2] and -0.4 gt m_lo
  let m_lo = -0.4
end
if not m_d2[2] and -0.4 lt m_hi
  let m_hi = -0.4
end
let m_tt = m_d1[3]
echo "t_split_p0p6 = $&m_tt"
let m_tt = m_d2[3]
echo "t_split_m0p6 = $&m_tt"
if m_d1[3] and 0.6 gt m_lo
  let m_lo = 0.6
end
if not m_d1[3] and 0.6 lt m_hi
  let m_hi = 0.6
end
if m_d2[3] and -0.6 gt m_lo
  let m_lo = -0.6
end
if not m_d2[3] and -0.6 lt m_hi
  let m_hi = -0.6
end
let m_tt = m_d1[4]
echo "t_split_p0p8 = $&m_tt"
let m_tt = m_d2[4]
echo "t_split_m0p8 = $&m_tt"
if m_d1[4] and 0.8 gt m_lo
  let m_lo = 0.8
end
if not m_d1[4] and 0.8 lt m_hi
  let m_hi = 0.8
end
if m_d2[4] and -0.8 gt m_lo
  let m_lo = -0.8
end
if not m_d2[4] and -0.8 lt m_hi
  let m_hi = -0.8
end
let m_tt = m_d1[5]
echo "t_split_p1 = $&m_tt"
let m_tt = m_d2[5]
echo "t_split_m1 = $&m_tt"
if m_d1[5] and 1 gt m_lo
  let m_lo = 1
end
if not m_d1[5] and 1 lt m_hi
  let m_hi = 1
end
if m_d2[5] and -1 gt m_lo
  let m_lo = -1
end
if not m_d2[5] and -1 lt m_hi
  let m_hi = -1
end
if m_d1[5] or not m_d2[5]
  let m_split_errors = m_split_errors + 1
end
let m_tt = m_d1[6]
echo "t_split_p2 = $&m_tt"
let m_tt = m_d2[6]
echo "t_split_m2 = $&m_tt"
if m_d1[6] and 2 gt m_lo
  let m_lo = 2
end
if not m_d1[6] and 2 lt m_hi
  let m_hi = 2
end
if m_d2[6] and -2 gt m_lo
  let m_lo = -2
end
if not m_d2[6] and -2 lt m_hi
  let m_hi = -2
end
if m_d1[6] or not m_d2[6]
  let m_split_errors = m_split_errors + 1
end
let m_tt = m_d1[7]
echo "t_split_p5 = $&m_tt"
let m_tt = m_d2[7]
echo "t_split_m5 = $&m_tt"
if m_d1[7] and 5 gt m_lo
  let m_lo = 5
end
if not m_d1[7] and 5 lt m_hi
  let m_hi = 5
end
if m_d2[7] and -5 gt m_lo
  let m_lo = -5
end
if not m_d2[7] and -5 lt m_hi
  let m_hi = -5
end
if m_d1[7] or not m_d2[7]
  let m_split_errors = m_split_errors + 1
end
echo "offset_lo_ps = $&m_lo"
echo "offset_hi_ps = $&m_hi"
let offset_bracket_errors = m_lo ge m_hi
echo "offset_bracket_errors = $&offset_bracket_errors"
echo "split_errors = $&m_split_errors"
echo "t_errors = $&m_t_errors"
let t_settle_max_ps = m_settle*1e12
echo "t_settle_max_ps = $&t_settle_max_ps"
* hold: right T in cycles 2 (0) and 3 (1), and the leading tap's fall after CLKS (cycle 3)
let m_tt = not m_d1[8] and m_d2[8]
echo "hold_m50ps_right = $&m_tt"
let m_tf = -1
meas tran m_tf when v(a9)=m_vh fall=4 > /dev/null
if m_tf lt 0
  let m_bad = m_bad + 1
end
let m_x = (m_tf - m_cs3)*1e12
echo "hold_m50ps_fall_after_clks_ps = $&m_x"
let m_tt = not m_d1[9] and m_d2[9]
echo "hold_m25ps_right = $&m_tt"
let m_tf = -1
meas tran m_tf when v(a10)=m_vh fall=4 > /dev/null
if m_tf lt 0
  let m_bad = m_bad + 1
end
let m_x = (m_tf - m_cs3)*1e12
echo "hold_m25ps_fall_after_clks_ps = $&m_x"
let m_tt = not m_d1[10] and m_d2[10]
echo "hold_0ps_right = $&m_tt"
let m_tf = -1
meas tran m_tf when v(a11)=m_vh fall=4 > /dev/null
if m_tf lt 0
  let m_bad = m_bad + 1
end
let m_x = (m_tf - m_cs3)*1e12
echo "hold_0ps_fall_after_clks_ps = $&m_x"
let m_tt = not m_d1[11] and m_d2[11]
echo "hold_50ps_right = $&m_tt"
let m_tf = -1
meas tran m_tf when v(a12)=m_vh fall=4 > /dev/null
if m_tf lt 0
  let m_bad = m_bad + 1
end
let m_x = (m_tf - m_cs3)*1e12
echo "hold_50ps_fall_after_clks_ps = $&m_x"
* setup: right T in cycles 2 (0) and 3 (1), and the later tap's rise before CLKS (cycle 3)
let m_tt = not m_d1[12] and m_d2[12]
echo "setup_100ps_right = $&m_tt"
let m_tr = -1
meas tran m_tr when v(b13)=m_vh rise=4 > /dev/null
if m_tr lt 0
  let m_bad = m_bad + 1
end
let m_x = (m_cs3 - m_tr)*1e12
echo "setup_100ps_rise_before_clks_ps = $&m_x"
let m_tt = not m_d1[13] and m_d2[13]
echo "setup_50ps_right = $&m_tt"
let m_tr = -1
meas tran m_tr when v(b14)=m_vh rise=4 > /dev/null
if m_tr lt 0
  let m_bad = m_bad + 1
end
let m_x = (m_cs3 - m_tr)*1e12
echo "setup_50ps_rise_before_clks_ps = $&m_x"
let m_tt = not m_d1[14] and m_d2[14]
echo "setup_25ps_right = $&m_tt"
let m_tr = -1
meas tran m_tr when v(b15)=m_vh rise=4 > /dev/null
if m_tr lt 0
  let m_bad = m_bad + 1
end
let m_x = (m_cs3 - m_tr)*1e12
echo "setup_25ps_rise_before_clks_ps = $&m_x"
* latch resolve time: later tap's 50 % crossing to |QA - QB| = VDD/2 and 0.8 VDD
* (arbiter 6: +1 ps in cycle 1, -1 ps in cycle 2; arbiter 1: tie in cycle 2)
let m_q1 = abs(v(xa6.qa) - v(xa6.qb))
let m_q0 = abs(v(xa1.qa) - v(xa1.qb))
let m_v80 = 0.8*m_vsup
let m_te = -1
let m_th = -1
let m_t8 = -1
meas tran m_te when v(a6)=m_vh rise=2 > /dev/null
meas tran m_th when m_q1=m_vh rise=1 from=$&m_te > /dev/null
meas tran m_t8 when m_q1=m_v80 rise=1 from=$&m_te > /dev/null
if m_te lt 0 or m_th lt 0 or m_t8 lt 0
  let m_bad = m_bad + 1
end
let m_x = (m_th - m_te)*1e12
echo "latch_resolve_p1_half_ps = $&m_x"
let m_x = (m_t8 - m_te)*1e12
echo "latch_resolve_p1_ps = $&m_x"
let m_te = -1
let m_th = -1
let m_t8 = -1
meas tran m_te when v(b6)=m_vh rise=3 > /dev/null
meas tran m_th when m_q1=m_vh rise=1 from=$&m_te > /dev/null
meas tran m_t8 when m_q1=m_v80 rise=1 from=$&m_te > /dev/null
if m_te lt 0 or m_th lt 0 or m_t8 lt 0
  let m_bad = m_bad + 1
end
let m_x = (m_th - m_te)*1e12
echo "latch_resolve_m1_half_ps = $&m_x"
let m_x = (m_t8 - m_te)*1e12
echo "latch_resolve_m1_ps = $&m_x"
let m_te = -1
let m_th = -1
let m_t8 = -1
meas tran m_te when v(b1)=m_vh rise=3 > /dev/null
meas tran m_th when m_q0=m_vh rise=1 from=$&m_te > /dev/null
meas tran m_t8 when m_q0=m_v80 rise=1 from=$&m_te > /dev/null
if m_te lt 0 or m_th lt 0 or m_t8 lt 0
  let m_bad = m_bad + 1
end
let m_x = (m_th - m_te)*1e12
echo "latch_resolve_tie_half_ps = $&m_x"
let m_x = (m_t8 - m_te)*1e12
echo "latch_resolve_tie_ps = $&m_x"
* tap edge (10-90 %) at arbiter 6, cycle 1, and the source-to-tap delays measured at 8.3 ns
let m_r = -1
meas tran m_r trig v(a6) val=m_v10 rise=2 targ v(a6) val=m_v90 rise=2 > /dev/null
if m_r lt 0
  let m_bad = m_bad + 1
end
let tap_rise_ps = m_r*1e12
echo "tap_rise_ps = $&tap_rise_ps"
echo "tap_delay_rise_ps = $&m_trs"
echo "tap_delay_fall_ps = $&m_tfs"
* tap loading: source-to-tap delay (rise) of A and B at arbiter 8 (|split| 5 ps): the winner's tap
* against the loser's, and A's against B's in the same role (equal input capacitance)
let m_al = -1
meas tran m_al trig v(sa8) val=m_vh rise=2 targ v(a8) val=m_vh rise=2 > /dev/null
if m_al lt 0
  let m_bad = m_bad + 1
end
let m_aw = -1
meas tran m_aw trig v(sa8) val=m_vh rise=3 targ v(a8) val=m_vh rise=3 > /dev/null
if m_aw lt 0
  let m_bad = m_bad + 1
end
let m_bw = -1
meas tran m_bw trig v(sb8) val=m_vh rise=2 targ v(b8) val=m_vh rise=2 > /dev/null
if m_bw lt 0
  let m_bad = m_bad + 1
end
let m_bl = -1
meas tran m_bl trig v(sb8) val=m_vh rise=3 targ v(b8) val=m_vh rise=3 > /dev/null
if m_bl lt 0
  let m_bad = m_bad + 1
end
let tap_win_minus_lose_ps = (m_aw - m_al)*1e12
let tap_a_minus_b_win_ps = (m_aw - m_bw)*1e12
let tap_a_minus_b_lose_ps = (m_al - m_bl)*1e12
echo "tap_win_minus_lose_ps = $&tap_win_minus_lose_ps"
echo "tap_a_minus_b_win_ps = $&tap_a_minus_b_win_ps"
echo "tap_a_minus_b_lose_ps = $&tap_a_minus_b_lose_ps"
* CLKS to T (cycle 1, arbiter 6: T falls)
let m_tq = -1
meas tran m_tq when v(t6)=m_vh fall=1 from=$&m_cs1 > /dev/null
if m_tq lt 0
  let m_bad = m_bad + 1
end
let clks_to_t_ps = (m_tq - m_cs1)*1e12
echo "clks_to_t_ps = $&clks_to_t_ps"
* power of the 15 arbiters from their own supply over cycles 1 and 2 (T toggles every cycle)
let m_i = 0
meas tran m_i avg i(vdda) from=4.5n to=12.5n > /dev/null
let power_per_arbiter_uw = -m_i*m_vsup*1e6/15
let power_15_mw = power_per_arbiter_uw*15e-3
echo "power_per_arbiter_uw = $&power_per_arbiter_uw"
echo "power_15_mw = $&power_15_mw"
echo "failed_measures = $&m_bad"
.endc
.end
