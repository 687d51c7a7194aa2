ramp_wide: wide-window ramp and its transitions
.include tb/tadc_env.inc
.param tper=4n tck0=1n ibias=20u narrow=0
.csparam tper={tper}
.csparam tck0={tck0}

Vdp vdp_s vcm dc 0
Vdn vdn_s vcm dc 0

.control
set num_threads=1
* rshunt gives every node 10 Gohm to VSS: unit nodes behind off switches have no DC path, and
* without it the operating point fails at slow_cold.
option reltol=1e-3 trtol=1 rshunt=1e10
save v(d0) v(d1) v(d2) v(d3)
* ramp of 70 inputs, then three bisection steps on each of the 15 transitions
let nramp = 70
let vlo = -0.120
let vstep = 0.240 / (nramp - 1)
let r0 = 2
let rend = r0 + nramp
let b0 = rend + 3
let nsteps = 3
let nconv = b0 + 15 * nsteps
let nstop = nconv + 3
let vin = vector(nconv) * 0
let code = vector(nconv) * 0 - 2
let lo = vector(16) * 0
let hi = vector(16) * 0
let found = vector(16) * 0

* stop 0.8 ns before each CLK rise
let k = 1
while k < nstop
  let ts = tck0 + k * tper - 0.8e-9
  stop when time = $&ts
  let k = k + 1
end
let tend = tck0 + nstop * tper

* input of conversion k before the bisection
let k = 0
while k < b0
  let j = k - r0
  if j < 0
    let j = 0
  end
  if j > nramp - 1
    let j = nramp - 1
  end
  let vin[k] = vlo + j * vstep
  let k = k + 1
end

* set the first input and start the record
let half = vin[0] / 2
let mhalf = -half
alter Vdp dc = $&half
alter Vdn dc = $&mhalf
echo "# vd_V code" > samples.txt
echo "# expect $&nramp" >> samples.txt
let bad = 0
tran 5p $&tend 0 50p

* at each stop: read the code of conversion k-3, then set the input of conversion k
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
  * read the code of conversion k-3
  let m = k - 3
  if m >= 0
    let n = length(time) - 1
    let c0 = v(d0)[n]
    let c1 = v(d1)[n]
    let c2 = v(d2)[n]
    let c3 = v(d3)[n]
    * read each bit as 0 or 1: a bridge output may sit a few microvolts off its level
    let cc = (c0 gt 0.5) + 2 * (c1 gt 0.5) + 4 * (c2 gt 0.5) + 8 * (c3 gt 0.5)
    let unk = (abs(c0 - 0.5) lt 0.4) + (abs(c1 - 0.5) lt 0.4) + (abs(c2 - 0.5) lt 0.4) + (abs(c3 - 0.5) lt 0.4)
    if unk > 0
      let cc = -1
    end
    let code[m] = cc
    if m >= r0
      if m < rend
        let vm = vin[m]
        echo "$&vm $&cc" >> samples.txt
      end
    end
    if m >= b0
      * move the bracket of the transition that this step searched
      let kk = 1 + (m - b0) % 15
      let mid = vin[m]
      if cc >= kk
        let hi[kk] = mid
      else
        let lo[kk] = mid
      end
    end
  end
  * brackets from the ramp, once its last code has been read
  if k = b0
    let kk = 1
    while kk < 16
      let j = r0
      let found[kk] = 0
      while j < rend
        if code[j] >= kk
          let found[kk] = 1
          let hi[kk] = vin[j]
          if j > r0
            let lo[kk] = vin[j - 1]
          else
            let lo[kk] = vin[j] - vstep
          end
          break
        end
        let j = j + 1
      end
      let kk = kk + 1
    end
  end
  * input of conversion k in the bisection
  if k >= b0
    if k < nconv
      let kk = 1 + (k - b0) % 15
      if found[kk] > 0.5
        let vin[k] = (lo[kk] + hi[kk]) / 2
      else
        let vin[k] = 0
      end
    end
  end
  if k < nconv
    let half = vin[k] / 2
    let mhalf = -half
    alter Vdp dc = $&half
    alter Vdn dc = $&mhalf
  end
  let k = k + 1
  resume
end

* write the middle of each final bracket
echo "# k vd_V" > transitions.txt
echo "# expect 15" >> transitions.txt
let kk = 1
while kk < 16
  if found[kk] > 0.5
    let tk = (lo[kk] + hi[kk]) / 2
    echo "$&kk $&tk" >> transitions.txt
  end
  let kk = kk + 1
end

* flag a run out of step
if bad > 0
  echo "transient out of step" >> samples.txt
end
if bad > 0
  echo "transient out of step" >> transitions.txt
end
.endc
.end
