cpu_cycles: ten free-running conversions of the whole converter
.include ../tb/tadc_env.inc
.param tper=4n tck0=1n ibias=20u narrow=0
Vdp vdp_s vcm dc 2.5m
Vdn vdn_s vcm dc -2.5m
.control
set num_threads=1
* rshunt gives every node 10 Gohm to VSS: unit nodes behind off switches have no DC path, and
* without it the operating point fails at slow_cold.
option reltol=1e-3 trtol=1 rshunt=1e10
save v(d0) v(d1) v(d2) v(d3)
tran 5p 41n 0 50p
.endc
.end
