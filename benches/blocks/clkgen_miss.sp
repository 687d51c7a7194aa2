clkgen_miss: recovery after a missed conversion
.include ../../cells/clkgen.sp
.include ../../cells/arbiter.sp
.include ../../cells/vtc.sp
.include ../../cells/vdl_cell.sp
.param clk_duty=0.5 clk_edge=50p

VDD  vdd  0 {vdd}
VDDC vddc 0 {vdd}

* clock source
VCLK clksrc 0 pulse(0 {vdd} {0.5n-clk_edge/2} {clk_edge} {clk_edge} {4n*clk_duty-clk_edge} 4n)
RCLK clksrc clk 50

* VTC on CLKV, one delay cell on each output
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

XCG clk vdb p15 n15 clkv clks vddc 0 clkgen

* last taps: those of the conversion at 4.5 ns stay high until 14 ns, through the conversion at 8.5 ns
VSP sp 0 pwl(0 0 3n 0 3.05n {vdd} 6n {vdd} 6.05n 0 7n 0 7.05n {vdd} 14n {vdd} 14.05n 0 19n 0 19.05n {vdd}
+ 22n {vdd} 22.05n 0 23n 0 23.05n {vdd})
VSN sn 0 pwl(0 0 3n 0 3.05n {vdd} 6n {vdd} 6.05n 0 7n 0 7.05n {vdd} 14n {vdd} 14.05n 0 19n 0 19.05n {vdd}
+ 22n {vdd} 22.05n 0 23n 0 23.05n {vdd})
XP1P pm sp vdd vdd sg13_lv_pmos w=1u l=0.13u
XP1N pm sp 0 0 sg13_lv_nmos w=0.5u l=0.13u
XP2P p15 pm vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XP2N p15 pm 0 0 sg13_lv_nmos w=0.75u l=0.13u
XN1P nm sn vdd vdd sg13_lv_pmos w=1u l=0.13u
XN1N nm sn 0 0 sg13_lv_nmos w=0.5u l=0.13u
XN2P n15 nm vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XN2N n15 nm 0 0 sg13_lv_nmos w=0.75u l=0.13u
Cw_p15 p15 0 1f ; estimated wire load
Cw_n15 n15 0 1f ; estimated wire load
XA15 p15 n15 clks t15 vdd 0 arbiter

* CLKS load: 14 more arbiters and the CLKS wire
VA   asrc 0 pulse(0 {vdd} 1.2n 50p 50p 2n 4n)
XAI1 an asrc vdd vdd sg13_lv_pmos w=2u l=0.13u
XAI2 an asrc 0 0 sg13_lv_nmos w=1u l=0.13u
XAO1 a an vdd vdd sg13_lv_pmos w=8u l=0.13u
XAO2 a an 0 0 sg13_lv_nmos w=4u l=0.13u
Cw_clks clks 0 30f ; estimated wire load
XA1  a 0 clks t1  vdd 0 arbiter
XA2  a 0 clks t2  vdd 0 arbiter
XA3  a 0 clks t3  vdd 0 arbiter
XA4  a 0 clks t4  vdd 0 arbiter
XA5  a 0 clks t5  vdd 0 arbiter
XA6  a 0 clks t6  vdd 0 arbiter
XA7  a 0 clks t7  vdd 0 arbiter
XA8  a 0 clks t8  vdd 0 arbiter
XA9  a 0 clks t9  vdd 0 arbiter
XA10 a 0 clks t10 vdd 0 arbiter
XA11 a 0 clks t11 vdd 0 arbiter
XA12 a 0 clks t12 vdd 0 arbiter
XA13 a 0 clks t13 vdd 0 arbiter
XA14 a 0 clks t14 vdd 0 arbiter
Cw_t1 t1 0 3f ; estimated wire load
Cw_t15 t15 0 3f ; estimated wire load
* defined start of the arbiters' output latches
.ic v(t1)=0 v(t2)=0 v(t3)=0 v(t4)=0 v(t5)=0 v(t6)=0 v(t7)=0 v(t8)=0 v(t9)=0 v(t10)=0 v(t11)=0
+ v(t12)=0 v(t13)=0 v(t14)=0 v(t15)=0

.control
set num_threads=1
option trtol=1 method=gear reltol=1e-4
save v(vdd) v(clk) v(clkv) v(clks)
tran 2p 24n
let m_bad = 0
meas tran m_vsup avg v(vdd) from=0.1n to=0.2n > /dev/null
let m_vh = m_vsup/2

* levels around the missed conversion (CLK rises at 8.5, 12.5 and 16.5 ns); the edges are read only
* where these show them, since a failed .meas stops the run
let m_vmin3 = -1
let m_vmax3 = -1
let m_smax2 = -1
let m_smax4 = -1
let m_vmin4 = -1
meas tran m_vmin3 min v(clkv) from=12.5n to=14n > /dev/null
meas tran m_vmax3 max v(clkv) from=13.5n to=16.4n > /dev/null
meas tran m_smax2 max v(clks) from=10.5n to=12.5n > /dev/null
meas tran m_smax4 max v(clks) from=19n to=20.5n > /dev/null
meas tran m_vmin4 min v(clkv) from=19n to=20.5n > /dev/null

* a forced CLKV fall after the CLK rise at 12.5 ns, and CLKV low until the next CLK rise
let forced_fall_ps = -1
let precharge_ns = -1
if m_vmin3 lt m_vh and m_vmax3 lt m_vh
  meas tran m_ck3 when v(clk)=m_vh rise=1 from=12.3n to=12.7n > /dev/null
  meas tran m_vf3 when v(clkv)=m_vh fall=1 from=12.5n to=14n > /dev/null
  meas tran m_vr4 when v(clkv)=m_vh rise=1 from=14n to=17.5n > /dev/null
  let forced_fall_ps = (m_vf3 - m_ck3)*1e12
  let precharge_ns = (m_vr4 - m_vf3)*1e9
else
  let m_bad = m_bad + 1
  echo "no full precharge after the CLK rise that follows the missed conversion"
end

* no CLKS in the missed conversion, a normal one after the precharge
let missed_clks = m_smax2 gt m_vh
let next_ok = (m_smax4 gt m_vh) * (m_vmin4 lt m_vh)
if next_ok lt 0.5
  let m_bad = m_bad + 1
  echo "the conversion after the precharge gave no CLKS or no CLKV fall"
end
echo "forced_fall_ps = $&forced_fall_ps"
echo "precharge_ns = $&precharge_ns"
echo "missed_clks = $&missed_clks"
echo "next_conversion_ok = $&next_ok"
echo "failed_checks = $&m_bad"
.endc
.end
