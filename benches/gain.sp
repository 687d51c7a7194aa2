gain: code gain of both windows by bisection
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
save v(t4) v(t12)
* the four searches: window flag, transition, bracket (V)
compose s_nar values 0 0 1 1
compose s_k values 4 12 4 12
compose lo values (-0.090) 0.015 (-0.045) 0.0075
compose hi values (-0.015) 0.090 (-0.0075) 0.045
let movlo = vector(4) * 0
let movhi = vector(4) * 0
let nsteps = 8
* conversions: 0-2 start (wide), then 16 wide steps, 2 narrow settling conversions, 16 narrow steps
let w0 = 3
let n0 = w0 + 2 * nsteps + 2
let nconv = n0 + 2 * nsteps
let vin = vector(nconv) * 0

* search of each conversion (-1: none); the two searches of a window take turns
let sid = vector(nconv) * 0 - 1
let k = w0
while k < nconv
  if k < w0 + 2 * nsteps
    let sid[k] = (k - w0) % 2
  end
  if k >= n0
    let sid[k] = 2 + (k - n0) % 2
  end
  let k = k + 1
end

* two stops a conversion: 0.8 ns before CLK rise k (set input k) and 60 ps before it (read T of k-1)
* T is read this late because at slow the sense amplifiers settle only about 0.4 ns after CLKS.
let k = 1
while k < nconv + 1
  let ts = tck0 + k * tper - 0.8e-9
  stop when time = $&ts
  let ts = tck0 + k * tper - 0.06e-9
  stop when time = $&ts
  let k = k + 1
end
let tend = tck0 + (nconv + 1) * tper

* start at vd = 0
alter Vdp dc = 0
alter Vdn dc = 0
let bad = 0
tran 5p $&tend 0 50p

* at each conversion: set its input, then move the bracket of the conversion before
let k = 1
while k < nconv + 1
  * check stop A of conversion k: an interrupted run puts the schedule out of step
  let n = length(time) - 1
  let tnow = time[n]
  let texp = tck0 + k * tper - 0.8e-9
  if abs(tnow - texp) gt 1e-12
    let bad = 1
    echo "stop A $&k reached at $&tnow s, expected $&texp s"
    break
  end
  if k < nconv
    if sid[k] >= 0
      let s = sid[k]
      let vin[k] = (lo[s] + hi[s]) / 2
    end
    let half = vin[k] / 2
    let mhalf = -half
    alter Vdp dc = $&half
    alter Vdn dc = $&mhalf
    * raise NARROW after the wide searches
    if k = w0 + 2 * nsteps
      let nv = vdd
      alter Vnar dc = $&nv
    end
  end
  resume
  * check stop B of conversion k
  let n = length(time) - 1
  let tnow = time[n]
  let texp = tck0 + k * tper - 0.06e-9
  if abs(tnow - texp) gt 1e-12
    let bad = 1
    echo "stop B $&k reached at $&tnow s, expected $&texp s"
    break
  end
  * read T of conversion k-1 and move its bracket
  let m = k - 1
  if sid[m] >= 0
    let s = sid[m]
    if s_k[s] < 8
      let tb = v(t4)[n] / vdd
    else
      let tb = v(t12)[n] / vdd
    end
    if tb > 0.5
      let hi[s] = vin[m]
      let movhi[s] = 1
    else
      let lo[s] = vin[m]
      let movlo[s] = 1
    end
  end
  let k = k + 1
  resume
end

* write each transition whose bracket moved at both ends
echo "# narrow k vd_V" > transitions.txt
echo "# expect 4" >> transitions.txt
let s = 0
while s < 4
  if movlo[s] * movhi[s] > 0.5
    let nf = s_nar[s]
    let kk = s_k[s]
    let tk = (lo[s] + hi[s]) / 2
    echo "$&nf $&kk $&tk" >> transitions.txt
  end
  let s = s + 1
end

* flag a run out of step
if bad > 0
  echo "transient out of step" >> transitions.txt
end
.endc
.end
