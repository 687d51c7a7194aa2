offset: mid-scale offset, one mismatch sample per run
.include tb/tadc_env.inc
.param tper=4n tck0=1n ibias=20u narrow=0
.csparam tper={tper}
.csparam tck0={tck0}
.csparam vdd={vdd}

Vdp vdp_s vcm dc 0
Vdn vdn_s vcm dc 0

.control
set num_threads=1
* rshunt gives every node 1 Gohm to VSS: unit nodes behind off switches have no DC path. With the
* 10 Gohm of the corner benches two mismatch samples found no operating point.
option reltol=1e-3 trtol=1 rshunt=1e9
save v(t8)
* bracket, three start conversions, eight steps
let lo = -0.040
let hi = 0.040
let movlo = 0
let movhi = 0
let b0 = 3
let nsteps = 8
let nconv = b0 + nsteps
let vin = vector(nconv) * 0

* stop 0.3 ns before each CLK rise, where T8 has settled
let k = 1
while k < nconv + 1
  let ts = tck0 + k * tper - 0.3e-9
  stop when time = $&ts
  let k = k + 1
end
let tend = tck0 + (nconv + 1) * tper

* start at vd = 0
alter Vdp dc = 0
alter Vdn dc = 0
let bad = 0
tran 5p $&tend 0 50p

* at each stop: move the bracket by T8 of conversion k-1, set the next input
let k = 1
while k < nconv + 1
  * check that the transient stopped exactly here: an interrupted run puts the schedule out of step
  let n = length(time) - 1
  let tnow = time[n]
  let texp = tck0 + k * tper - 0.3e-9
  if abs(tnow - texp) gt 1e-12
    let bad = 1
    echo "stop $&k reached at $&tnow s, expected $&texp s"
    break
  end
  * read T8 of conversion k-1
  let m = k - 1
  if m >= b0
    let n = length(time) - 1
    let t8now = v(t8)[n] / vdd
    if t8now > 0.5
      let hi = vin[m]
      let movhi = 1
    else
      let lo = vin[m]
      let movlo = 1
    end
  end
  * set the input of conversion k, the middle of the bracket
  if k < nconv
    if k >= b0
      let vin[k] = (lo + hi) / 2
    end
    let half = vin[k] / 2
    let mhalf = -half
    alter Vdp dc = $&half
    alter Vdn dc = $&mhalf
  end
  let k = k + 1
  resume
end

* write the transition if both ends of the bracket moved
echo "# k vd_V" > transitions.txt
echo "# expect 1" >> transitions.txt
if movlo * movhi > 0.5
  let tk = (lo + hi) / 2
  echo "8 $&tk" >> transitions.txt
end

* flag a run out of step
if bad > 0
  echo "transient out of step" >> transitions.txt
end
.endc
.end
