line_taps: Vernier line leads and the arbiter's threshold
.include ../../cells/vtc.sp
.include ../../cells/vdl.sp
.include ../../cells/arbiter.sp

.param ibias=20u
.csparam vdd={vdd}

VDD  vdd  0 {vdd}

* clock: CLKV high 2.5 ns from each rise at 0.5 + 4c ns
VCK  ck0 0 PULSE(0 {vdd} 0.475n 50p 50p 2.45n 4n)
RCK  ck0 ck1 50
XC1P ck2 ck1 vdd vdd sg13_lv_pmos w=2u l=0.13u
XC1N ck2 ck1 0 0 sg13_lv_nmos w=1u l=0.13u
XC2P clkv ck2 vdd vdd sg13_lv_pmos w=4u l=0.13u
XC2N clkv ck2 0 0 sg13_lv_nmos w=2u l=0.13u
Cw_clkv clkv 0 10f   ; estimated wire load, as in the converter

* sense-amplifier clock: rises 2.5 ns after each CLK rise, once tap 8 has long settled, and falls
* 0.6 ns before the next one; the second inverter is clkgen's CLKS driver
VCS  cs0 0 PULSE(0 {vdd} 2.95n 50p 50p 0.85n 4n)
RCS  cs0 cs1 50
XS1P cs2 cs1 vdd vdd sg13_lv_pmos w=2u l=0.13u
XS1N cs2 cs1 0 0 sg13_lv_nmos w=1u l=0.13u
XS2P clks cs2 vdd vdd sg13_lv_pmos w=12u l=0.13u
XS2N clks cs2 0 0 sg13_lv_nmos w=6u l=0.13u
Cw_clks clks 0 30f   ; estimated wire load, as in the converter

* reference, bias, inputs and window pin
Vref  vref_s 0 {vref}
Rref  vref_s vref 100
Vcm   vcm 0 {vref}
Vdp   vdp_s vcm dc 0
Vdn   vdn_s vcm dc 0
Rinp  vdp_s vinp 1k
Rinn  vdn_s vinn 1k
Ibias vdd ibias {ibias}
Ribias vdd ibias 10Meg
Vnar  nar_s 0 0
Rnar  nar_s narrow 1k

* VTC, line and arbiters as in the converter
XVTC clkv vinp vinn vref ibias vconst vdb outp outn vdd 0 vtc
XVDL outp outn narrow vdb p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15
+ n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 vdd 0 vdl
XA1  p1  n1  clks t1  vdd 0 arbiter
XA2  p2  n2  clks t2  vdd 0 arbiter
XA3  p3  n3  clks t3  vdd 0 arbiter
XA4  p4  n4  clks t4  vdd 0 arbiter
XA5  p5  n5  clks t5  vdd 0 arbiter
XA6  p6  n6  clks t6  vdd 0 arbiter
XA7  p7  n7  clks t7  vdd 0 arbiter
XA8  p8  n8  clks t8  vdd 0 arbiter
XA9  p9  n9  clks t9  vdd 0 arbiter
XA10 p10 n10 clks t10 vdd 0 arbiter
XA11 p11 n11 clks t11 vdd 0 arbiter
XA12 p12 n12 clks t12 vdd 0 arbiter
XA13 p13 n13 clks t13 vdd 0 arbiter
XA14 p14 n14 clks t14 vdd 0 arbiter
XA15 p15 n15 clks t15 vdd 0 arbiter

