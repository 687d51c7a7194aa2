cpu_cycles: ten free-running conversions of the whole converter at vd = +5 mV (CPU time per conversion)
* Same bench environment, solver options and saved nodes as the converter benches; no stops.
.include ../tb/tadc_env.inc
.param tper=4n tck0=1n ibias=20u narrow=0
Vdp vdp_s vcm dc 2.5m
Vdn vdn_s vcm dc -2.5m
.control
set num_threads=1
* solver: reltol 1e-3 (accuracy against CPU time, doc/failures.md); rshunt: 10 Gohm from every node to VSS so that
* the operating point converges at slow_cold, where unit nodes behind off switches have no DC path
option reltol=1e-3 trtol=1 rshunt=1e10
save v(d0) v(d1) v(d2) v(d3)
tran 5p 41n 0 50p
.endc
.end
