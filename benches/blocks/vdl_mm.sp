vdl_mm: tap splits of the wide line, one mismatch sample
.include ../../cells/vdl.sp
.include ../../cells/arbiter.sp

VDD vdd 0 {vdd}
VCK ck 0 pulse(0 {vdd} 0.3n 60p 60p 2.5n 4n)

* drive: four inverters without mismatch (mm_ok=0), identical on both sides
.subckt vdl_mm_drv CK OUT VDD VSS
XI1P a   CK VDD VDD sg13_lv_pmos w=0.6u l=0.13u mm_ok=0
XI1N a   CK VSS VSS sg13_lv_nmos w=0.3u l=0.13u mm_ok=0
XI2P b   a  VDD VDD sg13_lv_pmos w=1.5u l=0.13u mm_ok=0
XI2N b   a  VSS VSS sg13_lv_nmos w=0.75u l=0.13u mm_ok=0
XI3P c   b  VDD VDD sg13_lv_pmos w=1.5u l=0.13u mm_ok=0
XI3N c   b  VSS VSS sg13_lv_nmos w=0.75u l=0.13u mm_ok=0
XI4P OUT c  VDD VDD sg13_lv_pmos w=2u l=0.13u mm_ok=0
XI4N OUT c  VSS VSS sg13_lv_nmos w=1u l=0.13u mm_ok=0
.ends vdl_mm_drv

* bench VDB
IB   vdd vdb0 10u
RB   vdb0 0 10Meg
XDB  vdb0 vdb0 0 0 sg13_lv_nmos w=1u l=0.3u mm_ok=0
XRDB vdb0 vdb 0 rppd w=0.5u l=40u
XCDB 0 vdb 0 0 sg13_lv_nmos w=20u l=2.5u ng=4 mm_ok=0

* wide line
XDP ck op vdd 0 vdl_mm_drv
XDN ck on vdd 0 vdl_mm_drv
Cw_op op 0 1f   ; estimated wire load
Cw_on on 0 1f   ; estimated wire load
XL op on 0 vdb p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 vdd 0 vdl
XA8 p8 n8 0 t8 vdd 0 arbiter

.control
set num_threads=1
* trtol 1: without XSPICE devices ngspice runs at trtol 7, which moved tap splits by up to 19 ps
option method=gear reltol=1e-4 trtol=1
save v(vdd) v(p1) v(n1) v(p8) v(n8) v(p15) v(n15)
tran 2p 2.2n

* measure the splits on the first rising edge
let m_hv = v(vdd)[0]/2
meas tran m_dt1 trig v(p1) val=$&m_hv rise=1 targ v(n1) val=$&m_hv rise=1
meas tran m_dt8 trig v(p8) val=$&m_hv rise=1 targ v(n8) val=$&m_hv rise=1
meas tran m_dt15 trig v(p15) val=$&m_hv rise=1 targ v(n15) val=$&m_hv rise=1

* print them in ps
let m_dt1_ps = m_dt1 * 1e12
let m_dt8_ps = m_dt8 * 1e12
let m_dt15_ps = m_dt15 * 1e12
let m_tau_ps = (m_dt1 - m_dt15) * 1e12 / 14
echo "dt1 = $&m_dt1_ps"
echo "dt8 = $&m_dt8_ps"
echo "dt15 = $&m_dt15_ps"
echo "tau = $&m_tau_ps"
.endc
.end
