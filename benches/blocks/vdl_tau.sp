vdl_tau: one vdl_cell in its three states
.include ../../cells/vdl.sp
.include ../../cells/arbiter.sp

VDD vdd 0 {vdd}
VD0 vd0 0 {vdd}
VD1 vd1 0 {vdd}
VD2 vd2 0 {vdd}

* bench VDB
IB   vdd vdb0 10u
RB   vdb0 0 10Meg
XDB  vdb0 vdb0 0 0 sg13_lv_nmos w=1u l=0.3u
XRDB vdb0 vdb 0 rppd w=0.5u l=40u
XCDB 0 vdb 0 0 sg13_lv_nmos w=20u l=2.5u ng=4

* clock: 4 ns period, high 2.5 ns (the VTC outputs are high for about that long)
VCK ck 0 pulse(0 {vdd} 0.3n 60p 60p 2.5n 4n)

* chain: driver, two cells, cell under test on its own supply, two cells
.subckt vdl_tau_chain CK EN1 EN2 TAP VDB VDDD VDD VSS
XI1P a   CK VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XI1N a   CK VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XI2P b   a  VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XI2N b   a  VSS VSS sg13_lv_nmos w=0.75u l=0.13u
XI3P c   b  VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XI3N c   b  VSS VSS sg13_lv_nmos w=0.75u l=0.13u
XI4P in  c  VDD VDD sg13_lv_pmos w=4u l=0.13u
XI4N in  c  VSS VSS sg13_lv_nmos w=2u l=0.13u
XPR2 in  tm  EN1 EN2 VDB VDD VSS vdl_cell
XBM  tm  bm VDD VSS vdl_tap
XAM  bm  VSS VSS aqm VDD VSS arbiter
Cw_tm tm VSS 0.5f ; estimated wire load
Cw_bm bm VSS 1f   ; estimated wire load
XPRE tm  t0  EN1 EN2 VDB VDD VSS vdl_cell
XB0  t0  b0 VDD VSS vdl_tap
XA0  b0  VSS VSS aq0 VDD VSS arbiter
Cw_t0 t0 VSS 0.5f ; estimated wire load
Cw_b0 b0 VSS 1f   ; estimated wire load
XDUT t0  TAP EN1 EN2 VDB VDDD VSS vdl_cell
XB1  TAP b1 VDD VSS vdl_tap
XA1  b1  VSS VSS aq1 VDD VSS arbiter
Cw_t1 TAP VSS 0.5f ; estimated wire load
Cw_b1 b1 VSS 1f   ; estimated wire load
XNXT TAP t2  EN1 EN2 VDB VDD VSS vdl_cell
XB2  t2  b2 VDD VSS vdl_tap
XA2  b2  VSS VSS aq2 VDD VSS arbiter
Cw_t2 t2 VSS 0.5f ; estimated wire load
Cw_b2 b2 VSS 1f   ; estimated wire load
XNN  t2  t3  EN1 EN2 VDB VDD VSS vdl_cell
.ends vdl_tau_chain

X0 ck 0   0   o0 vdb vd0 vdd 0 vdl_tau_chain
X1 ck vdd 0   o1 vdb vd1 vdd 0 vdl_tau_chain
X2 ck vdd vdd o2 vdb vd2 vdd 0 vdl_tau_chain

.control
set num_threads=1
* trtol 1: without XSPICE devices ngspice runs at trtol 7, which moved tap splits by up to 19 ps
option method=gear reltol=1e-4 trtol=1
save v(vdd) v(vdb) v(x0.t0) v(x1.t0) v(x2.t0) v(o0) v(o1) v(o2) i(VD0) i(VD1) i(VD2)
tran 2p 12.4n
let hv = v(vdd)[0]/2

* measure delays, reset delays and energy on the third cycle
meas tran d_fast trig v(x0.t0) val=$&hv rise=3 targ v(o0) val=$&hv rise=3
meas tran d_one  trig v(x1.t0) val=$&hv rise=3 targ v(o1) val=$&hv rise=3
meas tran d_slow trig v(x2.t0) val=$&hv rise=3 targ v(o2) val=$&hv rise=3
meas tran r_fast trig v(x0.t0) val=$&hv fall=3 targ v(o0) val=$&hv fall=3
meas tran r_one  trig v(x1.t0) val=$&hv fall=3 targ v(o1) val=$&hv fall=3
meas tran r_slow trig v(x2.t0) val=$&hv fall=3 targ v(o2) val=$&hv fall=3
meas tran q_fast integ i(VD0) from=8.3n to=12.3n
meas tran q_slow integ i(VD2) from=8.3n to=12.3n
meas tran vdb_v avg v(vdb) from=8.3n to=12.3n

* report the steps and energies
let tau_wide = d_slow - d_fast
let tau_narrow = d_one - d_fast
let ratio = tau_wide / tau_narrow
let e_fast = -q_fast * v(vdd)[0]
let e_slow = -q_slow * v(vdd)[0]
echo "d_fast = $&d_fast"
echo "d_one = $&d_one"
echo "d_slow = $&d_slow"
echo "tau_wide = $&tau_wide"
echo "tau_narrow = $&tau_narrow"
echo "ratio = $&ratio"
echo "reset_fast = $&r_fast"
echo "reset_slow = $&r_slow"
echo "energy_fast = $&e_fast"
echo "energy_slow = $&e_slow"
echo "vdb = $&vdb_v"
.endc
.end
