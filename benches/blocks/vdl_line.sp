vdl_line: Vernier line at dt = 0 in both windows
.include ../../cells/vdl.sp
.include ../../cells/arbiter.sp

VDD vdd 0 {vdd}
VCK ck 0 pulse(0 {vdd} 0.3n 60p 60p 2.5n 4n)

* drive: four inverters, identical on both sides, so dt = 0
.subckt vdl_line_drv CK OUT VDD VSS
XI1P a   CK VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XI1N a   CK VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XI2P b   a  VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XI2N b   a  VSS VSS sg13_lv_nmos w=0.75u l=0.13u
XI3P c   b  VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XI3N c   b  VSS VSS sg13_lv_nmos w=0.75u l=0.13u
XI4P OUT c  VDD VDD sg13_lv_pmos w=2u l=0.13u
XI4N OUT c  VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends vdl_line_drv

* bench VDB: 10 uA into the convention diode, then the output network of the VTC
.subckt vdl_line_vdb VDB VDD VSS
IB   VDD vdb0 10u
RB   vdb0 VSS 10Meg
XDB  vdb0 vdb0 VSS VSS sg13_lv_nmos w=1u l=0.3u
XRDB vdb0 VDB VSS rppd w=0.5u l=40u
XCDB VSS VDB VSS VSS sg13_lv_nmos w=20u l=2.5u ng=4
.ends vdl_line_vdb

* wide window
XVw vdbw vdd 0 vdl_line_vdb
XDPw ck wop vdd 0 vdl_line_drv
XDNw ck won vdd 0 vdl_line_drv
Cw_wop wop 0 1f   ; estimated wire load
Cw_won won 0 1f   ; estimated wire load
VLw vddlw 0 {vdd}
XLw wop won 0 vdbw wp1 wp2 wp3 wp4 wp5 wp6 wp7 wp8 wp9 wp10 wp11 wp12 wp13 wp14 wp15 wn1 wn2 wn3 wn4 wn5 wn6 wn7 wn8 wn9 wn10 wn11 wn12 wn13 wn14 wn15 vddlw 0 vdl
XAw1 wp1 wn1 0 wt1 vdd 0 arbiter
XAw2 wp2 wn2 0 wt2 vdd 0 arbiter
XAw3 wp3 wn3 0 wt3 vdd 0 arbiter
XAw4 wp4 wn4 0 wt4 vdd 0 arbiter
XAw5 wp5 wn5 0 wt5 vdd 0 arbiter
XAw6 wp6 wn6 0 wt6 vdd 0 arbiter
XAw7 wp7 wn7 0 wt7 vdd 0 arbiter
XAw8 wp8 wn8 0 wt8 vdd 0 arbiter
XAw9 wp9 wn9 0 wt9 vdd 0 arbiter
XAw10 wp10 wn10 0 wt10 vdd 0 arbiter
XAw11 wp11 wn11 0 wt11 vdd 0 arbiter
XAw12 wp12 wn12 0 wt12 vdd 0 arbiter
XAw13 wp13 wn13 0 wt13 vdd 0 arbiter
XAw14 wp14 wn14 0 wt14 vdd 0 arbiter
XAw15 wp15 wn15 0 wt15 vdd 0 arbiter
* narrow window
XVn vdbn vdd 0 vdl_line_vdb
XDPn ck nop vdd 0 vdl_line_drv
XDNn ck non vdd 0 vdl_line_drv
Cw_nop nop 0 1f   ; estimated wire load
Cw_non non 0 1f   ; estimated wire load
VLn vddln 0 {vdd}
XLn nop non vdd vdbn np1 np2 np3 np4 np5 np6 np7 np8 np9 np10 np11 np12 np13 np14 np15 nn1 nn2 nn3 nn4 nn5 nn6 nn7 nn8 nn9 nn10 nn11 nn12 nn13 nn14 nn15 vddln 0 vdl
XAn1 np1 nn1 0 nt1 vdd 0 arbiter
XAn2 np2 nn2 0 nt2 vdd 0 arbiter
XAn3 np3 nn3 0 nt3 vdd 0 arbiter
XAn4 np4 nn4 0 nt4 vdd 0 arbiter
XAn5 np5 nn5 0 nt5 vdd 0 arbiter
XAn6 np6 nn6 0 nt6 vdd 0 arbiter
XAn7 np7 nn7 0 nt7 vdd 0 arbiter
XAn8 np8 nn8 0 nt8 vdd 0 arbiter
XAn9 np9 nn9 0 nt9 vdd 0 arbiter
XAn10 np10 nn10 0 nt10 vdd 0 arbiter
XAn11 np11 nn11 0 nt11 vdd 0 arbiter
XAn12 np12 nn12 0 nt12 vdd 0 arbiter
XAn13 np13 nn13 0 nt13 vdd 0 arbiter
XAn14 np14 nn14 0 nt14 vdd 0 arbiter
XAn15 np15 nn15 0 nt15 vdd 0 arbiter