* loads of the converter that this bench leaves out
Cw_outp outp 0 1f    ; estimated wire load
Cw_outn outn 0 1f    ; estimated wire load
Cw_vdb  vdb  0 20f   ; estimated wire load
Cw_p15  p15  0 2f    ; estimated wire load to clkgen
Cw_n15  n15  0 2f    ; estimated wire load to clkgen
Cd_p15  p15  0 3f    ; clkgen's tap detector, estimated from its gates
Cd_n15  n15  0 3f    ; clkgen's tap detector, estimated from its gates
XVDBC 0 vdb 0 0 sg13_lv_nmos w=2u l=0.3u ng=2   ; clkgen's hold-timer starving gate
Cw_t1 t1 0 3f        ; estimated wire load plus the encoder's register input
Cw_t2 t2 0 3f        ; estimated wire load plus the encoder's register input
Cw_t3 t3 0 3f        ; estimated wire load plus the encoder's register input
Cw_t4 t4 0 3f        ; estimated wire load plus the encoder's register input
Cw_t5 t5 0 3f        ; estimated wire load plus the encoder's register input
Cw_t6 t6 0 3f        ; estimated wire load plus the encoder's register input
Cw_t7 t7 0 3f        ; estimated wire load plus the encoder's register input
Cw_t8 t8 0 3f        ; estimated wire load plus the encoder's register input
Cw_t9 t9 0 3f        ; estimated wire load plus the encoder's register input
Cw_t10 t10 0 3f      ; estimated wire load plus the encoder's register input
Cw_t11 t11 0 3f      ; estimated wire load plus the encoder's register input
Cw_t12 t12 0 3f      ; estimated wire load plus the encoder's register input
Cw_t13 t13 0 3f      ; estimated wire load plus the encoder's register input
Cw_t14 t14 0 3f      ; estimated wire load plus the encoder's register input
Cw_t15 t15 0 3f      ; estimated wire load plus the encoder's register input
.ic v(t1)=0 v(t2)=0 v(t3)=0 v(t4)=0 v(t5)=0 v(t6)=0 v(t7)=0 v(t8)=0 v(t9)=0 v(t10)=0 v(t11)=0
+ v(t12)=0 v(t13)=0 v(t14)=0 v(t15)=0

.control
set num_threads=1
* schedule: each window starts from its own operating point and conversion 0 settles. Wide:
* conversions 1-6 bisect the input on arbiter 8 from vd = 0 over +-31 mV (a line whose offset moved
* must still give a bracket), then 7 and 8 take -60 and +60 mV.
* Narrow: -30, -30 and +30 mV. Every conversion after the first gives the leads.
compose m_wide values 0 0 0 0 0 0 0 (-0.060) 0.060
compose m_narrow values (-0.030) (-0.030) 0.030
let m_per = 4e-9
let m_ck0 = 0.5e-9
let m_setup = 0.8e-9
let m_reads = 6
let m_vd = 0
let m_step = 16e-3
let m_bad = 0
let m_vdd = vdd
let m_hv = m_vdd / 2
echo "# lead WINDOW CONVERSION VD_MV NODE PS: t(LN) - t(LP) at VDD/2 on line node NODE" > line_taps.txt
echo "# read PS T: lead at line node 8 and arbiter 8's output in one conversion" >> line_taps.txt

