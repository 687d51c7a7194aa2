convert: whole converter on transistors, DC inputs at the centres of codes 5, 7, 8 and 10 in both windows
* Two conversions per input, wide window first, then NARROW is raised for the narrow window (one
* settling conversion between). Input centres: vd = (code - 7.5) LSB, LSB 10 mV wide, 5 mV narrow.
* The control block sets each conversion's input at a stop 0.8 ns before its CLK rise and reads the
* encoder's code three stops later (two register stages), then writes samples.txt:
*   narrow vd_V code   (code -1 if a bit was unknown)
* tools/adc_figures.py convert turns it into code_error_max.
.include tb/tadc_env.inc
.param tper=4n tck0=1n ibias=20u narrow=0
.csparam tper={tper}
.csparam tck0={tck0}
.csparam vdd={vdd}

Vdp vdp_s vcm dc 0
Vdn vdn_s vcm dc 0

.control
set num_threads=1
* solver: reltol 1e-3 (accuracy against CPU time, doc/failures.md); rshunt: 10 Gohm from every node to VSS so that
* the operating point converges at slow_cold, where unit nodes behind off switches have no DC path
option reltol=1e-3 trtol=1 rshunt=1e10
save v(d0) v(d1) v(d2) v(d3)
* schedule: window flag and vd (V) of each conversion; conversions 0-1 also span the encoder reset
compose sch_nar values 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1
compose sch_vd values (-0.025) (-0.025) (-0.025) (-0.025) (-0.005) (-0.005) 0.005 0.005 0.025 0.025 (-0.0125) (-0.0125) (-0.0125) (-0.0025) (-0.0025) 0.0025 0.0025 0.0125 0.0125
compose sch_keep values 0 0 1 1 1 1 1 1 1 1 0 1 1 1 1 1 1 1 1
let nconv = length(sch_vd)
let nstop = nconv + 3
let k = 1
while k < nstop
  let ts = tck0 + k * tper - 0.8e-9
  stop when time = $&ts
  let k = k + 1
end
let tend = tck0 + nstop * tper
let half = sch_vd[0] / 2
alter Vdp dc = $&half
let mhalf = -half
alter Vdn dc = $&mhalf
echo "# narrow vd_V code" > samples.txt
echo "# expect 16" >> samples.txt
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
  if k < nconv
    let half = sch_vd[k] / 2
    let mhalf = -half
    alter Vdp dc = $&half
    alter Vdn dc = $&mhalf
    let nv = sch_nar[k] * vdd
    alter Vnar dc = $&nv
  end
  let m = k - 3
  if m >= 0
    if sch_keep[m] > 0.5
      let n = length(time) - 1
      let b0 = v(d0)[n]
      let b1 = v(d1)[n]
      let b2 = v(d2)[n]
      let b3 = v(d3)[n]
      * each bit read as 0 or 1 (a bridge output may sit a few microvolts off its level)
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
if bad > 0
  echo "transient out of step" >> samples.txt
end
.endc
.end
