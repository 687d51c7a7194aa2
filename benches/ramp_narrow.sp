ramp_narrow: narrow window, slow ramp over 1.5 times the window (codes and their order)
* One transient. NARROW is high from the start. Conversions 0-1 span the encoder reset (input at the
* ramp's start); conversions 2..71: ramp from -60 mV to +60 mV in 70 equal steps (1.74 mV, 0.35 narrow
* LSB); the last codes are read three stops later. Record: samples.txt (vd_V code of each ramp
* conversion); tools/adc_figures.py codes makes missing_codes and order_errors.
.include tb/tadc_env.inc
.param tper=4n tck0=1n ibias=20u narrow=1
.csparam tper={tper}
.csparam tck0={tck0}

Vdp vdp_s vcm dc 0
Vdn vdn_s vcm dc 0

.control
set num_threads=1
* solver: reltol 1e-3 (accuracy against CPU time, doc/failures.md); rshunt: 10 Gohm from every node to VSS so that
* the operating point converges at slow_cold, where unit nodes behind off switches have no DC path
option reltol=1e-3 trtol=1 rshunt=1e10
save v(d0) v(d1) v(d2) v(d3)
let nramp = 70
let vlo = -0.060
let vstep = 0.120 / (nramp - 1)
let r0 = 2
let rend = r0 + nramp
let nconv = rend
let nstop = nconv + 3
let vin = vector(nconv) * 0
let k = 1
while k < nstop
  let ts = tck0 + k * tper - 0.8e-9
  stop when time = $&ts
  let k = k + 1
end
let tend = tck0 + nstop * tper
let k = 0
while k < nconv
  let j = k - r0
  if j < 0
    let j = 0
  end
  let vin[k] = vlo + j * vstep
  let k = k + 1
end
let half = vin[0] / 2
let mhalf = -half
alter Vdp dc = $&half
alter Vdn dc = $&mhalf
echo "# vd_V code" > samples.txt
echo "# expect $&nramp" >> samples.txt
let bad = 0
tran 5p $&tend 0 50p
let k = 1
while k < nstop
  * the transient must have stopped exactly here (an interrupted run would put the schedule out of step)
  let n = length(time) - 1
  let tnow = time[n]
  let texp = tck0 + k * tper - 0.8e-9
  if abs(tnow - texp) gt 1e-12
    let bad = 1
    echo "stop $&k reached at $&tnow s, expected $&texp s"
    break
  end
  let m = k - 3
  if m >= r0
    let n = length(time) - 1
    let c0 = v(d0)[n]
    let c1 = v(d1)[n]
    let c2 = v(d2)[n]
    let c3 = v(d3)[n]
    * each bit read as 0 or 1 (a bridge output may sit a few microvolts off its level)
    let cc = (c0 gt 0.5) + 2 * (c1 gt 0.5) + 4 * (c2 gt 0.5) + 8 * (c3 gt 0.5)
    let unk = (abs(c0 - 0.5) lt 0.4) + (abs(c1 - 0.5) lt 0.4) + (abs(c2 - 0.5) lt 0.4) + (abs(c3 - 0.5) lt 0.4)
    if unk > 0
      let cc = -1
    end
    let vm = vin[m]
    echo "$&vm $&cc" >> samples.txt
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
if bad > 0
  echo "transient out of step" >> samples.txt
end
.endc
.end
