memory: mid-scale transition after large samples
.include tb/tadc_env.inc
.param tper=4n tck0=1n ibias=20u narrow=0
.csparam tper={tper}
.csparam tck0={tck0}
.csparam vdd={vdd}

Vdp vdp_s vcm dc 0
Vdn vdn_s vcm dc 0

.control
set num_threads=1
* rshunt gives every node 10 Gohm to VSS: unit nodes behind off switches have no DC path, and
* without it the operating point fails at slow_cold.
option reltol=1e-3 trtol=1 rshunt=1e10
save v(xdut.p8) v(xdut.n8)
* schedule: two start conversions, then previous sample and test conversion in pairs
compose m_vd values 0 0 0.120 (-0.002) 0.120 0.002 (-0.120) (-0.002) (-0.120) 0.002
compose m_test values 0 0 0 1 0 1 0 1 0 1
let m_nconv = length(m_vd)

* stop 0.8 ns before each CLK rise
let k = 1
while k < m_nconv
  let ts = tck0 + k * tper - 0.8e-9
  stop when time = $&ts
  let k = k + 1
end
let tend = tck0 + m_nconv * tper

* set the first input
let half = m_vd[0] / 2
let mhalf = -half
alter Vdp dc = $&half
alter Vdn dc = $&mhalf
let bad = 0
tran 5p $&tend 0 50p

* set the input of each conversion at its stop
let k = 1
while k < m_nconv
  * check that the transient stopped exactly here: an interrupted run puts the schedule out of step
  let n = length(time) - 1
  let tnow = time[n]
  let texp = tck0 + k * tper - 0.8e-9
  if abs(tnow - texp) gt 1e-12
    let bad = 1
    echo "stop $&k reached at $&tnow s, expected $&texp s"
    break
  end
  let half = m_vd[k] / 2
  let mhalf = -half
  alter Vdp dc = $&half
  alter Vdn dc = $&mhalf
  let k = k + 1
  resume
end

* measure the tap-8 split of each test conversion
* Its zero crossing is the 7-to-8 transition less the offset of arbiter 8, which no previous sample
* moves.
echo "# prev_V vd_V split_s" > splits.txt
echo "# expect 4" >> splits.txt
let vh = vdd / 2
let k = 1
while k < m_nconv
  if m_test[k] > 0.5
    let ta = tck0 + k * tper
    let tb = ta + tper - 0.9e-9
    let m_tp = 0
    let m_tn = 0
    meas tran m_tp when v(xdut.p8)=$&vh rise=1 from=$&ta to=$&tb
    meas tran m_tn when v(xdut.n8)=$&vh rise=1 from=$&ta to=$&tb
    let m_prev = m_vd[k - 1]
    let m_in = m_vd[k]
    * a measure that failed keeps its old value: a missing edge writes a garbled record
    if m_tp * m_tn > 0
      let m_split = m_tn - m_tp
      echo "$&m_prev $&m_in $&m_split" >> splits.txt
    else
      echo "$&m_prev $&m_in edge_missing" >> splits.txt
    end
  end
  let k = k + 1
end

* flag a run out of step
if bad > 0
  echo "transient out of step" >> splits.txt
end
.endc
.end
