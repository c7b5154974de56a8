* logic_cosim check: filter codes and output latency through d_cosim
.param vdd=0.7

* stimulus
vhi hi 0 {vdd}
vclk clk 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
vrst rstn 0 pwl(0 0 20n 0 20.02n {vdd})
vdec dec 0 pulse(0 {vdd} 3n 20p 20p 7.98n 12n)

* gear and ns_en apart, both gears with shaping off, changes a nanosecond after CLKREF
vgear gear 0 pwl(0 {vdd} 98n {vdd} 98.02n 0 218n 0 218.02n {vdd})
vnsen nsen 0 pwl(0 {vdd} 58n {vdd} 58.02n 0 138n 0 138.02n {vdd} 178n {vdd} 178.02n 0 258n 0 258.02n {vdd})

* input bridges
abin [clk rstn dec gear nsen hi 0 0 0 0 hi hi 0 0 hi 0 0]
+ [dclk drstn ddec dgear dnsen p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p0] adcin
.model adcin adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12

* filter
adut [dclk drstn ddec dgear dnsen p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p0]
+ [fi11 fi10 fi9 fi8 fi7 fi6 fi5 fi4 fi3 fi2 fi1 fi0 fp2 fp1 fp0 nsu3 nsu2 nsu1 nsu0 nsd3 nsd2 nsd1 nsd0]
+ logic
.model logic d_cosim simulation="ivlng" delay=1e-12 sim_args=["build/rtl/logic_cosim.vvp"]

* output bridges
aout [fi0 fp0 nsd3] [afi0 afp0 ansd3] dacout
.model dacout dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p

.control
set numdgt=15
tran 5p 280n
let reached = time[length(time) - 1]
print reached
eprint fi11 fi10 fi9 fi8 fi7 fi6 fi5 fi4 fi3 fi2 fi1 fi0 fp2 fp1 fp0 nsu3 nsu2 nsu1 nsu0 nsd3 nsd2 nsd1 nsd0

* filter outputs
meas tran fp0_rise when v(afp0)=0.35 rise=1
meas tran nsd3_rise when v(ansd3)=0.35 rise=1
meas tran fi0_rise when v(afi0)=0.35 rise=1
print fp0_rise nsd3_rise fi0_rise
.endc
.end
