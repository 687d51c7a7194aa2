arb_offset: time offset of 15 arbiters by bisection
.include ../../cells/clkgen.sp
.include ../../cells/arbiter.sp
.include ../../cells/vtc.sp
.include ../../cells/vdl_cell.sp

VDD  vdd  0 {vdd}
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

* arbiters: A rises 1.7 ns into each cycle, B earlier by v(cbk) ps
BA1 sa1 0 V = {vdd}*min(1, max(0, (time - 4n*floor(time/4n) - 1675p)/50p))*min(1, max(0, (3975p - (time - 4n*floor(time/4n)))/50p))
VCB1 cb1 0 0
BB1 sb1 0 V = {vdd}*min(1, max(0, (time - 4n*floor(time/4n) - 1675p + v(cb1)*1p)/50p))*min(1, max(0, (3975p - v(cb1)*1p - (time - 4n*floor(time/4n)))/50p))
XTA1 sa1 a1 vdd 0 tap
XTB1 sb1 b1 vdd 0 tap
XA1 a1 b1 clks t1 vdd 0 arbiter
Cw_t1 t1 0 3f ; estimated wire load
BA2 sa2 0 V = {vdd}*min(1, max(0, (time - 4n*floor(time/4n) - 1675p)/50p))*min(1, max(0, (3975p - (time - 4n*floor(time/4n)))/50p))
VCB2 cb2 0 0
BB2 sb2 0 V = {vdd}*min(1, max(0, (time - 4n*floor(time/4n) - 1675p + v(cb2)*1p)/50p))*min(1, max(0, (3975p - v(cb2)*1p - (time - 4n*floor(time/4n)))/50p))
XTA2 sa2 a2 vdd 0 tap
XTB2 sb2 b2 vdd 0 tap
XA2 a2 b2 clks t2 vdd 0 arbiter
Cw_t2 t2 0 3f ; estimated wire load
BA3 sa3 0 V = {vdd}*min(1, max(0, (time - 4n*floor(time/4n) - 1675p)/50p))*min(1, max(0, (3975p - (time - 4n*floor(time/4n)))/50p))
VCB3 cb3 0 0
BB3 sb3 0 V = {vdd}*min(1, max(0, (time - 4n*floor(time/4n) - 1675p + v(cb3)*1p)/50p))*min(1, max(0, (3975p - v(cb3)*1p - (time - 4n*floor(time/4n)))/50p))
XTA3 sa3 a3 vdd 0 tap
XTB3 sb3 b3 vdd 0 tap
XA3 a3 b3 clks t3 vdd 0 arbiter
Cw_t3 t3 0 3f ; estimated wire load
BA4 sa4 0 V = {vdd}*min(1, max(0, (time - 4n*floor(time/4n) - 1675p)/50p))*min(1, max(0, (3975p - (time - 4n*floor(time/4n)))/50p))
VCB4 cb4 0 0
BB4 sb4 0 V = {vdd}*min(1, max(0, (time - 4n*floor(time/4n) - 1675p + v(cb4)*1p)/50p))*min(1, max(0, (3975p - v(cb4)*1p - (time - 4n*floor(time/4n)))/50p))
XTA4 sa4 a4 vdd 0 tap
XTB4 sb4 b4 vdd 0 tap
XA4 a4 b4 clks t4 vdd 0 arbiter
Cw_t4 t4 0 3f ; estimated wire load
BA5 sa5 0 V = {vdd}*min(1, max(0, (time - 4n*floor(time/4n) - 1675p)/50p))*min(1, max(0, (3975p - (time - 4n*floor(time/4n)))/50p))
VCB5 cb5 0 0
BB5 sb5 0 V = {vdd}*min(1, max(0, (time - 4n*floor(time/4n) - 1675p + v(cb5)*1p)/50p))*min(1, max(0, (3975p - v(cb5)*1p - (time - 4n*floor(time/4n)))/50p))
XTA5 sa5 a5 vdd 0 tap
XTB5 sb5 b5 vdd 0 tap
XA5 a5 b5 clks t5 vdd 0 arbiter
Cw_t5 t5 0 3f ; estimated wire load
BA6 sa6 0 V = {vdd}*min(1, max(0, (time - 4n*floor(time/4n) - 1675p)/50p))*min(1, max(0, (3975p - (time - 4n*floor(time/4n)))/50p))
VCB6 cb6 0 0
BB6 sb6 0 V = {vdd}*min(1, max(0, (time - 4n*floor(time/4n) - 1675p + v(cb6)*1p)/50p))*min(1, max(0, (3975p - v(cb6)*1p - (time - 4n*floor(time/4n)))/50p))
XTA6 sa6 a6 vdd 0 tap
XTB6 sb6 b6 vdd 0 tap
XA6 a6 b6 clks t6 vdd 0 arbiter
Cw_t6 t6 0 3f ; estimated wire load
BA7 sa7 0 V = {vdd}*min(1, max(0, (time - 4n*floor(time/4n) - 1675p)/50p))*min(1, max(0, (3975p - (time - 4n*floor(time/4n)))/50p))
VCB7 cb7 0 0
BB7 sb7 0 V = {vdd}*min(1, max(0, (time - 4n*floor(time/4n) - 1675p + v(cb7)*1p)/50p))*min(1, max(0, (3975p - v(cb7)*1p - (time - 4n*floor(time/4n)))/50p))
XTA7 sa7 a7 vdd 0 tap
XTB7 sb7 b7 vdd 0 tap
XA7 a7 b7 clks t7 vdd 0 arbiter
Cw_t7 t7 0 3f ; estimated wire load
BA8 sa8 0 V = {vdd}*min(1, max(0, (time - 4n*floor(time/4n) - 1675p)/50p))*min(1, max(0, (3975p - (time - 4n*floor(time/4n)))/50p))
VCB8 cb8 0 0
BB8 sb8 0 V = {vdd}*min(1, max(0, (time - 4n*floor(time/4n) - 1675p + v(cb8)*1p)/50p))*min(1, max(0, (3975p - v(cb8)*1p - (time - 4n*floor(time/4n)))/50p))
XTA8 sa8 a8 vdd 0 tap
XTB8 sb8 b8 vdd 0 tap
XA8 a8 b8 clks t8 vdd 0 arbiter
Cw_t8 t8 0 3f ; estimated wire load
BA9 sa9 0 V = {vdd}*min(1, max(0, (time - 4n*floor(time/4n) - 1675p)/50p))*min(1, max(0, (3975p - (time - 4n*floor(time/4n)))/50p))
VCB9 cb9 0 0
BB9 sb9 0 V = {vdd}*min(1, max(0, (time - 4n*floor(time/4n) - 1675p + v(cb9)*1p)/50p))*min(1, max(0, (3975p - v(cb9)*1p - (time - 4n*floor(time/4n)))/50p))
XTA9 sa9 a9 vdd 0 tap
XTB9 sb9 b9 vdd 0 tap
XA9 a9 b9 clks t9 vdd 0 arbiter
Cw_t9 t9 0 3f ; estimated wire load
BA10 sa10 0 V = {vdd}*min(1, max(0, (time - 4n*floor(time/4n) - 1675p)/50p))*min(1, max(0, (3975p - (time - 4n*floor(time/4n)))/50p))
VCB10 cb10 0 0
BB10 sb10 0 V = {vdd}*min(1, max(0, (time - 4n*floor(time/4n) - 1675p + v(cb10)*1p)/50p))*min(1, max(0, (3975p - v(cb10)*1p - (time - 4n*floor(time/4n)))/50p))
XTA10 sa10 a10 vdd 0 tap
XTB10 sb10 b10 vdd 0 tap
XA10 a10 b10 clks t10 vdd 0 arbiter
Cw_t10 t10 0 3f ; estimated wire load
BA11 sa11 0 V = {vdd}*min(1, max(0, (time - 4n*floor(time/4n) - 1675p)/50p))*min(1, max(0, (3975p - (time - 4n*floor(time/4n)))/50p))
VCB11 cb11 0 0
BB11 sb11 0 V = {vdd}*min(1, max(0, (time - 4n*floor(time/4n) - 1675p + v(cb11)*1p)/50p))*min(1, max(0, (3975p - v(cb11)*1p - (time - 4n*floor(time/4n)))/50p))
XTA11 sa11 a11 vdd 0 tap
XTB11 sb11 b11 vdd 0 tap
XA11 a11 b11 clks t11 vdd 0 arbiter
Cw_t11 t11 0 3f ; estimated wire load
BA12 sa12 0 V = {vdd}*min(1, max(0, (time - 4n*floor(time/4n) - 1675p)/50p))*min(1, max(0, (3975p - (time - 4n*floor(time/4n)))/50p))
VCB12 cb12 0 0
BB12 sb12 0 V = {vdd}*min(1, max(0, (time - 4n*floor(time/4n) - 1675p + v(cb12)*1p)/50p))*min(1, max(0, (3975p - v(cb12)*1p - (time - 4n*floor(time/4n)))/50p))
XTA12 sa12 a12 vdd 0 tap
XTB12 sb12 b12 vdd 0 tap
XA12 a12 b12 clks t12 vdd 0 arbiter
Cw_t12 t12 0 3f ; estimated wire load
BA13 sa13 0 V = {vdd}*min(1, max(0, (time - 4n*floor(time/4n) - 1675p)/50p))*min(1, max(0, (3975p - (time - 4n*floor(time/4n)))/50p))
VCB13 cb13 0 0
BB13 sb13 0 V = {vdd}*min(1, max(0, (time - 4n*floor(time/4n) - 1675p + v(cb13)*1p)/50p))*min(1, max(0, (3975p - v(cb13)*1p - (time - 4n*floor(time/4n)))/50p))
XTA13 sa13 a13 vdd 0 tap
XTB13 sb13 b13 vdd 0 tap
XA13 a13 b13 clks t13 vdd 0 arbiter
Cw_t13 t13 0 3f ; estimated wire load
BA14 sa14 0 V = {vdd}*min(1, max(0, (time - 4n*floor(time/4n) - 1675p)/50p))*min(1, max(0, (3975p - (time - 4n*floor(time/4n)))/50p))
VCB14 cb14 0 0
BB14 sb14 0 V = {vdd}*min(1, max(0, (time - 4n*floor(time/4n) - 1675p + v(cb14)*1p)/50p))*min(1, max(0, (3975p - v(cb14)*1p - (time - 4n*floor(time/4n)))/50p))
XTA14 sa14 a14 vdd 0 tap
XTB14 sb14 b14 vdd 0 tap
XA14 a14 b14 clks t14 vdd 0 arbiter
Cw_t14 t14 0 3f ; estimated wire load
BA15 sa15 0 V = {vdd}*min(1, max(0, (time - 4n*floor(time/4n) - 1675p)/50p))*min(1, max(0, (3975p - (time - 4n*floor(time/4n)))/50p))
VCB15 cb15 0 0
BB15 sb15 0 V = {vdd}*min(1, max(0, (time - 4n*floor(time/4n) - 1675p + v(cb15)*1p)/50p))*min(1, max(0, (3975p - v(cb15)*1p - (time - 4n*floor(time/4n)))/50p))
XTA15 sa15 a15 vdd 0 tap
XTB15 sb15 b15 vdd 0 tap
XA15 a15 b15 clks t15 vdd 0 arbiter
Cw_t15 t15 0 3f ; estimated wire load
.ic v(t1)=0 v(t2)=0 v(t3)=0 v(t4)=0 v(t5)=0 v(t6)=0 v(t7)=0 v(t8)=0 v(t9)=0 v(t10)=0 v(t11)=0 v(t12)=0 v(t13)=0 v(t14)=0 v(t15)=0

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vdd) v(clks) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15)
* one stop at a time: 'stop when time > t' is deleted once met, then the next one is set
stop when time > 8.45n
* meas prints go to /dev/null: the figures are the echo lines
let m_sp = vector(15)*0
let m_step = 4
let m_bad = 0
let m_ncyc = 1
tran 2p 40.55n
meas tran m_vsup avg v(vdd) from=0.1n to=0.2n > /dev/null
let m_vh = m_vsup/2
* cycle 0 sets the latches; cycles 1.. are bisection steps
while m_ncyc le 8
  let m_tread = (4.5 + 4*m_ncyc)*1e-9 - 60p
  * read T of each arbiter and step its split
  if m_ncyc gt 1
    let m_k = 1
    while m_k le 15
      let m_tv = -1
      meas tran m_tv find v(t$&m_k) at=m_tread > /dev/null
      if m_tv lt -0.5
        let m_bad = m_bad + 1
      end
      if m_tv gt m_vh
        let m_sp[m_k-1] = m_sp[m_k-1] + m_step
      else
        let m_sp[m_k-1] = m_sp[m_k-1] - m_step
      end
      let m_k = m_k + 1
    end
    let m_step = m_step/2
  end
  * set the split of the next cycle (control source VCBk, in ps)
  let m_k = 1
  while m_k le 15
    let m_td = m_sp[m_k-1]
    alter vcb$&m_k dc = $&m_td
    let m_k = m_k + 1
  end
  * set the next stop
  delete all
  if m_ncyc lt 8
    let m_next = (4.45 + 4*m_ncyc + 4)*1e-9
    stop when time > $&m_next
  end
  let m_ncyc = m_ncyc + 1
  resume
end

* last read (cycle 9): the split after the final step is the offset estimate (within 4 ps / 2^7)
let m_k = 1
let m_tlast = 40.5n - 60p
while m_k le 15
  let m_tv = -1
  meas tran m_tv find v(t$&m_k) at=m_tlast > /dev/null
  if m_tv lt -0.5
    let m_bad = m_bad + 1
  end
  if m_tv gt m_vh
    let m_sp[m_k-1] = m_sp[m_k-1] + m_step
  else
    let m_sp[m_k-1] = m_sp[m_k-1] - m_step
  end
  let m_off = m_sp[m_k-1]
  echo "offset_ps_$&m_k = $&m_off"
  let m_k = m_k + 1
end

* report the mean and spread over the 15 arbiters
let m_omean = mean(m_sp)
let m_osig = sqrt(mean((m_sp - m_omean)^2))
echo "offset_mean_ps = $&m_omean"
echo "offset_spread_ps = $&m_osig"
echo "failed_measures = $&m_bad"
.endc
.end
