* ctrl_cosim check: reset state and soft start of cupvane_ctrl through d_cosim
.param vdd=0.7

* stimulus
vclk clkref 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
vcnt clkcnt 0 pulse(0 {vdd} 0.3n 20p 20p 0.18n 0.4n)
vrst rstn 0 pwl(0 0 20n 0 20.02n {vdd})
vlow low 0 0

* input bridges
abin [clkref clkcnt rstn low low low low low low low low low low low low low low]
+ [dref dcnt drstn ddec dwe da3 da2 da1 da0 dw7 dw6 dw5 dw4 dw3 dw2 dw1 dw0] adcin
.model adcin adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12

* logic
actrl [dref dcnt drstn ddec dwe da3 da2 da1 da0 dw7 dw6 dw5 dw4 dw3 dw2 dw1 dw0]
+ [en band3 band2 band1 band0 fbyp fi11 fi10 fi9 fi8 fi7 fi6 fi5 fi4 fi3 fi2 fi1 fi0 fp2 fp1 fp0
+ nsu3 nsu2 nsu1 nsu0 nsd3 nsd2 nsd1 nsd0 trim6 trim5 trim4 trim3 trim2 trim1 trim0 cal sel1 sel0
+ divrstn locked calfail rd7 rd6 rd5 rd4 rd3 rd2 rd1 rd0]
+ ctrl
.model ctrl d_cosim simulation="ivlng" delay=1e-12 sim_args=["build/rtl/ctrl_cosim.vvp"]

.control
set numdgt=15
tran 10p 540n
let reached = time[length(time) - 1]
print reached
eprint en band3 band2 band1 band0 fbyp fi11 fi10 fi9 fi8 fi7 fi6 fi5 fi4 fi3 fi2 fi1 fi0 fp2 fp1 fp0 nsu3 nsu2 nsu1 nsu0 nsd3 nsd2 nsd1 nsd0 trim6 trim5 trim4 trim3 trim2 trim1 trim0 cal sel1 sel0 divrstn locked calfail rd7 rd6 rd5 rd4 rd3 rd2 rd1 rd0
.endc
.end
