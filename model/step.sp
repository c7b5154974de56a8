* Cupvane loop model: phase step on REF, started in lock, with pi_filter alone through d_cosim
* Run it in a folder that holds params.inc, step.inc, loop_analog.inc, ring.osdi and logic_cosim.vvp
* (model/loop_model.py prepares one). step.inc holds the run's settings and its fixed codes (band, SEL,
* TRIM, FI preset p11..p0, gear), REF's delay source refdelay with the step, and the noise source fnoise.
.include params.inc
.include run.inc
.include loop_analog.inc

* fixed controls
Ven en 0 {vdd}
Vfbyp fbyp 0 0
Vcal cal 0 0
Vdivrstn div_rstn 0 pwl(0 0 1n 0 1.02n {vdd})
.ic v(bias)=1 v(vref)={vtap_band} v(vreg)={vtap_band}

* pi_filter
Vhigh high 0 {vdd}
Vlow low 0 0
Vrst rst 0 pwl(0 0 {t_release} 0 {t_release + 20p} {vdd})
Ain [rst gear high p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p0]
+ [d_rst d_gear d_ns d_p11 d_p10 d_p9 d_p8 d_p7 d_p6 d_p5 d_p4 d_p3 d_p2 d_p1 d_p0] control_bridge
.model control_bridge adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
Alogic [d_clk d_rst d_dec d_gear d_ns d_p11 d_p10 d_p9 d_p8 d_p7 d_p6 d_p5 d_p4 d_p3 d_p2 d_p1 d_p0]
+ [d_fi11 d_fi10 d_fi9 d_fi8 d_fi7 d_fi6 d_fi5 d_fi4 d_fi3 d_fi2 d_fi1 d_fi0 d_fp2 d_fp1 d_fp0
+ d_nsu3 d_nsu2 d_nsu1 d_nsu0 d_nsd3 d_nsd2 d_nsd1 d_nsd0] filter
.model filter d_cosim simulation="ivlng" delay=1e-12 sim_args=["logic_cosim.vvp"]
Aout [d_fi11 d_fi10 d_fi9 d_fi8 d_fi7 d_fi6 d_fi5 d_fi4 d_fi3 d_fi2 d_fi1 d_fi0 d_fp2 d_fp1 d_fp0
+ d_nsu3 d_nsu2 d_nsu1 d_nsu0 d_nsd3 d_nsd2 d_nsd1 d_nsd0]
+ [fi11 fi10 fi9 fi8 fi7 fi6 fi5 fi4 fi3 fi2 fi1 fi0 fp2 fp1 fp0 nsu3 nsu2 nsu1 nsu0 nsd3 nsd2 nsd1 nsd0] out_bridge
.model out_bridge dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p

.tran 5p {t_stop} 0 {max_step} uic
.control
pre_osdi ring.osdi
run
let reached = time[length(time)-1]
print reached
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata step_model.txt v(held) v(te) v(ficode) v(fpcode) v(fdco) v(vs2) v(ref)
rusage all
.endc
.end
