vdl_ofs_sens: tap-1 split against each device of the offset cells
.include ../../cells/vdl.sp
.include ../../cells/arbiter.sp

VDD vdd 0 {vdd}
VCK ck 0 pulse(0 {vdd} 0.3n 60p 60p 2.5n 4n)

* drive: four inverters, identical on both sides, so dt = 0
.subckt vdl_sens_drv CK OUT VDD VSS
XI1P a   CK VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XI1N a   CK VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XI2P b   a  VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XI2N b   a  VSS VSS sg13_lv_nmos w=0.75u l=0.13u
XI3P c   b  VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XI3N c   b  VSS VSS sg13_lv_nmos w=0.75u l=0.13u
XI4P OUT c  VDD VDD sg13_lv_pmos w=2u l=0.13u
XI4N OUT c  VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends vdl_sens_drv

* bench VDB
IB   vdd vdb0 10u
RB   vdb0 0 10Meg
XDB  vdb0 vdb0 0 0 sg13_lv_nmos w=1u l=0.3u
XRDB vdb0 vdb 0 rppd w=0.5u l=40u
XCDB 0 vdb 0 0 sg13_lv_nmos w=20u l=2.5u ng=4

* drivers and offset cells
XDP ck op vdd 0 vdl_sens_drv
XDN ck on vdd 0 vdl_sens_drv
Cw_op op 0 1f   ; estimated wire load
Cw_on on 0 1f   ; estimated wire load
XOP op lp1 0 0 vdb vdd 0 vdl_ofs
XON on ln1 vdd vdd vdb vdd 0 vdl_ofs

* first step cells and the cells behind them
XSP1 lp1 lp2 vdd vdd vdb vdd 0 vdl_cell
XSN1 ln1 ln2 0 0 vdb vdd 0 vdl_cell
XSP2 lp2 lp3 vdd vdd vdb vdd 0 vdl_cell
XSN2 ln2 ln3 0 0 vdb vdd 0 vdl_cell

* tap buffers, arbiter 1 and wire
XTP1 lp1 p1 vdd 0 vdl_tap
XTN1 ln1 n1 vdd 0 vdl_tap
XTP2 lp2 p2 vdd 0 vdl_tap
XTN2 ln2 n2 vdd 0 vdl_tap
XA1 p1 n1 0 t1 vdd 0 arbiter
Cw_lp1 lp1 0 0.5f   ; estimated wire load
Cw_ln1 ln1 0 0.5f   ; estimated wire load
Cw_lp2 lp2 0 0.5f   ; estimated wire load
Cw_ln2 ln2 0 0.5f   ; estimated wire load
Cw_p1 p1 0 1f   ; estimated wire load
Cw_n1 n1 0 1f   ; estimated wire load
Cw_p2 p2 0 1f   ; estimated wire load
Cw_n2 n2 0 1f   ; estimated wire load

.control
set num_threads=1
* trtol 1: without XSPICE devices ngspice runs at trtol 7, which moved tap splits by up to 19 ps
option method=gear reltol=1e-4 trtol=1
save v(vdd) v(p1) v(n1)

* measure the reference split
tran 2p 1.6n
let m_hv = v(vdd)[0]/2
meas tran m_ref trig v(p1) val=$&m_hv rise=1 targ v(n1) val=$&m_hv rise=1
let m_ref_ps = m_ref * 1e12
echo "dt1 = $&m_ref_ps"

* keep the threshold and the reference as strings: each tran opens a new plot
set m_hvs = "$&m_hv"
set m_refs = "$&m_ref_ps"

* move each NMOS threshold by 10 mV
foreach m_dev xop.xn1a xop.xn1b xop.xs xop.xn2 xop.xb1n xop.xb2n xop.xca xop.xwa xop.xcb xop.xwb xon.xn1a xon.xn1b xon.xs xon.xn2 xon.xb1n xon.xb2n xon.xca xon.xwa xon.xcb xon.xwb xtp1.xt1n xtp1.xt2n xtn1.xt1n xtn1.xt2n
  set m_name = "n.{$m_dev}.nsg13_lv_nmos"
  alter $m_name delvto = 0.01
  tran 2p 1.6n
  meas tran m_dt trig v(p1) val=$m_hvs rise=1 targ v(n1) val=$m_hvs rise=1
  let m_d = m_dt * 1e12 - $m_refs
  echo "vt10mv $m_dev = $&m_d"
  alter $m_name delvto = 0
end

* move each PMOS threshold by 10 mV
foreach m_dev xop.xp1 xop.xp2 xop.xb1p xop.xb2p xon.xp1 xon.xp2 xon.xb1p xon.xb2p xtp1.xt1p xtp1.xt2p xtn1.xt1p xtn1.xt2p
  set m_name = "n.{$m_dev}.nsg13_lv_pmos"
  alter $m_name delvto = 0.01
  tran 2p 1.6n
  meas tran m_dt trig v(p1) val=$m_hvs rise=1 targ v(n1) val=$m_hvs rise=1
  let m_d = m_dt * 1e12 - $m_refs
  echo "vt10mv $m_dev = $&m_d"
  alter $m_name delvto = 0
end

* raise the mobility of the starving and input devices by 1 %
foreach m_dev xop.xn1a xop.xs xon.xn1a xon.xs
  set m_name = "n.{$m_dev}.nsg13_lv_nmos"
  alter $m_name factuo = 1.01
  tran 2p 1.6n
  meas tran m_dt trig v(p1) val=$m_hvs rise=1 targ v(n1) val=$m_hvs rise=1
  let m_d = m_dt * 1e12 - $m_refs
  echo "uo1pct $m_dev = $&m_d"
  alter $m_name factuo = 1
end
.endc
.end
