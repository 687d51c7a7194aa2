timing: clock margins of the whole converter
.include tb/tadc_env.inc
.param tper=4n tck0=1n ibias=20u narrow=0
.param clk_duty=0.5 clk_edge=50p
.csparam tper={tper}
.csparam tck0={tck0}
.csparam vdd={vdd}

Vdp vdp_s vcm dc 0
Vdn vdn_s vcm dc 0

.control
set num_threads=1
* rshunt gives every node 10 Gohm to VSS: unit nodes behind off switches have no DC path, and
* without it the operating point fails at slow_cold.
option trtol=1 reltol=1e-3 rshunt=1e10
save v(clk) v(xdut.clks) v(xdut.clkv) v(t1) v(t15)
save v(xdut.p1) v(xdut.n1) v(xdut.p15) v(xdut.n15)
save v(xdut.xa1.qa) v(xdut.xa1.qb) v(xdut.xa15.qa) v(xdut.xa15.qb)

* schedule, wide window: large steps, two probes near the 14->15 transition, then five conversions
* aimed at a split t(N15) - t(P15) of sch_tgt ps (mode 1) through the splits of sch_ia and sch_ib
compose sch_mode values 0 0 0 0 0 0 0 0 1 1 1 1 1 0 0
compose sch_vd values 0 0 0.12 (-0.12) 0.12 0.075 0.085 (-0.12) 0 0 0 0 0 0.12 0
compose sch_tgt values 0 0 0 0 0 0 0 0 (-1.2) 1.2 0 (-1.2) 1.2 0 0
compose sch_ia values 0 0 0 0 0 0 0 0 5 5 6 8 8 0 0
compose sch_ib values 0 0 0 0 0 0 0 0 6 6 8 9 9 0 0
let m_nconv = length(sch_vd)
let m_vdin = sch_vd
let m_split = vector(m_nconv) * 0
let m_vh = vdd / 2
let m_v10 = 0.1 * vdd
let m_v90 = 0.9 * vdd

* stop 0.8 ns before each CLK rise after the first
let k = 1
while k < m_nconv
  let m_ts = tck0 + k * tper - 0.8e-9
  stop when time = $&m_ts
  let k = k + 1
end
let m_tend = tck0 + m_nconv * tper + 1e-9
let m_half = m_vdin[0] / 2
alter Vdp dc = $&m_half
let m_mhalf = -m_half
alter Vdn dc = $&m_mhalf
let m_bad = 0
tran 5p $&m_tend 0 50p

let k = 1
while k < m_nconv
  * check the stop time (an interrupted run would put the schedule out of step)
  let m_n = length(time) - 1
  let m_tnow = time[m_n]
  let m_texp = tck0 + k * tper - 0.8e-9
  if abs(m_tnow - m_texp) gt 1e-12
    let m_bad = m_bad + 1
    echo "stop $&k reached at $&m_tnow s, expected $&m_texp s"
    break
  end

  * measure the split at arbiter 15 of conversion k-2, which has ended
  if k ge 2
    let m_c = k - 2
    let m_a = tck0 + m_c * tper
    let m_b = m_a + tper
    let m_tp = -1
    let m_tn = -1
    meas tran m_tp when v(xdut.p15)=$&m_vh rise=1 from=$&m_a to=$&m_b > /dev/null
    meas tran m_tn when v(xdut.n15)=$&m_vh rise=1 from=$&m_a to=$&m_b > /dev/null
    if m_tp lt 0 or m_tn lt 0
      let m_bad = m_bad + 1
      echo "conversion $&m_c: tap 15 edge missing"
    end
    let m_split[m_c] = (m_tn - m_tp) * 1e12
  end

  * set the input of conversion k
  if sch_mode[k] gt 0.5
    let m_ia = sch_ia[k]
    let m_ib = sch_ib[k]
    let m_sa = m_split[m_ia]
    let m_sb = m_split[m_ib]
    let m_va = m_vdin[m_ia]
    let m_vb = m_vdin[m_ib]
    * take the probes' slope where the two points give one off by more than 2x (near-equal splits)
    let m_kp = (m_split[6] - m_split[5]) / (m_vdin[6] - m_vdin[5])
    let m_kab = m_kp
    if abs(m_vb - m_va) gt 1e-6
      let m_kab = (m_sb - m_sa) / (m_vb - m_va)
    end
    let m_vnew = m_vb
    if abs(m_kp) gt 100
      if m_kab / m_kp lt 0.5 or m_kab / m_kp gt 2
        let m_kab = m_kp
      end
      let m_vnew = m_vb + (sch_tgt[k] - m_sb) / m_kab
    end
    if abs(m_vnew) gt 0.2
      let m_vnew = 0.2 * sgn(m_vnew)
    end
    let m_vdin[k] = m_vnew
  end
  let m_half = m_vdin[k] / 2
  let m_mhalf = -m_half
  alter Vdp dc = $&m_half
  alter Vdn dc = $&m_mhalf
  let k = k + 1
  resume
