offset: mid-scale offset of the whole converter (wide window), one mismatch sample per run
* The 7-to-8 code transition is where arbiter 8 flips (arbiters 1-7 read 1 and 9-15 read 0 there,
* so the encoder's majority leaves T8 as it is): its output T8 is read directly at the stop 0.3 ns
* before the next CLK rise (the sense amplifier has decided by then), so one bisection step costs
* one conversion. Three conversions at vd = 0 start the circuit (reset, first
* edges); eight steps then halve the bracket -40..+40 mV to 0.31 mV. A search that never moved one
* end of its bracket writes no record, so the figure fails. Record: transitions.txt (k vd_V, k = 8);
* tools/adc_figures.py offset prints midscale_mv. signoff sets the mismatch seed of each run.
.include tb/tadc_env.inc
.param tper=4n tck0=1n ibias=20u narrow=0
.csparam tper={tper}
.csparam tck0={tck0}
.csparam vdd={vdd}

Vdp vdp_s vcm dc 0
Vdn vdn_s vcm dc 0

.control
set num_threads=1
* solver: reltol 1e-3 (accuracy against CPU time, doc/failures.md); rshunt: 1 Gohm from every node to VSS so that
* unit nodes behind off switches have a DC path; 1 Gohm, not the 10 of the corner benches: with 10 two
* mismatch samples found no operating point (doc/failures.md); this bench runs at typical only
option reltol=1e-3 trtol=1 rshunt=1e9
save v(t8)
let lo = -0.040
let hi = 0.040
let movlo = 0
let movhi = 0
let b0 = 3
let nsteps = 8
let nconv = b0 + nsteps
let vin = vector(nconv) * 0
let k = 1
while k < nconv + 1
  let ts = tck0 + k * tper - 0.3e-9
  stop when time = $&ts
  let k = k + 1
end
let tend = tck0 + (nconv + 1) * tper
alter Vdp dc = 0
alter Vdn dc = 0
let bad = 0
tran 5p $&tend 0 50p
let k = 1
while k < nconv + 1
  * the transient must have stopped exactly here (an interrupted run would put the schedule out of step)
  let n = length(time) - 1
  let tnow = time[n]
  let texp = tck0 + k * tper - 0.3e-9
  if abs(tnow - texp) gt 1e-12
    let bad = 1
    echo "stop $&k reached at $&tnow s, expected $&texp s"
    break
  end
  * T8 of conversion k-1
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
echo "# k vd_V" > transitions.txt
echo "# expect 1" >> transitions.txt
if movlo * movhi > 0.5
  let tk = (lo + hi) / 2
  echo "8 $&tk" >> transitions.txt
end
if bad > 0
  echo "transient out of step" >> transitions.txt
end
.endc
.end
