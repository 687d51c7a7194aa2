clkgen_t: clock generator with its loads: the VTC on CLKV (its VDB feeds the clkgen), 15 arbiters on CLKS
* CLK from a pulse source behind 50 ohm with 50 ps edges, 250 MHz, 50 % duty. VINP = VINN = VREF,
* IBIAS 20 uA; each VTC output drives a delay cell. The arbiters' A inputs rise at 1.2 ns after CLK
* (one driver for all), B stays low, so each one decides T = 1 every cycle.
* Figures from the third cycle (CLK rises at 8.5 ns, falls at 10.5 ns): D_h = CLK fall to CLKV fall,
* D_s = CLK fall to CLKS rise (50 % points), edge times, the clkgen's own supply power, and the two
* timing figures of architecture section 4 that the clkgen sets: D_h - D_s and T/2 - D_h.
.include ../../cells/clkgen.sp
.include ../../cells/arbiter.sp
.include ../../cells/vtc.sp
.include ../../cells/vdl_cell.sp

VDD  vdd  0 {vdd}
VDDC vddc 0 {vdd}
* clock source
VCLK clksrc 0 pulse(0 {vdd} 0.475n 50p 50p 1.95n 4n)
RCLK clksrc clk 50
* VTC: inputs at VREF behind 100 ohm, bias current 20 uA (10 Meg source impedance)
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

XCG clk vdb clkv clks vddc 0 clkgen

* CLKS load: 15 arbiters and the CLKS wire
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
XA15 a 0 clks t15 vdd 0 arbiter
Cw_t1 t1 0 3f ; estimated wire load
* defined start of the arbiters' output latches
.ic v(t1)=0 v(t2)=0 v(t3)=0 v(t4)=0 v(t5)=0 v(t6)=0 v(t7)=0 v(t8)=0 v(t9)=0 v(t10)=0 v(t11)=0
+ v(t12)=0 v(t13)=0 v(t14)=0 v(t15)=0

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vdd) v(clk) v(clkv) v(clks) v(vdb) v(outp) i(vddc)
tran 2p 12.6n
* control vectors are named m_* so that none hides a node voltage; meas prints go to /dev/null,
* the figures are the echo lines
let m_bad = 0
meas tran m_vsup avg v(vdd) from=0.1n to=0.2n > /dev/null
let m_vh = m_vsup/2
let m_vlo = 0.1*m_vsup
let m_vhi = 0.9*m_vsup
let m_ckr = -1
let m_ckf = -1
let m_vr = -1
let m_vf = -1
let m_sr = -1
let m_sf = -1
let m_of = -1
meas tran m_ckr when v(clk)=m_vh rise=3 > /dev/null
meas tran m_ckf when v(clk)=m_vh fall=3 > /dev/null
meas tran m_vr when v(clkv)=m_vh rise=3 > /dev/null
meas tran m_vf when v(clkv)=m_vh fall=3 > /dev/null
meas tran m_sr when v(clks)=m_vh rise=3 > /dev/null
meas tran m_sf when v(clks)=m_vh fall=3 > /dev/null
meas tran m_of when v(outp)=m_vh fall=3 > /dev/null
if m_ckr lt 0 or m_ckf lt 0 or m_vr lt 0 or m_vf lt 0 or m_sr lt 0 or m_sf lt 0 or m_of lt 0
  let m_bad = m_bad + 1
end
let d_h_ns = (m_vf - m_ckf)*1e9
let d_s_ns = (m_sr - m_ckf)*1e9
let dh_minus_ds_ns = d_h_ns - d_s_ns
let half_period_minus_dh_ns = 2 - d_h_ns
let clkv_rise_delay_ps = (m_vr - m_ckr)*1e12
let clks_fall_delay_ps = (m_sf - m_ckr)*1e12
let clkv_fall_to_outp_fall_ps = (m_of - m_vf)*1e12
let m_t1 = -1
let m_t2 = -1
let m_t3 = -1
let m_t4 = -1
meas tran m_t1 trig v(clkv) val=m_vlo rise=3 targ v(clkv) val=m_vhi rise=3 > /dev/null
meas tran m_t2 trig v(clkv) val=m_vhi fall=3 targ v(clkv) val=m_vlo fall=3 > /dev/null
meas tran m_t3 trig v(clks) val=m_vlo rise=3 targ v(clks) val=m_vhi rise=3 > /dev/null
meas tran m_t4 trig v(clks) val=m_vhi fall=3 targ v(clks) val=m_vlo fall=3 > /dev/null
if m_t1 lt 0 or m_t2 lt 0 or m_t3 lt 0 or m_t4 lt 0
  let m_bad = m_bad + 1
end
let clkv_rise_ps = m_t1*1e12
let clkv_fall_ps = m_t2*1e12
let clks_rise_ps = m_t3*1e12
let clks_fall_ps = m_t4*1e12
let m_i = 0
meas tran m_i avg i(vddc) from=8.5n to=12.5n > /dev/null
let m_vdb = -1
meas tran m_vdb avg v(vdb) from=8.5n to=12.5n > /dev/null
let vdb_v = m_vdb
let power_uw = -m_i*m_vsup*1e6
echo "d_h_ns = $&d_h_ns"
echo "d_s_ns = $&d_s_ns"
echo "dh_minus_ds_ns = $&dh_minus_ds_ns"
echo "half_period_minus_dh_ns = $&half_period_minus_dh_ns"
echo "clkv_rise_delay_ps = $&clkv_rise_delay_ps"
echo "clks_fall_delay_ps = $&clks_fall_delay_ps"
echo "clkv_fall_to_outp_fall_ps = $&clkv_fall_to_outp_fall_ps"
echo "clkv_rise_ps = $&clkv_rise_ps"
echo "clkv_fall_ps = $&clkv_fall_ps"
echo "clks_rise_ps = $&clks_rise_ps"
echo "clks_fall_ps = $&clks_fall_ps"
echo "power_uw = $&power_uw"
echo "vdb_v = $&vdb_v"
echo "failed_measures = $&m_bad"
.endc
.end
