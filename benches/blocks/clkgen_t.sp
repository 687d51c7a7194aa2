clkgen_t: clock generator with its loads
.include ../../cells/clkgen.sp
.include ../../cells/arbiter.sp
.include ../../cells/vtc.sp
.include ../../cells/vdl_cell.sp
.param clk_duty=0.5 clk_edge=50p tap_ns=2.5 split_ps=0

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

* last taps: 50 ps source edges into two inverters, as the tap buffers of the line
* They rise tap_ns after each CLK rise (P15 split_ps earlier) and stay high 3 ns, into the next cycle.
VSP sp 0 pulse(0 {vdd} {0.5n+tap_ns*1n-25p-split_ps*1p} 50p 50p {3n+split_ps*1p} 4n)
VSN sn 0 pulse(0 {vdd} {0.5n+tap_ns*1n-25p} 50p 50p 3n 4n)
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
save v(vdd) v(clk) v(clkv) v(clks) v(p15) v(n15) v(t15) i(vddc)
tran 2p 14n
let m_bad = 0
meas tran m_vsup avg v(vdd) from=0.1n to=0.2n > /dev/null
let m_vh = m_vsup/2
let m_vlo = 0.1*m_vsup
let m_vhi = 0.9*m_vsup

* edges of the third cycle
let m_ckr = -1
let m_vr = -1
let m_vf = -1
let m_sr = -1
let m_sf = -1
let m_pr = -1
let m_nr = -1
meas tran m_ckr when v(clk)=m_vh rise=1 from=8.3n to=8.7n > /dev/null
meas tran m_vr when v(clkv)=m_vh rise=1 from=8.5n to=12.5n > /dev/null
meas tran m_vf when v(clkv)=m_vh fall=1 from=8.5n to=12.5n > /dev/null
meas tran m_sr when v(clks)=m_vh rise=1 from=8.5n to=12.5n > /dev/null
meas tran m_sf when v(clks)=m_vh fall=1 from=12.5n to=14n > /dev/null
meas tran m_pr when v(p15)=m_vh rise=1 from=8.5n to=12.5n > /dev/null
meas tran m_nr when v(n15)=m_vh rise=1 from=8.5n to=12.5n > /dev/null
if m_ckr lt 0 or m_vr lt 0 or m_vf lt 0 or m_sr lt 0 or m_sf lt 0 or m_pr lt 0 or m_nr lt 0
  let m_bad = m_bad + 1
end
let m_later = m_pr
if m_nr gt m_later
  let m_later = m_nr
end

* delays from the CLK rise, setup of the later last tap
let clkv_rise_delay_ps = (m_vr - m_ckr)*1e12
let setup_ps = (m_sr - m_later)*1e12
let clkv_fall_after_clks_ps = (m_vf - m_sr)*1e12
let clks_delay_ns = (m_sr - m_ckr)*1e9
let clkv_low_ns = (m_ckr + 4n - m_vf)*1e9
let clks_fall_delay_ps = (m_sf - (m_ckr + 4n))*1e12

* edge times (10-90 %)
let m_t1 = -1
let m_t2 = -1
let m_t3 = -1
meas tran m_t1 trig v(clkv) val=m_vlo rise=1 from=8.5n targ v(clkv) val=m_vhi rise=1 from=8.5n > /dev/null
meas tran m_t2 trig v(clkv) val=m_vhi fall=1 from=8.5n targ v(clkv) val=m_vlo fall=1 from=8.5n > /dev/null
meas tran m_t3 trig v(clks) val=m_vlo rise=1 from=8.5n targ v(clks) val=m_vhi rise=1 from=8.5n > /dev/null
if m_t1 lt 0 or m_t2 lt 0 or m_t3 lt 0
  let m_bad = m_bad + 1
end
let clkv_rise_ps = m_t1*1e12
let clkv_fall_ps = m_t2*1e12
let clks_rise_ps = m_t3*1e12

* power of the clkgen's own supply over one cycle
let m_i = 0
meas tran m_i avg i(vddc) from=8.5n to=12.5n > /dev/null
let power_uw = -m_i*m_vsup*1e6
echo "clkv_rise_delay_ps = $&clkv_rise_delay_ps"
echo "setup_ps = $&setup_ps"
echo "clkv_fall_after_clks_ps = $&clkv_fall_after_clks_ps"
echo "clks_delay_ns = $&clks_delay_ns"
echo "clkv_low_ns = $&clkv_low_ns"
echo "clks_fall_delay_ps = $&clks_fall_delay_ps"
echo "clkv_rise_ps = $&clkv_rise_ps"
echo "clkv_fall_ps = $&clkv_fall_ps"
echo "clks_rise_ps = $&clks_rise_ps"
echo "power_uw = $&power_uw"
echo "failed_measures = $&m_bad"
.endc
.end
