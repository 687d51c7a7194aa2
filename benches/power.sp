power: analog power of the whole converter at 250 MS/s with a -1 dBFS tone near fs/10 (wide window)
* The input is a sine of 0.891 x 80 mV differential at 25 MHz (fs/10) through the 1 kohm source
* resistances; the average VDD current (all analog blocks and the bench's IBIAS, which flows from VDD)
* over 40 converting cycles after two start-up cycles gives analog_mw = VDD x I_avg. The VREF source
* feeds only the stack replica's divider (about 4 uA at 0.7 V, 3 uW, not from VDD) and is not counted.
.include tb/tadc_env.inc
.param tper=4n tck0=1n ibias=20u narrow=0
.param amp={0.891*0.080}
.csparam vdd={vdd}

Vdp vdp_s vcm sin(0 {amp/2} {0.1/tper})
Vdn vdn_s vcm sin(0 {-amp/2} {0.1/tper})

.control
set num_threads=1
* solver: reltol 1e-3 (accuracy against CPU time, doc/failures.md); rshunt: 10 Gohm from every node to VSS so that
* the operating point converges at slow_cold, where unit nodes behind off switches have no DC path
option reltol=1e-3 trtol=1 rshunt=1e10
save i(VDD)
tran 5p 171n 0 50p
meas tran ivdd avg i(VDD) from=9n to=169n
let pw = -ivdd * vdd * 1e3
echo "analog_mw = $&pw"
.endc
.end
