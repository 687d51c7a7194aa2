* Bench environment of the whole converter (included by the converter benches).
*
* Every signal reaches the IP through a real source impedance with real edges: the supply through
* 0.5 ohm, the clock through 50 ohm with 50 ps edges, VREF through 100 ohm, each input through
* 1 kohm (the sensing network's output resistance), NARROW through 1 kohm, IBIAS from a current
* source with 10 Mohm in parallel. The encoder (rtl/encoder.sv) runs through d_cosim from the
* Verilator library that `make cosim` builds; each bridge has an explicit 10 ps delay.
*
* Parameters the deck sets: tper (clock period), tck0 (first CLK rise), ibias, narrow (0 or 1,
* initial value of the NARROW pin). A deck may also set clk_duty (high time over period, 50 % points)
* and clk_edge (0-100 % edge time of the clock source) after its .include of this file (the last
* .param wins); both default to the values below. Inputs: the deck drives nodes vdp_s and vdn_s, the
* differential halves above the common mode vcm (VINP = vcm + v(vdp_s,vcm) ...) with sources named
* Vdp and Vdn: `Vdp vdp_s vcm dc 0` style sources that its control block alters.
.include ../../cells/tadc.sp

* (the deck sets .param tper, tck0, ibias and narrow)

* clock defaults: 50 % duty, 50 ps edges
.param clk_duty=0.5 clk_edge=50p

VDD   vdd_s 0 {vdd}
Rvdd  vdd_s vdd 0.5
Vclk  clk_s 0 pulse(0 {vdd} {tck0-clk_edge/2} {clk_edge} {clk_edge} {tper*clk_duty-clk_edge} {tper})
Rclk  clk_s clk 50
Vref  vref_s 0 {vref}
Rref  vref_s vref 100
Vcm   vcm 0 {vref}
Rinp  vdp_s vinp 1k
Rinn  vdn_s vinn 1k
Ibias vdd ibias {ibias}
Ribias vdd ibias 10Meg
Vnar  nar_s 0 {narrow*vdd}
Rnar  nar_s narrow 1k
* encoder reset: rst_n low over the first two CLK rises
Vrst  rst 0 pwl(0 0 {tck0+1.5*tper} 0 {tck0+1.5*tper+50p} {vdd})

Xdut clk vinp vinn vref ibias narrow t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd 0 tadc

* encoder: one input vector {rst_n, clk, t[14:0]} (first port = most significant bit), one output d[3:0]
aenc_in [rst clk t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1]
+ [drst dclk dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1] enc_in
.model enc_in adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=10p fall_delay=10p)
aenc [drst dclk dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1] [dd3 dd2 dd1 dd0] encoder
.model encoder d_cosim simulation="$ROOT/build/cosim/encoder.so" delay=10p
aenc_out [dd3 dd2 dd1 dd0] [d3 d2 d1 d0] enc_out
.model enc_out dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)
