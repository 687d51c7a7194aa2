convert: codes at four input centres, both windows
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
save v(d0) v(d1) v(d2) v(d3)
* schedule: window flag, vd (V) and record flag of each conversion
compose sch_nar values 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1
compose sch_vd values (-0.025) (-0.025) (-0.025) (-0.025) (-0.005) (-0.005) 0.005 0.005 0.025 0.025 (-0.0125) (-0.0125) (-0.0125) (-0.0025) (-0.0025) 0.0025 0.0025 0.0125 0.0125
compose sch_keep values 0 0 1 1 1 1 1 1 1 1 0 1 1 1 1 1 1 1 1
let nconv = length(sch_vd)
let nstop = nconv + 3
* stop 0.8 ns before each CLK rise
let k = 1
while k < nstop
  let ts = tck0 + k * tper - 0.8e-9
  stop when time = $&ts
  let k = k + 1
end
let tend = tck0 + nstop * tper

* set the first input and start the record
let half = sch_vd[0] / 2
alter Vdp dc = $&half
let mhalf = -half
alter Vdn dc = $&mhalf
echo "# narrow vd_V code" > samples.txt
echo "# expect 16" >> samples.txt
let bad = 0
tran 5p $&tend 0 50p

* at each stop: set the next input, read the code of conversion k-3
let k = 1
while k < nstop
  * check that the transient stopped exactly here: an interrupted run puts the schedule out of step
  let n = length(time) - 1
  let tnow = time[n]
  let texp = tck0 + k * tper - 0.8e-9
  if abs(tnow - texp) gt 1e-12
    let bad = 1
    echo "stop $&k reached at $&tnow s, expected $&texp s"
    break
  end
  * set the input and window of conversion k
  if k < nconv
    let half = sch_vd[k] / 2
    let mhalf = -half
    alter Vdp dc = $&half
    alter Vdn dc = $&mhalf
    let nv = sch_nar[k] * vdd
    alter Vnar dc = $&nv
  end
  * read the code of conversion k-3
  let m = k - 3
  if m >= 0
    if sch_keep[m] > 0.5
      let n = length(time) - 1
      let b0 = v(d0)[n]
      let b1 = v(d1)[n]
      let b2 = v(d2)[n]
      let b3 = v(d3)[n]
      * read each bit as 0 or 1: a bridge output may sit a few microvolts off its level
      let code = (b0 gt 0.5) + 2 * (b1 gt 0.5) + 4 * (b2 gt 0.5) + 8 * (b3 gt 0.5)
      let unk = (abs(b0 - 0.5) lt 0.4) + (abs(b1 - 0.5) lt 0.4) + (abs(b2 - 0.5) lt 0.4) + (abs(b3 - 0.5) lt 0.4)
      if unk > 0
        let code = -1
      end
      let nf = sch_nar[m]
      let vdm = sch_vd[m]
      echo "$&nf $&vdm $&code" >> samples.txt
    end
  end
  let k = k + 1
  resume
end

* flag a run out of step
if bad > 0
  echo "transient out of step" >> samples.txt
end
.endc
.end