.control
set num_threads=1
* trtol 1: without XSPICE devices ngspice runs at trtol 7, which moved tap splits by up to 19 ps
* rshunt: 10 Gohm from every node, as in the converter benches: the off units' channel nodes have no
* DC path, and without it the operating point failed at ss, 1.32 V, -40 C
option method=gear reltol=1e-4 trtol=1 rshunt=1e10
save i(VLw) i(VLn) v(vdd) v(wop) v(won) v(wp1) v(wn1) v(wp2) v(wn2) v(wp3) v(wn3) v(wp4) v(wn4) v(wp5) v(wn5) v(wp6) v(wn6) v(wp7) v(wn7) v(wp8) v(wn8) v(wp9) v(wn9) v(wp10) v(wn10) v(wp11) v(wn11) v(wp12) v(wn12) v(wp13) v(wn13) v(wp14) v(wn14) v(wp15) v(wn15) v(nop) v(non) v(np1) v(nn1) v(np2) v(nn2) v(np3) v(nn3) v(np4) v(nn4) v(np5) v(nn5) v(np6) v(nn6) v(np7) v(nn7) v(np8) v(nn8) v(np9) v(nn9) v(np10) v(nn10) v(np11) v(nn11) v(np12) v(nn12) v(np13) v(nn13) v(np14) v(nn14) v(np15) v(nn15)
tran 2p 11.2n
let hv = v(vdd)[0]/2

