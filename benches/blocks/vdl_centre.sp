vdl_centre: tap-8 split at dt = 0 in both windows
.include ../../cells/vdl.sp
.include ../../cells/arbiter.sp

VDD vdd 0 {vdd}
VCK ck 0 pulse(0 {vdd} 0.3n 60p 60p 2.5n 4n)

* drive: four inverters, identical on both sides, so dt = 0
.subckt vdl_centre_drv CK OUT VDD VSS
XI1P a   CK VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XI1N a   CK VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XI2P b   a  VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XI2N b   a  VSS VSS sg13_lv_nmos w=0.75u l=0.13u
XI3P c   b  VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XI3N c   b  VSS VSS sg13_lv_nmos w=0.75u l=0.13u
XI4P OUT c  VDD VDD sg13_lv_pmos w=2u l=0.13u
XI4N OUT c  VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends vdl_centre_drv

* bench VDB: 10 uA into the convention diode, then the output network of the VTC
.subckt vdl_centre_vdb VDB VDD VSS
IB   VDD vdb0 10u
RB   vdb0 VSS 10Meg
XDB  vdb0 vdb0 VSS VSS sg13_lv_nmos w=1u l=0.3u
XRDB vdb0 VDB VSS rppd w=0.5u l=40u
XCDB VSS VDB VSS VSS sg13_lv_nmos w=20u l=2.5u ng=4
.ends vdl_centre_vdb

* wide line
XVw vdbw vdd 0 vdl_centre_vdb
XDPw ck wop vdd 0 vdl_centre_drv
XDNw ck won vdd 0 vdl_centre_drv
Cw_wop wop 0 1f   ; estimated wire load
Cw_won won 0 1f   ; estimated wire load
XLw wop won 0 vdbw wp1 wp2 wp3 wp4 wp5 wp6 wp7 wp8 wp9 wp10 wp11 wp12 wp13 wp14 wp15 wn1 wn2 wn3 wn4 wn5 wn6 wn7 wn8 wn9 wn10 wn11 wn12 wn13 wn14 wn15 vdd 0 vdl
XAw8 wp8 wn8 0 wt8 vdd 0 arbiter

* narrow line
XVn vdbn vdd 0 vdl_centre_vdb
XDPn ck nop vdd 0 vdl_centre_drv
XDNn ck non vdd 0 vdl_centre_drv
Cw_nop nop 0 1f   ; estimated wire load
Cw_non non 0 1f   ; estimated wire load
XLn nop non vdd vdbn np1 np2 np3 np4 np5 np6 np7 np8 np9 np10 np11 np12 np13 np14 np15 nn1 nn2 nn3 nn4 nn5 nn6 nn7 nn8 nn9 nn10 nn11 nn12 nn13 nn14 nn15 vdd 0 vdl
XAn8 np8 nn8 0 nt8 vdd 0 arbiter

.control
set num_threads=1
* trtol 1: without XSPICE devices ngspice runs at trtol 7, which moved tap splits by up to 19 ps
option method=gear reltol=1e-4 trtol=1
save v(vdd) v(wp1) v(wn1) v(wp8) v(wn8) v(wp15) v(wn15) v(np1) v(nn1) v(np8) v(nn8) v(np15) v(nn15)
tran 2p 3.4n

* measure the splits on the first rising edge
let m_hv = v(vdd)[0]/2
meas tran m_w1 trig v(wp1) val=$&m_hv rise=1 targ v(wn1) val=$&m_hv rise=1
meas tran m_w8 trig v(wp8) val=$&m_hv rise=1 targ v(wn8) val=$&m_hv rise=1
meas tran m_w15 trig v(wp15) val=$&m_hv rise=1 targ v(wn15) val=$&m_hv rise=1
meas tran m_n1 trig v(np1) val=$&m_hv rise=1 targ v(nn1) val=$&m_hv rise=1
meas tran m_n8 trig v(np8) val=$&m_hv rise=1 targ v(nn8) val=$&m_hv rise=1
meas tran m_n15 trig v(np15) val=$&m_hv rise=1 targ v(nn15) val=$&m_hv rise=1

* print the zeros, the offsets in units of tau and tau in ps
let m_wide_zero = m_w8 * 1e12
let m_narrow_zero = m_n8 * 1e12
let m_wide_tau = (m_w1 - m_w15) * 1e12 / 14
let m_narrow_tau = (m_n1 - m_n15) * 1e12 / 14
let m_wide_ratio = m_w1 * 1e12 / m_wide_tau
let m_narrow_ratio = m_n1 * 1e12 / m_narrow_tau
echo "wide_zero = $&m_wide_zero"
echo "narrow_zero = $&m_narrow_zero"
echo "wide_tau = $&m_wide_tau"
echo "narrow_tau = $&m_narrow_tau"
echo "wide_offset_tau = $&m_wide_ratio"
echo "narrow_offset_tau = $&m_narrow_ratio"
.endc
.end
