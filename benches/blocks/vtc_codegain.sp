vtc_codegain: VTC gain over tau from its own VDB

.include ../../cells/vtc.sp
.include ../../cells/vdl.sp
.include ../../cells/arbiter.sp

* cases: the corner, VDD x0.9 and x1.1, VREF +20 and -20 mV; ncase limits the count
.param ksup=1 dcm=0 ncase=5
.param vsup={vdd*ksup} vcm={vref+dcm}
.param ibias=20u

VDD  vdd  0 {vsup}
VNC  ncase 0 {ncase}
VDDB vddb 0 {vsup}

* clock driver
VCK  ck0 0 PULSE(0 {vsup} 0.4n 50p 50p 2.75n 4n)
RCK  ck0 ck1 100
XC1P ck2 ck1 vddb vddb sg13_lv_pmos w=2u l=0.13u
XC1N ck2 ck1 0 0 sg13_lv_nmos w=1u l=0.13u
XC2P clkv ck2 vddb vddb sg13_lv_pmos w=4u l=0.13u
XC2N clkv ck2 0 0 sg13_lv_nmos w=2u l=0.13u
Cw_clkv clkv 0 10f      ; estimated wire load: clkgen to the two half-cells, ~50 um

* reference and bias current
VSREF srefv 0 {vcm}
RREF  srefv vref 100
IIB   vdd ibias {ibias}
RIB   vdd ibias 10Meg

* inputs: 0, -60, +60, -30, +30 mV, stepped at 4k - 0.43 ns
VSINP sinp 0 PWL(0 {vcm}
+ 3.57n {vcm} 3.62n {vcm-0.030}
+ 7.57n {vcm-0.030} 7.62n {vcm+0.030}
+ 11.57n {vcm+0.030} 11.62n {vcm-0.015}
+ 15.57n {vcm-0.015} 15.62n {vcm+0.015})
VSINN sinn 0 PWL(0 {vcm}
+ 3.57n {vcm} 3.62n {vcm+0.030}
+ 7.57n {vcm+0.030} 7.62n {vcm-0.030}
+ 11.57n {vcm-0.030} 11.62n {vcm+0.015}
+ 15.57n {vcm+0.015} 15.62n {vcm-0.015})
RINP sinp vinp 1k
RINN sinn vinn 1k

XDUT clkv vinp vinn vref ibias vconst vdb outp outn vdd 0 vtc

* VTC loads
Cw_outp outp 0 1f       ; estimated wire load: VTC output to the first delay cell, ~5 um
Cw_outn outn 0 1f       ; estimated wire load: VTC output to the first delay cell, ~5 um
XLP1 outp lp1 0 0 vdb vddb 0 vdl_cell
XLP2 lp1  lp2 0 0 vdb vddb 0 vdl_cell
XLN1 outn ln1 0 0 vdb vddb 0 vdl_cell
XLN2 ln1  ln2 0 0 vdb vddb 0 vdl_cell
* starving gates of the line and clkgen not in this deck, an estimate
XVDBL 0 vdb 0 0 sg13_lv_nmos w=330u l=0.3u ng=33
Cw_vdb vdb 0 20f        ; estimated wire load: VDB along the line and to clkgen, ~100 um

* delay chains
VCC ckc 0 pulse(0 {vsup} 0.3n 60p 60p 2.5n 4n)

.subckt cg_chain CK EN1 EN2 TAPIN TAP VDB VDD VSS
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
XPRE tm  TAPIN EN1 EN2 VDB VDD VSS vdl_cell
XB0  TAPIN b0 VDD VSS vdl_tap
XA0  b0  VSS VSS aq0 VDD VSS arbiter
Cw_t0 TAPIN VSS 0.5f ; estimated wire load
Cw_b0 b0 VSS 1f   ; estimated wire load
XDUT TAPIN TAP EN1 EN2 VDB VDD VSS vdl_cell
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
.ends cg_chain

X0 ckc 0   0   i0 o0 vdb vdd 0 cg_chain
X1 ckc vdd 0   i1 o1 vdb vdd 0 cg_chain
X2 ckc vdd vdd i2 o2 vdb vdd 0 cg_chain

.control
set num_threads=1
option method=gear reltol=1e-4 trtol=1
save v(vdd) v(ncase) v(vref) v(clkv) v(outp) v(outn) v(i0) v(i1) v(i2) v(o0) v(o1) v(o2) v(vdb)
let m_ksup = vector(5)*0 + 1
let m_dcm = vector(5)*0
let m_ksup[1] = 0.9
let m_ksup[2] = 1.1
let m_dcm[3] = 0.02
let m_dcm[4] = -0.02
let m_case = 0
let m_ncase = 1
while m_case lt m_ncase

* set the case and simulate
  let m_k = m_ksup[m_case]
  let m_c = m_dcm[m_case]
  alterparam ksup=$&m_k
  alterparam dcm=$&m_c
  reset
  tran 5p 20n
  let m_half = 0.5*v(vdd)[0]
  let m_vdd = v(vdd)[0]
  let m_vref = v(vref)[0]
  * round the case count read from its node (ncase=3 ran a fourth case without it)
  if m_case = 0
    let m_ncase = floor(v(ncase)[0] + 0.5)
  end

* read dt of the five VTC cycles, checking each edge's cycle
  let m_dt = vector(5)*0
  let m_bad = 0
  let k = 0
  while k lt 5
    let m_idx = k + 1
    let m_tc = -1
    let m_tp = -1
    let m_tn = -1
    meas tran m_tc when v(clkv)=$&m_half rise=$&m_idx
    meas tran m_tp when v(outp)=$&m_half rise=$&m_idx
    meas tran m_tn when v(outn)=$&m_half rise=$&m_idx
    let m_t0 = 4e-9*k
    if (m_tc lt m_t0) | (m_tp lt m_tc) | (m_tn lt m_tc) | (m_tp gt m_t0 + 4e-9) | (m_tn gt m_t0 + 4e-9)
      let m_bad = m_bad + 1
    end
    let m_dt[k] = (m_tn - m_tp)*1e12
    let k = k + 1
  end

* read the three chain delays on the third cycle
  let m_d = vector(3)*0
  let k = 0
  while k lt 3
    let m_a = -1
    let m_b = -1
    meas tran m_a when v(i$&k)=$&m_half rise=3
    meas tran m_b when v(o$&k)=$&m_half rise=3
    if (m_a lt 8e-9) | (m_b lt m_a) | (m_b gt 12e-9)
      let m_bad = m_bad + 1
    end
    let m_d[k] = (m_b - m_a)*1e12
    let k = k + 1
  end
  meas tran m_vdb avg v(vdb) from=8n to=12n

* report
  let g_wide = (m_dt[2] - m_dt[1])/120
  let g_narrow = (m_dt[4] - m_dt[3])/60
  let tau_wide = m_d[2] - m_d[0]
  let tau_narrow = m_d[1] - m_d[0]
  let cg_wide = g_wide*10/tau_wide
  let cg_narrow = g_narrow*5/tau_narrow
  let d_fast = m_d[0]
  echo "case $&m_case vdd $&m_vdd vref $&m_vref: g_wide $&g_wide g_narrow $&g_narrow tau_wide $&tau_wide tau_narrow $&tau_narrow cg_wide $&cg_wide cg_narrow $&cg_narrow d_fast $&d_fast vdb $&m_vdb missing $&m_bad"
  let m_case = m_case + 1
end
.endc
.end
