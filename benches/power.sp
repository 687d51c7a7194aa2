power: analog power with a -1 dBFS tone
.include tb/tadc_env.inc
.param tper=4n tck0=1n ibias=20u narrow=0
* -1 dBFS tone at fs/10
.param amp={0.891*0.080}
.csparam vdd={vdd}

Vdp vdp_s vcm sin(0 {amp/2} {0.1/tper})
Vdn vdn_s vcm sin(0 {-amp/2} {0.1/tper})

.control
set num_threads=1
* rshunt gives every node 10 Gohm to VSS: unit nodes behind off switches have no DC path, and
* without it the operating point fails at slow_cold.
option reltol=1e-3 trtol=1 rshunt=1e10
save i(VDD)

* average the VDD current over 40 cycles after two start-up cycles
tran 5p 171n 0 50p
meas tran ivdd avg i(VDD) from=9n to=169n
let pw = -ivdd * vdd * 1e3
echo "analog_mw = $&pw"
.endc
.end
