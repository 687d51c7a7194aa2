convert_fast: codes at 500 MS/s, wide window
.include tb/tadc_env.inc
.param tper=2n tck0=1n ibias=20u narrow=0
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
* inputs: two start conversions, then the centre of each code
let b0 = 2
let nconv = b0 + 16
let nstop = nconv + 3
let vin = vector(nconv) * 0
let k = 0
while k < nconv
  let c = k - b0
  if c < 0
    let c = 0
  end
  let vin[k] = (c - 7.5) * 0.010
  let k = k + 1
end

* stop 0.4 ns before each CLK rise
let k = 1
while k < nstop
  let ts = tck0 + k * tper - 0.4e-9
  stop when time = $&ts
  let k = k + 1
end
let tend = tck0 + nstop * tper

* set the first input and start the record
let half = vin[0] / 2
let mhalf = -half
alter Vdp dc = $&half
alter Vdn dc = $&mhalf
echo "# narrow vd_V code" > samples.txt
echo "# expect 16" >> samples.txt
let bad = 0
tran 5p $&tend 0 50p

* at each stop: read the code of conversion k-3, set the next input
let k = 1
while k < nstop
  * check that the transient stopped exactly here: an interrupted run puts the schedule out of step
  let n = length(time) - 1
  let tnow = time[n]
  let texp = tck0 + k * tper - 0.4e-9
  if abs(tnow - texp) gt 1e-12
    let bad = 1
    echo "stop $&k reached at $&tnow s, expected $&texp s"
    break
  end
  * read the code of conversion k-3
  let m = k - 3
  if m >= b0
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
    let vm = vin[m]
    echo "0 $&vm $&cc" >> samples.txt
  end
  * set the input of conversion k
  if k < nconv
    let half = vin[k] / 2
    let mhalf = -half
    alter Vdp dc = $&half
    alter Vdn dc = $&mhalf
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
