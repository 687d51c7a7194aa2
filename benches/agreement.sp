agreement: the wide transitions around the model's
.include tb/tadc_env.inc
.param tper=4n tck0=1n ibias=20u narrow=0
.csparam tper={tper}
.csparam tck0={tck0}
.param mt1=0 mt2=0 mt3=0 mt4=0 mt5=0 mt6=0 mt7=0 mt8=0 mt9=0 mt10=0 mt11=0 mt12=0 mt13=0 mt14=0 mt15=0
.csparam mt1={mt1}
.csparam mt2={mt2}
.csparam mt3={mt3}
.csparam mt4={mt4}
.csparam mt5={mt5}
.csparam mt6={mt6}
.csparam mt7={mt7}
.csparam mt8={mt8}
.csparam mt9={mt9}
.csparam mt10={mt10}
.csparam mt11={mt11}
.csparam mt12={mt12}
.csparam mt13={mt13}
.csparam mt14={mt14}
.csparam mt15={mt15}

Vdp vdp_s vcm dc 0
Vdn vdn_s vcm dc 0

.control
set num_threads=1
* solver as in the ramp benches (rshunt for the operating point at the cold corners)
option reltol=1e-3 trtol=1 rshunt=1e10
save v(d0) v(d1) v(d2) v(d3)

* brackets around the model's transitions
let mt = vector(16) * 0
let mt[1] = mt1
let mt[2] = mt2
let mt[3] = mt3
let mt[4] = mt4
let mt[5] = mt5
let mt[6] = mt6
let mt[7] = mt7
let mt[8] = mt8
let mt[9] = mt9
let mt[10] = mt10
let mt[11] = mt11
let mt[12] = mt12
let mt[13] = mt13
let mt[14] = mt14
let mt[15] = mt15
let lsb = 0.010
let lo = mt - 0.75 * lsb
let hi = mt + 0.75 * lsb
let movlo = vector(16) * 0
let movhi = vector(16) * 0

* conversions: 0-1 span the encoder reset, then 15 searches of 4 steps taking turns
let b0 = 2
let nsteps = 4
let nconv = b0 + 15 * nsteps
let nstop = nconv + 3
let vin = vector(nconv) * 0 + mt[1]
let k = 1
while k < nstop
  let ts = tck0 + k * tper - 0.8e-9
  stop when time = $&ts
  let k = k + 1
end
let tend = tck0 + nstop * tper
let half = vin[0] / 2
let mhalf = -half
alter Vdp dc = $&half
alter Vdn dc = $&mhalf
let bad = 0
tran 5p $&tend 0 50p

let k = 1
while k < nstop
  * check that the transient stopped where the schedule says
  let n = length(time) - 1
  let tnow = time[n]
  let texp = tck0 + k * tper - 0.8e-9
  if abs(tnow - texp) gt 1e-12
    let bad = 1
    echo "stop $&k reached at $&tnow s, expected $&texp s"
    break
  end

  * read the code of conversion k-3 and move its search's bracket
  let m = k - 3
  if m >= b0
    let c0 = v(d0)[n]
    let c1 = v(d1)[n]
    let c2 = v(d2)[n]
    let c3 = v(d3)[n]
    let cc = (c0 gt 0.5) + 2 * (c1 gt 0.5) + 4 * (c2 gt 0.5) + 8 * (c3 gt 0.5)
    let unk = (abs(c0 - 0.5) lt 0.4) + (abs(c1 - 0.5) lt 0.4) + (abs(c2 - 0.5) lt 0.4) + (abs(c3 - 0.5) lt 0.4)
    if unk > 0
      let bad = 1
      echo "unknown code bit in conversion $&m"
    end
    let kk = 1 + (m - b0) % 15
    let mid = vin[m]
    if cc >= kk
      let hi[kk] = mid
      let movhi[kk] = 1
    else
      let lo[kk] = mid
      let movlo[kk] = 1
    end
  end

  * set the input of conversion k
  if k < nconv
    if k >= b0
      let kk = 1 + (k - b0) % 15
      let vin[k] = (lo[kk] + hi[kk]) / 2
    end
    let half = vin[k] / 2
    let mhalf = -half
    alter Vdp dc = $&half
    alter Vdn dc = $&mhalf
  end
  let k = k + 1
  resume
end

* write the transitions; a search that never moved one end left its bracket
echo "# k vd_V moved_lo moved_hi" > transitions.txt
echo "# expect 15" >> transitions.txt
let kk = 1
while kk < 16
  let tk = (lo[kk] + hi[kk]) / 2
  let ml = movlo[kk]
  let mh = movhi[kk]
  echo "$&kk $&tk $&ml $&mh" >> transitions.txt
  let kk = kk + 1
end
if bad > 0
  echo "transient out of step or unknown code" >> transitions.txt
end
.endc
.end
