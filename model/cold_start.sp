* Cupvane loop model: cold start from reset to lock with cupvane_ctrl through d_cosim
* Run it in a folder that holds params.inc, run.inc, loop_analog.inc, ring.osdi and ctrl_cosim.vvp
* (model/loop_model.py prepares one). run.inc sets t_first, ref_phase, the reset release t_release, the
* N register write (reg_time, reg_addr_code, reg_value), t_stop, max_step and the noise source fnoise.
.include params.inc
.include run.inc
.include loop_analog.inc

* reset and the N register write
Vrst rst 0 pwl(0 0 {t_release} 0 {t_release + 20p} {vdd})
Vwe we 0 pwl(0 0 {reg_time} 0 {reg_time + 20p} {vdd} {reg_time + 1 / f_ref} {vdd} {reg_time + 1 / f_ref + 20p} 0)
Baddr3 addr3 0 V = {vdd * (floor(reg_addr_code / 8) - 2 * floor(reg_addr_code / 16))}
Baddr2 addr2 0 V = {vdd * (floor(reg_addr_code / 4) - 2 * floor(reg_addr_code / 8))}
Baddr1 addr1 0 V = {vdd * (floor(reg_addr_code / 2) - 2 * floor(reg_addr_code / 4))}
Baddr0 addr0 0 V = {vdd * (reg_addr_code - 2 * floor(reg_addr_code / 2))}
Bdata7 data7 0 V = {vdd * (floor(reg_value / 128) - 2 * floor(reg_value / 256))}
Bdata6 data6 0 V = {vdd * (floor(reg_value / 64) - 2 * floor(reg_value / 128))}
Bdata5 data5 0 V = {vdd * (floor(reg_value / 32) - 2 * floor(reg_value / 64))}
Bdata4 data4 0 V = {vdd * (floor(reg_value / 16) - 2 * floor(reg_value / 32))}
Bdata3 data3 0 V = {vdd * (floor(reg_value / 8) - 2 * floor(reg_value / 16))}
Bdata2 data2 0 V = {vdd * (floor(reg_value / 4) - 2 * floor(reg_value / 8))}
Bdata1 data1 0 V = {vdd * (floor(reg_value / 2) - 2 * floor(reg_value / 4))}
Bdata0 data0 0 V = {vdd * (reg_value - 2 * floor(reg_value / 2))}
Aregs [rst we addr3 addr2 addr1 addr0 data7 data6 data5 data4 data3 data2 data1 data0]
+ [d_rst d_we d_addr3 d_addr2 d_addr1 d_addr0 d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0]
+ register_bridge
.model register_bridge adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p

* cupvane_ctrl
Actrl [d_clk d_count d_rst d_dec d_we d_addr3 d_addr2 d_addr1 d_addr0
+ d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0]
+ [d_en d_band3 d_band2 d_band1 d_band0 d_fbyp
+ d_fi11 d_fi10 d_fi9 d_fi8 d_fi7 d_fi6 d_fi5 d_fi4 d_fi3 d_fi2 d_fi1 d_fi0 d_fp2 d_fp1 d_fp0
+ d_nsu3 d_nsu2 d_nsu1 d_nsu0 d_nsd3 d_nsd2 d_nsd1 d_nsd0
+ d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_cal d_sel1 d_sel0 d_div_rstn d_locked d_cal_fail
+ d_rdata7 d_rdata6 d_rdata5 d_rdata4 d_rdata3 d_rdata2 d_rdata1 d_rdata0]
+ ctrl
.model ctrl d_cosim simulation="ivlng" delay=1e-12 sim_args=["ctrl_cosim.vvp"]
Aout [d_en d_band3 d_band2 d_band1 d_band0 d_fbyp
+ d_fi11 d_fi10 d_fi9 d_fi8 d_fi7 d_fi6 d_fi5 d_fi4 d_fi3 d_fi2 d_fi1 d_fi0 d_fp2 d_fp1 d_fp0
+ d_nsu3 d_nsu2 d_nsu1 d_nsu0 d_nsd3 d_nsd2 d_nsd1 d_nsd0
+ d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_cal d_sel1 d_sel0 d_div_rstn d_locked d_cal_fail]
+ [en band3 band2 band1 band0 fbyp fi11 fi10 fi9 fi8 fi7 fi6 fi5 fi4 fi3 fi2 fi1 fi0 fp2 fp1 fp0
+ nsu3 nsu2 nsu1 nsu0 nsd3 nsd2 nsd1 nsd0 trim6 trim5 trim4 trim3 trim2 trim1 trim0 cal sel1 sel0 div_rstn
+ locked cal_fail] out_bridge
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
wrdata cold_start.txt v(held) v(vreg) v(vref) v(fdco) v(bandcode) v(ficode) v(fpcode) v(trimcode) v(en) v(fbyp)
+ v(cal) v(div_rstn) v(locked) v(cal_fail) v(nratio)
rusage all
.endc
.end
