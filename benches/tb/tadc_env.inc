* converter bench environment
.include ../../cells/tadc.sp

* (the deck sets .param tper, tck0, ibias and narrow)

* clock defaults: 50 % duty, 50 ps edges
* A deck may set clk_duty and clk_edge again after this include: the last .param wins.
.param clk_duty=0.5 clk_edge=50p

* sources behind their real impedances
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

* encoder through d_cosim: input vector {rst_n, clk, t[14:0]}, most significant bit first
aenc_in [rst clk t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1]
+ [drst dclk dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1] enc_in
.model enc_in adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=10p fall_delay=10p)
aenc [drst dclk dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1] [dd3 dd2 dd1 dd0] encoder
.model encoder d_cosim simulation="$ROOT/build/cosim/encoder.so" delay=10p
aenc_out [dd3 dd2 dd1 dd0] [d3 d2 d1 d0] enc_out
.model enc_out dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)