let m_w = 0
while m_w lt 2
  delete all
  if m_w eq 0
    set m_window = wide
    let m_sched = m_wide
  else
    * NARROW from the operating point: after it rises, the off units' channel nodes take several
    * conversions to settle. Reset takes the circuit back to time 0 (new stops would otherwise lie
    * in the past) and drops the options and saves, which are set again below.
    set m_window = narrow
    let m_sched = m_narrow
    reset
    alter Vnar dc = $&m_vdd
  end

  * solver as in the converter benches (rshunt for the operating point at the cold corners)
  option reltol=1e-3 trtol=1 rshunt=1e10
  save v(t8) v(xvdl.lp1) v(xvdl.ln1) v(xvdl.lp2) v(xvdl.ln2) v(xvdl.lp3) v(xvdl.ln3) v(xvdl.lp4)
  + v(xvdl.ln4) v(xvdl.lp5) v(xvdl.ln5) v(xvdl.lp6) v(xvdl.ln6) v(xvdl.lp7) v(xvdl.ln7) v(xvdl.lp8)
  + v(xvdl.ln8) v(xvdl.lp9) v(xvdl.ln9) v(xvdl.lp10) v(xvdl.ln10) v(xvdl.lp11) v(xvdl.ln11) v(xvdl.lp12)
  + v(xvdl.ln12) v(xvdl.lp13) v(xvdl.ln13) v(xvdl.lp14) v(xvdl.ln14) v(xvdl.lp15) v(xvdl.ln15)
  let m_nconv = length(m_sched)
  let m_applied = m_sched

  * stop 0.8 ns before each CLK rise, where the converter benches set their inputs
  let m_c = 1
  while m_c lt m_nconv
    let m_ts = m_ck0 + m_c * m_per - m_setup
    stop when time = $&m_ts
    let m_c = m_c + 1
  end
  let m_half = m_sched[0] / 2
  let m_mhalf = -m_half
  alter Vdp dc = $&m_half
  alter Vdn dc = $&m_mhalf
  let m_tend = m_ck0 + m_nconv * m_per
  tran 5p $&m_tend 0 50p

  let m_c = 0
  while m_c lt m_nconv - 1
    let m_ta = m_ck0 + m_c * m_per
    let m_tb = m_ta + m_per - m_setup

    * the transient must have stopped exactly here, or the schedule is out of step
    let m_n = length(time) - 1
    if abs(time[m_n] - m_tb) gt 1e-12
      let m_bad = m_bad + 1
    end

    * read arbiter 8 and bisect on it: T8 = 1 (P led by more than the threshold) lowers vd
    if (m_w eq 0) & (m_c ge 1) & (m_c le m_reads)
      let m_tp = -1
      let m_tn = -1
      let m_tv = -1
      meas tran m_tp when v(xvdl.lp8)=$&m_hv rise=1 from=$&m_ta to=$&m_tb
      meas tran m_tn when v(xvdl.ln8)=$&m_hv rise=1 from=$&m_ta to=$&m_tb
      meas tran m_tv find v(t8) at=$&m_tb
      if (m_tp lt m_ta) | (m_tn lt m_ta) | (m_tv lt -0.5)
        let m_bad = m_bad + 1
      end
      let m_lead = (m_tn - m_tp) * 1e12
      let m_t8 = m_tv gt m_hv
      echo "read $&m_lead $&m_t8" >> line_taps.txt
      if m_t8 gt 0
        let m_vd = m_vd - m_step
      else
        let m_vd = m_vd + m_step
      end
      let m_step = m_step / 2
      if m_c lt m_reads
        let m_applied[m_c + 1] = m_vd
      end
    end

    * set the next conversion's input
    let m_half = m_applied[m_c + 1] / 2
    let m_mhalf = -m_half
    alter Vdp dc = $&m_half
    alter Vdn dc = $&m_mhalf
    resume
    let m_c = m_c + 1
  end

  * read the lead at every line node
  * Leads are taken ahead of the tap buffers, on the line's own edges: the buffers and the arbiters'
  * loads are alike at every tap, so their share goes into the threshold, which is read the same way.
  let m_c = 1
  while m_c lt m_nconv
    let m_ta = m_ck0 + m_c * m_per
    let m_tb = m_ta + m_per
    let m_vdmv = m_applied[m_c] * 1e3
    let m_k = 1
    while m_k lt 16
      let m_tp = -1
      let m_tn = -1
      meas tran m_tp when v(xvdl.lp$&m_k)=$&m_hv rise=1 from=$&m_ta to=$&m_tb
      meas tran m_tn when v(xvdl.ln$&m_k)=$&m_hv rise=1 from=$&m_ta to=$&m_tb
      if (m_tp lt m_ta) | (m_tn lt m_ta)
        let m_bad = m_bad + 1
      end
      let m_lead = (m_tn - m_tp) * 1e12
      echo "lead $m_window $&m_c $&m_vdmv $&m_k $&m_lead" >> line_taps.txt
      let m_k = m_k + 1
    end
    let m_c = m_c + 1
  end
  let m_w = m_w + 1
end

if m_bad gt 0
  echo "failed measures or stops: $&m_bad" >> line_taps.txt
end
.endc
.end
