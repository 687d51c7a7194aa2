vtc_memory: VTC memory of the previous sample

.include ../../cells/vtc.sp
.include ../../cells/vdl_cell.sp

.param ibias=20u

VDD  vdd  0 {vdd}
VDDB vddb 0 {vdd}

* clock driver
VCK  ck0 0 PULSE(0 {vdd} 0.4n 50p 50p 2.75n 4n)
RCK  ck0 ck1 100
XC1P ck2 ck1 vddb vddb sg13_lv_pmos w=2u l=0.13u
XC1N ck2 ck1 0 0 sg13_lv_nmos w=1u l=0.13u
XC2P clkv ck2 vddb vddb sg13_lv_pmos w=4u l=0.13u
XC2N clkv ck2 0 0 sg13_lv_nmos w=2u l=0.13u
Cw_clkv clkv 0 10f      ; estimated wire load: clkgen to the two half-cells, ~50 um

* reference and bias current
VSREF srefv 0 {vref}
RREF  srefv vref 100
IIB   vdd ibias {ibias}
RIB   vdd ibias 10Meg

* inputs: +120, +120, 0, -120, -120, 0, +40, 0, -40 mV, stepped at 4k - 0.43 ns
VSINP sinp 0 PWL(0 {vref+0.060}
+ 7.57n {vref+0.060} 7.62n {vref}
+ 11.57n {vref} 11.62n {vref-0.060}
+ 19.57n {vref-0.060} 19.62n {vref}
+ 23.57n {vref} 23.62n {vref+0.020}
+ 27.57n {vref+0.020} 27.62n {vref}
+ 31.57n {vref} 31.62n {vref-0.020})
VSINN sinn 0 PWL(0 {vref-0.060}
+ 7.57n {vref-0.060} 7.62n {vref}
+ 11.57n {vref} 11.62n {vref+0.060}
+ 19.57n {vref+0.060} 19.62n {vref}
+ 23.57n {vref} 23.62n {vref-0.020}
+ 27.57n {vref-0.020} 27.62n {vref}
+ 31.57n {vref} 31.62n {vref+0.020})
RINP sinp vinp 1k
RINN sinn vinn 1k

XDUT clkv vinp vinn vref ibias vconst vdb outp outn vdd 0 vtc

* loads
Cw_outp outp 0 1f       ; estimated wire load: VTC output to the first delay cell, ~5 um
Cw_outn outn 0 1f       ; estimated wire load: VTC output to the first delay cell, ~5 um
XLP1 outp lp1 0 0 vdb vddb 0 vdl_cell
XLP2 lp1  lp2 0 0 vdb vddb 0 vdl_cell
XLN1 outn ln1 0 0 vdb vddb 0 vdl_cell
XLN2 ln1  ln2 0 0 vdb vddb 0 vdl_cell
* VDB load: an estimate of the starving gates of the line and clkgen that this bench leaves out
XVDBL 0 vdb 0 0 sg13_lv_nmos w=780u l=0.3u ng=78
Cw_vdb vdb 0 20f        ; estimated wire load: VDB along the line and to clkgen, ~100 um

.control
set num_threads=1
option method=gear reltol=1e-4 trtol=1
save v(vdd) v(clkv) v(outp) v(outn)
tran 2p 35n
let m_half = 0.5*v(vdd)[0]
let m_dt = vector(9)*0
let m_bad = 0

* read dt of every cycle, checking that each edge falls in its own cycle
let k = 0
while k < 9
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
    echo "edge missing in cycle $&k"
  end
  let m_dt[k] = (m_tn - m_tp)*1e12
  let k = k + 1
end

* report the two vd = 0 reads, their difference and the gain
let dt_pos = m_dt[2]
let dt_neg = m_dt[5]
let gain = (m_dt[6] - m_dt[8])/80
let mem_ps = dt_pos - dt_neg
let mem_mv = mem_ps/gain
echo "dt_after_pos_ps = $&dt_pos"
echo "dt_after_neg_ps = $&dt_neg"
echo "memory_ps = $&mem_ps"
echo "memory_mv = $&mem_mv"
echo "gain_ps_per_mv = $&gain"
echo "missing_edges = $&m_bad"
.endc
.end