* wide window on the third cycle: tap splits, latency, reset, low phase, power
meas tran wide_dt1 trig v(wp1) val=$&hv rise=3 targ v(wn1) val=$&hv rise=3
meas tran wide_dt2 trig v(wp2) val=$&hv rise=3 targ v(wn2) val=$&hv rise=3
meas tran wide_dt3 trig v(wp3) val=$&hv rise=3 targ v(wn3) val=$&hv rise=3
meas tran wide_dt4 trig v(wp4) val=$&hv rise=3 targ v(wn4) val=$&hv rise=3
meas tran wide_dt5 trig v(wp5) val=$&hv rise=3 targ v(wn5) val=$&hv rise=3
meas tran wide_dt6 trig v(wp6) val=$&hv rise=3 targ v(wn6) val=$&hv rise=3
meas tran wide_dt7 trig v(wp7) val=$&hv rise=3 targ v(wn7) val=$&hv rise=3
meas tran wide_dt8 trig v(wp8) val=$&hv rise=3 targ v(wn8) val=$&hv rise=3
meas tran wide_dt9 trig v(wp9) val=$&hv rise=3 targ v(wn9) val=$&hv rise=3
meas tran wide_dt10 trig v(wp10) val=$&hv rise=3 targ v(wn10) val=$&hv rise=3
meas tran wide_dt11 trig v(wp11) val=$&hv rise=3 targ v(wn11) val=$&hv rise=3
meas tran wide_dt12 trig v(wp12) val=$&hv rise=3 targ v(wn12) val=$&hv rise=3
meas tran wide_dt13 trig v(wp13) val=$&hv rise=3 targ v(wn13) val=$&hv rise=3
meas tran wide_dt14 trig v(wp14) val=$&hv rise=3 targ v(wn14) val=$&hv rise=3
meas tran wide_dt15 trig v(wp15) val=$&hv rise=3 targ v(wn15) val=$&hv rise=3
meas tran wide_latency_p trig v(wop) val=$&hv rise=3 targ v(wp15) val=$&hv rise=3
meas tran wide_latency_n trig v(won) val=$&hv rise=3 targ v(wn15) val=$&hv rise=3
meas tran wide_reset_p trig v(wop) val=$&hv fall=2 targ v(wp15) val=$&hv fall=2
meas tran wide_reset_n trig v(won) val=$&hv fall=2 targ v(wn15) val=$&hv fall=2
meas tran wide_low_p trig v(wp15) val=$&hv fall=2 targ v(wp15) val=$&hv rise=3
meas tran wide_low_n trig v(wn15) val=$&hv fall=2 targ v(wn15) val=$&hv rise=3
meas tran wide_iavg avg i(VLw) from=4.3n to=8.3n
let wide_power = -wide_iavg * v(vdd)[0]
let wide_offset = wide_dt1
let wide_zero = wide_dt8
let wide_tau = (wide_dt1 - wide_dt15)/14
let wide_step = vector(14)
let wide_step[0] = wide_dt1 - wide_dt2
let wide_step[1] = wide_dt2 - wide_dt3
let wide_step[2] = wide_dt3 - wide_dt4
let wide_step[3] = wide_dt4 - wide_dt5
let wide_step[4] = wide_dt5 - wide_dt6
let wide_step[5] = wide_dt6 - wide_dt7
let wide_step[6] = wide_dt7 - wide_dt8
let wide_step[7] = wide_dt8 - wide_dt9
let wide_step[8] = wide_dt9 - wide_dt10
let wide_step[9] = wide_dt10 - wide_dt11
let wide_step[10] = wide_dt11 - wide_dt12
let wide_step[11] = wide_dt12 - wide_dt13
let wide_step[12] = wide_dt13 - wide_dt14
let wide_step[13] = wide_dt14 - wide_dt15
let wide_step_err = vecmax(abs(wide_step - wide_tau))
let wide_step_min = vecmin(wide_step)
let wide_step_max = vecmax(wide_step)
echo "wide_dt1 = $&wide_dt1"
echo "wide_dt2 = $&wide_dt2"
echo "wide_dt3 = $&wide_dt3"
echo "wide_dt4 = $&wide_dt4"
echo "wide_dt5 = $&wide_dt5"
echo "wide_dt6 = $&wide_dt6"
echo "wide_dt7 = $&wide_dt7"
echo "wide_dt8 = $&wide_dt8"
echo "wide_dt9 = $&wide_dt9"
echo "wide_dt10 = $&wide_dt10"
echo "wide_dt11 = $&wide_dt11"
echo "wide_dt12 = $&wide_dt12"
echo "wide_dt13 = $&wide_dt13"
echo "wide_dt14 = $&wide_dt14"
echo "wide_dt15 = $&wide_dt15"
echo "wide_offset = $&wide_offset"
echo "wide_zero = $&wide_zero"
echo "wide_tau = $&wide_tau"
echo "wide_step_err = $&wide_step_err"
echo "wide_step_min = $&wide_step_min"
echo "wide_step_max = $&wide_step_max"
echo "wide_latency_p = $&wide_latency_p"
echo "wide_latency_n = $&wide_latency_n"
echo "wide_reset_p = $&wide_reset_p"
echo "wide_reset_n = $&wide_reset_n"
echo "wide_low_p = $&wide_low_p"
echo "wide_low_n = $&wide_low_n"
echo "wide_power = $&wide_power"