end

* measure each conversion's edges for tools/timing_figures.py (-1: no such edge)
echo "# k vd_mv split15_ps tclk tclks tclkv tp1 tn1 tp15 tn15 tf1 t15 t15_settle t1 t1_settle rest1 rest15 tie" > timing.txt
echo "# times in ns from the start of the transient (-1: no such event); t15 and t1: the bits at the next CLK rise over VDD" >> timing.txt
echo "# expect $&m_nconv" >> timing.txt
* busy: a tap above 10 % or a latch output below 90 % of VDD (1), else at rest (0)
let m_busy1 = ((v(xdut.p1) gt m_v10) + (v(xdut.n1) gt m_v10) + (v(xdut.xa1.qa) lt m_v90) + (v(xdut.xa1.qb) lt m_v90)) gt 0.5
let m_busy15 = ((v(xdut.p15) gt m_v10) + (v(xdut.n15) gt m_v10) + (v(xdut.xa15.qa) lt m_v90) + (v(xdut.xa15.qb) lt m_v90)) gt 0.5
let k = 0
while k < m_nconv
  let m_a = tck0 + k * tper
  let m_b = m_a + tper
  let m_a0 = m_a - 0.5e-9
  let m_a1 = m_a + 0.5e-9

  * clock edges of this conversion
  let m_tck = -1
  let m_tcs = -1
  let m_tcv = -1
  meas tran m_tck when v(clk)=$&m_vh rise=1 from=$&m_a0 to=$&m_a1 > /dev/null
  meas tran m_tcs when v(xdut.clks)=$&m_vh rise=1 from=$&m_a to=$&m_b > /dev/null
  meas tran m_tcv when v(xdut.clkv)=$&m_vh fall=1 from=$&m_a to=$&m_b > /dev/null

  * tap edges of arbiters 1 and 15
  let m_tp1 = -1
  let m_tn1 = -1
  let m_tp15 = -1
  let m_tn15 = -1
  meas tran m_tp1 when v(xdut.p1)=$&m_vh rise=1 from=$&m_a to=$&m_b > /dev/null
  meas tran m_tn1 when v(xdut.n1)=$&m_vh rise=1 from=$&m_a to=$&m_b > /dev/null
  meas tran m_tp15 when v(xdut.p15)=$&m_vh rise=1 from=$&m_a to=$&m_b > /dev/null
  meas tran m_tn15 when v(xdut.n15)=$&m_vh rise=1 from=$&m_a to=$&m_b > /dev/null
  if m_tck lt 0 or m_tcs lt 0 or m_tcv lt 0 or m_tp1 lt 0 or m_tn1 lt 0 or m_tp15 lt 0 or m_tn15 lt 0
    let m_bad = m_bad + 1
    echo "conversion $&k: a clock or tap edge is missing"
  end
  let m_s15 = (m_tn15 - m_tp15) * 1e12

  * first fall of a tap of arbiter 1, which ends its decision
  let m_f1 = -1
  let m_f2 = -1
  let m_fend = m_b + 1e-9
  meas tran m_f1 when v(xdut.p1)=$&m_vh fall=1 from=$&m_tp1 to=$&m_fend > /dev/null
  meas tran m_f2 when v(xdut.n1)=$&m_vh fall=1 from=$&m_tn1 to=$&m_fend > /dev/null
  if m_f1 lt 0 or m_f2 lt 0
    let m_bad = m_bad + 1
    echo "conversion $&k: a tap of arbiter 1 did not fall"
  end
  let m_tf1 = m_f1
  if m_f2 lt m_tf1
    let m_tf1 = m_f2
  end

  * bits at the next CLK rise (fractions of VDD), and the last time each crossed into its final band
  let m_b15 = -1
  let m_b1 = -1
  meas tran m_b15 find v(t15) at=$&m_b > /dev/null
  meas tran m_b1 find v(t1) at=$&m_b > /dev/null
  if m_b15 lt -0.5 or m_b1 lt -0.5
    let m_bad = m_bad + 1
    echo "conversion $&k: a bit could not be read"
  end
  let m_set15 = -1
  let m_set1 = -1
  if m_b15 gt m_vh
    meas tran m_set15 when v(t15)=$&m_v90 cross=LAST from=$&m_a to=$&m_b > /dev/null
  else
    meas tran m_set15 when v(t15)=$&m_v10 cross=LAST from=$&m_a to=$&m_b > /dev/null
  end
  if m_b1 gt m_vh
    meas tran m_set1 when v(t1)=$&m_v90 cross=LAST from=$&m_a to=$&m_b > /dev/null
  else
    meas tran m_set1 when v(t1)=$&m_v10 cross=LAST from=$&m_a to=$&m_b > /dev/null
  end
  let m_b15 = m_b15 / vdd
  let m_b1 = m_b1 / vdd

  * last time each arbiter came to rest before this conversion's first tap edge (-1: it did not)
  let m_rest1 = -1
  let m_rest15 = -1
  if k ge 1
    let m_w = m_a - tper
    let m_e = m_tp1
    if m_tn1 lt m_e
      let m_e = m_tn1
    end
    meas tran m_rest1 when m_busy1=0.5 fall=LAST from=$&m_w to=$&m_e > /dev/null
    let m_e = m_tp15
    if m_tn15 lt m_e
      let m_e = m_tn15
    end
    meas tran m_rest15 when m_busy15=0.5 fall=LAST from=$&m_w to=$&m_e > /dev/null
  end

  * write the record of conversion k (times in ns)
  let m_vmv = m_vdin[k] * 1e3
  let m_tie = sch_mode[k]
  let m_r = vector(12)
  let m_r[0] = m_tck
  let m_r[1] = m_tcs
  let m_r[2] = m_tcv
  let m_r[3] = m_tp1
  let m_r[4] = m_tn1
  let m_r[5] = m_tp15
  let m_r[6] = m_tn15
  let m_r[7] = m_set15
  let m_r[8] = m_set1
  let m_r[9] = m_rest1
  let m_r[10] = m_rest15
  let m_r[11] = m_tf1
  let m_r = (m_r gt 0) * m_r * 1e9 - (m_r le 0)
  let m_r0 = m_r[0]
  let m_r1 = m_r[1]
  let m_r2 = m_r[2]
  let m_r3 = m_r[3]
  let m_r4 = m_r[4]
  let m_r5 = m_r[5]
  let m_r6 = m_r[6]
  let m_r7 = m_r[7]
  let m_r8 = m_r[8]
  let m_r9 = m_r[9]
  let m_r10 = m_r[10]
  let m_r11 = m_r[11]
  echo "$&k $&m_vmv $&m_s15 $&m_r0 $&m_r1 $&m_r2 $&m_r3 $&m_r4 $&m_r5 $&m_r6 $&m_r11 $&m_b15 $&m_r7 $&m_b1 $&m_r8 $&m_r9 $&m_r10 $&m_tie" >> timing.txt
  let k = k + 1
end
if m_bad gt 0
  echo "transient out of step or edges missing" >> timing.txt
end
echo "timing records written: $&m_nconv conversions, $&m_bad problems"
.endc
.end
