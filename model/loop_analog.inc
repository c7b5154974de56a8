* Cupvane loop model: regulator, ring, dividers and detector as behavioural blocks
* The including deck sets the parameters (params.inc), REF's first rising edge t_first, and drives the
* control bits en band3..0 fbyp fi11..0 fp2..0 nsu3..0 nsd3..0 trim6..0 cal sel1 sel0 div_rstn as
* analog levels. It gets back d_clk (CLKREF), d_count (div2's output) and d_dec (the decision).

* codes
Bband bandcode 0 V = (8*v(band3) + 4*v(band2) + 2*v(band1) + v(band0)) / {vdd}
Bfi ficode 0 V = (2048*v(fi11) + 1024*v(fi10) + 512*v(fi9) + 256*v(fi8) + 128*v(fi7) + 64*v(fi6)
+ + 32*v(fi5) + 16*v(fi4) + 8*v(fi3) + 4*v(fi2) + 2*v(fi1) + v(fi0)) / {vdd}
Bfp fpcode 0 V = (4*v(fp2) + 2*v(fp1) + v(fp0)) / {vdd}
Btrim trimcode 0 V = (64*v(trim6) + 32*v(trim5) + 16*v(trim4) + 8*v(trim3) + 4*v(trim2) + 2*v(trim1)
+ + v(trim0)) / {vdd}
Bns nscode 0 V = (8*(v(nsu3) - v(nsd3)) + 4*(v(nsu2) - v(nsd2)) + 2*(v(nsu1) - v(nsd1)) + v(nsu0) - v(nsd0)) / {vdd}
Bn nratio 0 V = 16 + 2*(2*v(sel1) + v(sel0)) / {vdd}

* bias and references
* The bias comes up with one time constant after EN, VREF follows the selected tap through the
* ladder's filter, and VREG follows VREF through the regulator's own time constant.
Cbias bias 0 1p
Bbias 0 bias I = 1p * (v(en) / {vdd} - v(bias)) / {tau_bias}
Btap tap 0 V = v(bias) * pwl(v(bandcode), 0, {vtap0}, 1, {vtap1}, 2, {vtap2}, 3, {vtap3}, 4, {vtap4},
+ 5, {vtap5}, 6, {vtap6}, 7, {vtap7}, 8, {vtap8}, 9, {vtap9}, 10, {vtap10}, 11, {vtap11}, 12, {vtap12},
+ 13, {vtap13}, 14, {vtap14}, 15, {vtap15})
Cvref vref 0 1p
Bvref 0 vref I = 1p * (v(tap) - v(vref)) * (v(fbyp) / ({vdd} * {tau_fast}) + (1 - v(fbyp) / {vdd}) / {tau_filter})
Cvreg vreg 0 1p
Bvreg 0 vreg I = 1p * (v(vref) * v(en) / {vdd} - v(vreg)) / {tau_reg}

* ring
* f = F(VREG) + K_FI (FI - FI_mid) + K_FP FP, in GHz, with F read at FI_mid and FP 0. V(fnoise) adds
* the optional frequency noise.
Bfreq fdco 0 V = pwl(v(vreg), {vr0}, 0, {vr1}, {fr1}, {vr2}, {fr2}, {vr3}, {fr3}, {vr4}, {fr4}, {vr5}, {fr5})
+ + {k_fi} * (v(ficode) - 2048) + {k_fp} * v(fpcode) + v(fnoise)
Bdelay divdelay 0 V = pwl(v(nratio), 16, {div_delay16}, 18, {div_delay18}, 20, {div_delay20})
Nring fdco nratio div_rstn refdelay divdelay div half te ring_model
.model ring_model ring_loop gain=1e9 f_ref={f_ref} ref_phase={ref_phase} vdd={vdd}

* detector
* te is sampled after DIV's edge, VS1 takes the window charge with the DAC step, shares with VS2, and
* the comparator decides at REF's falling edge. The phases below only order these steps.
* Note that a brace expression inside a B-source expression is pasted in as text with each parameter in
* parentheses, so {a * b} in a divisor loses its grouping. Only single parameters are braced there.
Vsample sample 0 pulse(0 1 {t_first + 0.25n} 10p 10p 0.2n {1 / f_ref})
Vform form 0 pulse(0 1 {t_first + 0.5n} 10p 10p 0.2n {1 / f_ref})
Vshare share 0 pulse(0 1 {t_first + 0.8n} 10p 10p 0.45n {1 / f_ref})
Vcompare compare 0 pulse(0 {vdd} {t_first + 2n} 20p 20p 1.98n {1 / f_ref})
Cheld held 0 1p
Bheld 0 held I = 1p * v(sample) * (v(te) - v(held)) / 10p
Bwindow window 0 V = min(max((1 - v(cal) / {vdd}) * v(held) + {t_mid}, 0), {t_top})
Btarget target 0 V = {v_zero} + {k_spd} * (v(window) - {t_mid}) + {trim_lsb} * (v(trimcode) - 64)
+ + {v_fb} / {ns_code} * v(nscode)
Cvs1 vs1 0 {(1 - alpha) * 1p}
Bvs1 0 vs1 I = 1p * v(form) * (v(target) - v(vs1)) / 10p
Cvs2 vs2 0 {alpha * 1p}
* VS2 starts at the comparator's threshold, so that a run started at its lock point stays there.
.ic v(vs2)={vdd / 2 + offset}
Bshare vs1 vs2 I = 1p * v(share) * (v(vs1) - v(vs2)) / 10p
Bcompare above 0 V = v(vs2) - ({vdd} / 2 + {offset})
Aabove [above] [d_above] above_bridge
.model above_bridge adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
Aclocks [ref compare half] [d_clk d_compare d_count] clock_bridge
.model clock_bridge adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
Alatch d_above d_compare d_zero d_zero d_dec d_decn latch
Azero d_zero zero
.model zero d_pulldown
.model latch d_dff clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p

* REF
Vref ref 0 pulse(0 {vdd} {t_first} 20p 20p 1.98n {1 / f_ref})