* narrow window, the same
meas tran narrow_dt1 trig v(np1) val=$&hv rise=3 targ v(nn1) val=$&hv rise=3
meas tran narrow_dt2 trig v(np2) val=$&hv rise=3 targ v(nn2) val=$&hv rise=3
meas tran narrow_dt3 trig v(np3) val=$&hv rise=3 targ v(nn3) val=$&hv rise=3
meas tran narrow_dt4 trig v(np4) val=$&hv rise=3 targ v(nn4) val=$&hv rise=3
meas tran narrow_dt5 trig v(np5) val=$&hv rise=3 targ v(nn5) val=$&hv rise=3
meas tran narrow_dt6 trig v(np6) val=$&hv rise=3 targ v(nn6) val=$&hv rise=3
meas tran narrow_dt7 trig v(np7) val=$&hv rise=3 targ v(nn7) val=$&hv rise=3
meas tran narrow_dt8 trig v(np8) val=$&hv rise=3 targ v(nn8) val=$&hv rise=3
meas tran narrow_dt9 trig v(np9) val=$&hv rise=3 targ v(nn9) val=$&hv rise=3
meas tran narrow_dt10 trig v(np10) val=$&hv rise=3 targ v(nn10) val=$&hv rise=3
meas tran narrow_dt11 trig v(np11) val=$&hv rise=3 targ v(nn11) val=$&hv rise=3
meas tran narrow_dt12 trig v(np12) val=$&hv rise=3 targ v(nn12) val=$&hv rise=3
meas tran narrow_dt13 trig v(np13) val=$&hv rise=3 targ v(nn13) val=$&hv rise=3
meas tran narrow_dt14 trig v(np14) val=$&hv rise=3 targ v(nn14) val=$&hv rise=3
meas tran narrow_dt15 trig v(np15) val=$&hv rise=3 targ v(nn15) val=$&hv rise=3
meas tran narrow_latency_p trig v(nop) val=$&hv rise=3 targ v(np15) val=$&hv rise=3
meas tran narrow_latency_n trig v(non) val=$&hv rise=3 targ v(nn15) val=$&hv rise=3
meas tran narrow_reset_p trig v(nop) val=$&hv fall=2 targ v(np15) val=$&hv fall=2
meas tran narrow_reset_n trig v(non) val=$&hv fall=2 targ v(nn15) val=$&hv fall=2
meas tran narrow_low_p trig v(np15) val=$&hv fall=2 targ v(np15) val=$&hv rise=3
meas tran narrow_low_n trig v(nn15) val=$&hv fall=2 targ v(nn15) val=$&hv rise=3
meas tran narrow_iavg avg i(VLn) from=4.3n to=8.3n
let narrow_power = -narrow_iavg * v(vdd)[0]
let narrow_offset = narrow_dt1
let narrow_zero = narrow_dt8
let narrow_tau = (narrow_dt1 - narrow_dt15)/14
let narrow_step = vector(14)
let narrow_step[0] = narrow_dt1 - narrow_dt2
let narrow_step[1] = narrow_dt2 - narrow_dt3
let narrow_step[2] = narrow_dt3 - narrow_dt4
let narrow_step[3] = narrow_dt4 - narrow_dt5
let narrow_step[4] = narrow_dt5 - narrow_dt6
let narrow_step[5] = narrow_dt6 - narrow_dt7
let narrow_step[6] = narrow_dt7 - narrow_dt8
let narrow_step[7] = narrow_dt8 - narrow_dt9
let narrow_step[8] = narrow_dt9 - narrow_dt10
let narrow_step[9] = narrow_dt10 - narrow_dt11
let narrow_step[10] = narrow_dt11 - narrow_dt12
let narrow_step[11] = narrow_dt12 - narrow_dt13
let narrow_step[12] = narrow_dt13 - narrow_dt14
let narrow_step[13] = narrow_dt14 - narrow_dt15
let narrow_step_err = vecmax(abs(narrow_step - narrow_tau))
let narrow_step_min = vecmin(narrow_step)
let narrow_step_max = vecmax(narrow_step)
echo "narrow_dt1 = $&narrow_dt1"
echo "narrow_dt2 = $&narrow_dt2"
echo "narrow_dt3 = $&narrow_dt3"
echo "narrow_dt4 = $&narrow_dt4"
echo "narrow_dt5 = $&narrow_dt5"
echo "narrow_dt6 = $&narrow_dt6"
echo "narrow_dt7 = $&narrow_dt7"
echo "narrow_dt8 = $&narrow_dt8"
echo "narrow_dt9 = $&narrow_dt9"
echo "narrow_dt10 = $&narrow_dt10"
echo "narrow_dt11 = $&narrow_dt11"
echo "narrow_dt12 = $&narrow_dt12"
echo "narrow_dt13 = $&narrow_dt13"
echo "narrow_dt14 = $&narrow_dt14"
echo "narrow_dt15 = $&narrow_dt15"
echo "narrow_offset = $&narrow_offset"
echo "narrow_zero = $&narrow_zero"
echo "narrow_tau = $&narrow_tau"
echo "narrow_step_err = $&narrow_step_err"
echo "narrow_step_min = $&narrow_step_min"
echo "narrow_step_max = $&narrow_step_max"
echo "narrow_latency_p = $&narrow_latency_p"
echo "narrow_latency_n = $&narrow_latency_n"
echo "narrow_reset_p = $&narrow_reset_p"
echo "narrow_reset_n = $&narrow_reset_n"
echo "narrow_low_p = $&narrow_low_p"
echo "narrow_low_n = $&narrow_low_n"
echo "narrow_power = $&narrow_power"

* ratio of the two steps
let tau_ratio = wide_tau / narrow_tau
echo "tau_ratio = $&tau_ratio"
.endc
.end
