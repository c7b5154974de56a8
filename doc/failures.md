# Design failures

Each entry says what was seen, its cause and its fix. Figures are from transistor schematics unless an
entry says model.

## Loop and simulation

### Proportional path dragged the loop at every gear change

Seen: in the behavioural loop (model), the loop drifted about 1 ps a cycle for over 100 cycles after the
acquisition gear ended, and a preset 2 MHz off never locked within 300 cycles.

Cause: the proportional section drove FP with kp for a late DIV and with 0 otherwise, so its mean (kp/2)
shifted the frequency whenever kp changed with the gear, and the 1x integrator (10 kHz a cycle) had to
absorb it.

Fix: FP switches between a fast and a slow code with the same mean in both gears (4 and 3 at 1x, 7 and 0
in acquisition). The presets are measured at FP = 4, half an FP step above that mean.

### Acquisition gear oscillated

Seen: with an acquisition integrator step of one FI LSB a cycle, the behavioural loop swung by +-90 ps
for over 100 cycles.

Cause: outside +-2 ps the detector is a bang-bang detector, and VS2 lags the window by about five cycles
(alpha = 0.8). A fast integrator then overshoots on every crossing.

Fix: the acquisition integrator steps 16/64 LSB a cycle and the FP step was raised to about 0.7 MHz (two
29 nm fins a step), so the acquisition proportional step is about +-2.5 MHz. A discrete-time sweep of
preset errors to +-3 MHz and start errors to 100 ps then locked every case.

### d_cosim lost edges of an oscillator timed inside Icarus

Seen: with the behavioural DCO and divider in the same Icarus run as the filter, through d_cosim, REF and
DIV edges were missing from the analog waveforms every few tens of cycles, while the same Verilog run
standalone was correct.

Cause: not pinned down. Events that Icarus times by itself, while ngspice steps and sometimes rejects
steps, were lost or misplaced. Outputs that answer an input edge (the filter's codes after CLKREF) were
always right.

Fix: the settling run's oscillator is an analog quadrature oscillator in ngspice whose frequency follows
the filter's codes, and the filter alone runs in d_cosim. The all-behavioural loop runs in Icarus alone.

### Tighter reltol broke operating points

Seen: with reltol = 1e-4 the operating points of pulsegen and cdac failed, and they converged at the
default.

Cause: the model's currents are not smooth enough for that tolerance.

Fix: the default reltol, with abstol = 1e-11.

### NaN iterates in every block at steps above 1 to 2 ps

Seen: transients of pulsegen, the detector core, the dividers, the LDO with the ring, and even two
minimum inverters stopped with "Timestep too small" at edges, whatever ngspice option was tried.

Cause: the kit's BSIM-CMG source has no `$limit`, so ngspice applies no voltage limiting. On nets with
only 0.15 fF of wire, the first Newton iterate after an edge lands volts off the rails, where the model
returns NaN, and every retry starts from that NaN.

Fix: the command benches load a build of the kit's source with `fetlim` on the gate and body voltages
(`model/bsimcmg/limiting.patch`). `make osdi-check` shows it gives the kit build's currents.

### Ring runs could not start from an operating point

Seen: the operating point with the ring on the regulator failed, and from the point with the ring at its
trip point VREG rose 15 mV when the ring started and needed 400 ns to settle.

Cause: the ring draws 5 mA at its trip point and 4 mA running, and the regulator's integrator settles
with a time constant of about 130 ns.

Fix: ring runs start from the operating point of the supply blocks with a resistor drawing the running
ring's current, and the frequency is taken at that point's VREG along the measured f-VREG line.

### Supply operating point failed at some temperatures

Seen: the operating point of bias, ladder and LDO failed at -40 C and -20 C and converged at -39 C and
-30 C. With an ideal current sink standing in for the ring it also failed at -40 C.

Cause: not found beyond the model's numerics. An ideal sink forces its current even when VREG collapses.

Fix: a resistor stands in for the ring, and a failed point is solved a few kelvin away and settled by a
40 ns transient at the corner's temperature.

The cause was later found in bias. See "Second supply state at -40 C".

### Band windows too short for the low bands

Seen: the band bench read 0 GHz for band 0 at -40 C, although the ring ran at 2.3 GHz.

Cause: a 1 ns window held fewer than the three edges the measurement asked for.

Fix: 1.5 ns windows and at least two edges.

### Trim step read at a fixed time

Seen: the loop bench read a trim step of 1.3 mV at ss_125c and 2.2 mV at ff_m40c, against about 5.8 mV at tt.

Cause: VS1 was sampled 0.6 ns after REF rose. At ss that is before DVC, and at ff it is after SHR has started sharing.

Fix: VS1 is read 20 ps before the SHR edge that the run itself shows.

### Detector decks loaded IBCHG twice

Seen: VS1 charged to a different level in every early cycle of the trim run.

Cause: the supply blocks' stand-in chgsrc stayed in the detector deck beside the detector's own chgsrc, so the two mirrors shared IBCHG.

Fix: detector decks hold bias alone, with resistors for the ladder and regulator inputs.

### Proportional gain read from a single FP code step

Seen: the FP gain came out negative at ff_m40c and varied by 40% between runs at tt.

Cause: two separate ring runs differ by about 1 MHz in their reading, as much as a 4-code FP step.

Fix: the FP step from 0 to 7 is made inside one run, and the preset comes from a line through every FP = 4 run of the band.

### Cold supply states not settled

Seen: after the refladder change the band bench read an overlap of 3.60% at ff_m40c, -40 C, and the hold bench read VREG 6.5 mV below VREF for band 8 at tt, -40 C. With the states settled, the same band bench reads 6.58% at ff -40 C (transistors).

Cause: where the operating point fails (-40 C at every corner), the state was solved a few kelvin off and settled for only 40 ns, while the regulator's tail takes about 130 ns and the ladder 70 to 125 ns. VREG was left millivolts off, and the ring's frequency was read at that VREG, about 0.5% a millivolt.

Fix: the state settles for 400 ns (20 s of CPU) and is run on for 400 ns more, at most three times, until VREG and VREF move less than 0.2 mV in the last 100 ns; otherwise the bench stops.

### CI ran past its two hours at the cold corners

Seen: the CI run of the version with the hold bench was stopped at 7200 s, during `signoff run`. A clean-clone CI run of the same version on this machine (8 cores) took 7524 s for the spec stage alone: the band bench took 50 to 66 minutes a corner at -40 C against 9 to 13 minutes at 125 C, the hold bench 33 to 34 minutes at -40 C, and the loop bench at ff_m40c 116 minutes, of which the presets took 58.

Cause: at -40 C ngspice's search for the supply blocks' operating point fails at most bands of every corner, and each failed search took 30 to 50 s under load (gmin stepping, source stepping, then a transient start). After each failure the bench searched again at six temperatures a few kelvin off, most of which failed too, before the 400 ns settling runs, so a point cost 1.5 to 6 minutes where its ring run costs 30 s. Starting the search from a known state by `.nodeset` was tried and kept out: the same deck converged in 0.04 s or failed after 30 s depending on the seventh digit of the nodeset values.

Fix: once the search has failed at a temperature, the later points there skip it, and every failed point is solved at 25 C, where the search converges at every corner, and settled at its own temperature by the 400 ns runs with the same 0.2 mV check. With the same benches (signoff sim, transistors, six benches side by side), the band bench took 16 to 21 minutes at -40 C, the hold bench 9 to 11 minutes a corner, and the loop bench at ff_m40c 74 minutes, 11 of them presets. The figures moved by the small amount that the 0.2 mV check leaves: overlap at tt -40 C 4.51% to 4.48%, drift margin at ss -0.23% to -0.27%, and TRIM at ff from 65 to 64 (lock window 0.90 to 0.78 ps pp).

### Proportional gain read against the regulator's tail

Seen: after the refladder change, the loop bench at tt read k_fp = 0.36 MHz a code (0.68 before) and the settling run did not lock: the error swung from -53 to +35 ps after the +20 ps step, 42.5 ps pp over the last 64 cycles and 169 ppm.

Cause: the FP step of 7 codes (about 4.6 MHz) was read against the f-VREG line of a run in which the regulator's tail moves the ring by 60 to 80 MHz, so a small error of that line's slope went into the step. The settling run's oscillator took the halved gain, and with the proportional path that weak the bang-bang loop went into a slow limit cycle.

Fix: FP's gain comes from two runs of the ring on a fixed VREG (the operating point of the preset band), one stepping FP from 0 to 7 and one from 7 to 0 at the same time, so that the ring's own start drift (about 4 MHz between the two windows) cancels. At tt, band 7, this reads 0.672 and 0.658 MHz a code at FI 2048 and 2196 (ring, banks and buffer, transistors). The loop's sensitivity to a halved proportional gain is kept as a finding for the loop model.

### Short first count after the divider restart

Seen: the transistor run counted 26 output cycles between the first two DIV edges, and three early decisions had the wrong sign at tt.

Cause: the first DIV edge after RSTN is released comes before a full count, and the detector starts from zero and needs three compares to settle.

Fix: the count check starts after the first DIV edge and the sign check three cycles later.

### Per-run time limits too short under load

Seen: the loop bench stopped with "ngspice ran past 12 minutes" in its transistor run, and the settling runs were stopped at 20 minutes.

Cause: with three corners and the band bench running side by side, each run took two to three times its time alone.

Fix: the per-run limits are 70 minutes (transistor run) and 95 minutes (settling run), and the bench limit is 110 minutes. With the hold bench beside it and FP read on a fixed VREG, the presets at ff_m40c took 36 minutes (most of it in operating points that fail at -40 C and a few kelvin around it), so the bench limit is now 150 minutes (before the change in "CI ran past its two hours at the cold corners").

### Supply state lost every value printed with an exponent

In CI the LDO fault (error-amplifier inputs swapped) was not caught: the band bench stopped at tt, -40 C with "the supply blocks did not settle" and gave no figure. The settled state was there, but the parser of the supply state read numbers with a lower-case e only, and ngspice prints small values as 2.17526E-05. With the fault, VREG sits at 20 uV, so the state had no VREG and was taken for a failed run; in the good circuit the same slip silently dropped the .ic of a few nodes near 0 V. Every value of the form `name = value` is now read, a value that is not a number stops the bench, and NaN marks a point that did not converge. `signoff sim` of the patched copy (band bench, transistors) then gave f_high 0 GHz at tt 125 C, ss 125 C and ff at both temperatures, and 10.4 and 8.6 GHz at tt and ss, -40 C (VREG latched high).

### A band range that misses 5.0 GHz stopped the band bench

Seen: after the change to cold supply states, `signoff sim` of the LDO fault (patched copy, band bench, transistors) gave f_high 0 GHz at tt and ss at both temperatures and at ff 125 C, but at ff -40 C the bench printed f_low 9.93 GHz and f_high 11.8 GHz and then exited with "no measured band holds 5.0 GHz". signoff takes no figure from a command that exits non-zero, so band_high had no value there, and a row with a missing value does not count as a caught fault.

Cause: the bench treated a range that misses 5.0 GHz, or bands that never meet 4.0 to 5.0 GHz, as a failure of the bench rather than as a measurement. With the fault and the state settled from 25 C, VREG latched near 0.7 V at most bands at ff -40 C.

Fix: the bench prints every figure that exists and leaves out only those that do not (overlap_pct when no pair of bands meets 4.0 to 5.0 GHz; band_5ghz, fi_lsb_mhz and kvreg_ghz_per_v when no band holds 5.0 GHz), saying so on stderr, so the rows judge the range and a missing figure still shows as a row with no value. `signoff sim` of the patched copy then gave an f_high figure from every run: 0 GHz at tt and ss at both temperatures and at ff 125 C, and 11.8 GHz at ff -40 C, so band_high misses (caught).

## Oscillator

### Fine span too small at ss, -40 C and VREG = 0.35 V

Seen: with fixed (ideal) load capacitors on the ring nodes, the FI span (0 to 4095) was 10.8% at ss, -40 C, VREG = 0.35 V, against the 14% needed, while it was 19% at tt near 5 GHz.
Cause: the PMOS capacitors only invert while the ring node is more than a threshold below VREG, so their step shrinks at low overdrive, and a cold slow corner at 0.35 V leaves little of the cycle to invert in.
Fix: the ring's node load is now NMOS capacitors, which shrink with VREG along with the bank, and the node capacitance was lowered until the worst span was 15.2%. The FI step at tt near 5 GHz grew to about 0.25 MHz as a result (the target was 0.17 MHz).

### Fine range too small for the drift of a held code (open)

Seen: the hold bench (transistors) reads a drift margin of -0.27% at ss_125c and -2.94% at ff_m40c (+4.84% at tt). A band code chosen by band search at one end of the temperature range moves by -6.7% (ss) and +10.9% (ff) at the other end, while the fine range is about 20% and band search can leave 5.0 GHz half a band step (3 to 5%) from its centre.
Cause: after the ladder fix, VREG still moves 5 to 12 mV over temperature and the ring's own slope at a fixed VREG changes sign between the corners (slower when hot at ss, faster when hot at ff near 0.43 V), so no one VREF slope cancels both.
Fix: open. One more FI bit at the same LSB, which touches finebank, pi_filter, the d_cosim wrapper and the benches; listed in signoff/pending as drift_margin.

### Bottom of the range too fast at ff, 125 C

Seen: an all-slvt ring gave 3.68 GHz at ff, 125 C, VREG = 0.35 V, FI = 0, against a 3.7 GHz ceiling, while ss, 125 C at 0.60 V had only 6% above 5.5 GHz.
Cause: near threshold the fast hot corner gains 42% over tt, so the frequency ratio over the VREG range (2.2 at ss and ff 125 C) was too small to hold both ends.
Fix: lvt pull-ups with slvt pull-downs raise the ratio, now 3.27 GHz at the bottom and 6.91 GHz at the top.

### Bank steps depend on the plate inverter

Seen: with plate inverters of 1/16 of the capacitor fins the span at tt, 0.47 V was 24.6%, with 1/4 it was 28.5%, and with 1/64 the span went negative (FI = 4095 ran slower than FI = 0).
Cause: the plate is not held still against the ring swing coupled through the channel, so a soft plate loses part of its step, and the small bits (minimum inverter) lose less than the large ones, which bends the binary weights.
Fix: every inverter from FI3 up has a quarter of its capacitor's fins (1/4 and 1/2 of the fins agree within 1% of span).

### Output buffer duty cycle and bias settling

Seen: CLK_OUT duty read 0.34 to 0.43 in short benches, and 0.30 at 8 GHz.
Cause: the 200 kOhm feedback resistor left the coupling node settling for about 5 ns after start, and an 18-fin output stage gave slow, uneven edges into 30 fF.
Fix: 50 kOhm feedback, a 48-fin output stage behind an 18-fin predriver, and the bench starts the coupling node near its settled level. Duty is now 0.485 to 0.504 from 1.7 to 10.4 GHz over the five corners.

## Supply

### PTAT pair built without a diode

Seen: the first bias netlist gave 18 uA instead of 8 uA, and IBLAD fell with temperature at every corner.

Cause: the wide transistor of the 1:8 pair had its gate on NODEA and Rptat in its drain, so Rptat carried no delta-VGS.

Fix: Nmb is diode-connected below Rptat, so NODEB = VGS(Nmb) + I·Rptat is compared with NODEA = VGS(Nma).

### Bias OTA offset moved with temperature

Seen: with the OTA output driving the mirror gate directly, NODEA and NODEB differed by 10 to 40 mV, and IBLAD spread ±4 to ±12% from -40 to 125 C, with a different shape at each corner.

Cause: the mirror gate sits at VDD minus a PMOS VSG, which rises with temperature, while the OTA's diode side sits at an NMOS VGS, which falls. At 125 C the output transistor of the pair went into triode, and at 21 nm the drain-voltage difference alone gives millivolts of offset. A few millivolts is about 10% of the 60 mV PTAT term.

Fix: the OTA drives an NMOS (Ndrive) into a PMOS diode (Ndiode) that sets the mirror gate, so the OTA output rests at the level of its own diode side. IBLAD now stays within ±0.54% at every corner.

### Bias start-up stalled for 400 ns

Seen: after EN, the core sat at about half current for 300 to 500 ns before it settled.

Cause: the kick and the OTA reached a soft equilibrium. KICK stayed near 0.38 V while the OTA charged 0.5 pF from a few millivolts of error.

Fix: Ccomp down to 0.1 pF and a follower (Nlift) that lifts AMP while KICK is high. Start-up from EN is now 75 to 110 ns at -40 C.

### IBLAD cannot feed the string top directly

Seen: on paper, a PMOS current source into a string whose top tap is 0.60 V has 65 mV across it at VDD = 0.665 V. In weak inversion at 125 C that is under 2 Vt, so the current falls by about 15%.

Cause: headroom. The top tap cannot sit below 0.60 V.

Fix: IBLAD is dropped across Rset (about 0.30 V), and an amplifier drives the string through Ntop so that the string's lower node FB equals the Rset voltage. The taps are then a resistor ratio of IBLAD·Rset, and Ntop may be in triode.

### String amplifier lost gain at ss 125 C

Seen: tap 15 read 0.599 V where 0.624 V was expected at ss 125 C, and the gain from Rset to tap 15 ranged from 1.93 to 2.03 over corners.

Cause: Ntop (lvt, 8 fins) was deep in triode with 65 mV across it, so the loop gain was low, and the amplifier's two drains sat at different voltages.

Fix: Ntop widened to 24 slvt fins. The drains sitting at different voltages came back as a drift over temperature; see the next entry.

### One band code drifted by a band and more from -40 to 125 C

Seen: the band bench at tt read band 6 from 4.43 to 5.36 GHz at -40 C and from 4.84 to 6.07 GHz at 125 C, and at ff the same code moved by 27%, about two bands. The regulator taps rose by 34 mV (tt) and 51 mV (ff) from -40 to 125 C, while IBLAD·Rset stayed within 2 mV and the ring at a fixed VREG moved by only -2%. A DC temperature sweep of bias, refladder and ldo (scratch deck, 1 kΩ and 100 Ω on VREG, not kept) put the cause in the string amplifier: FB stood 6 mV above IB at -40 C and 26 mV above it at 125 C (tt).

Cause: the same as in the bias OTA. The pair's output drove Ntop's gate directly, about 0.2 V above the level of its own diode side, so the drain voltages of the pair differed and the systematic offset grew with temperature as the stage's gain fell.

Fix: a second stage. The pair drives Ndrive into a PMOS diode that Ntop mirrors 1:12, so the pair's output rests near its diode level, and the inputs are swapped to keep the feedback negative. In the same sweep FB stays within 2 mV of IB at tt and within 4 mV at ff, and VREG moves 8 mV (tt) and 12 mV (ff) from -40 to 125 C; the rest is the LDO's own offset, 0.2 to 2.3 mV at tt. Ccomp moved to the first stage's output; 0.4 pF settles a band step to 1 mV in 70 to 125 ns with one undershoot of 5 mV (ladder step deck of bias and refladder, transistors, at tt 25 C, ss -40 C and ff 125 C, scratch, not kept). The hold bench at tt (transistors) then read a drift of +1.2% for band 7 (see the design review, R2-2).

### LDO driver could not turn the pass device off at ff 125 C

Seen: with an NMOS driver from AMP, VREG rose to 0.714 V at 0.5 mA and VREF = 0.60 V at ff 125 C.

Cause: at VREF = 0.60 V the input stage cannot pull AMP below its tail (about 0.40 V), and an rvt NMOS at 0.40 V still conducts tens of microamps at ff 125 C.

Fix: a PMOS driver (Ndrv) into Rgate to ground. The Rgate leg is opened by Ngnd while disabled, and Nampoff pulls AMP low so the pass gate goes to VDD with no static current.

### LDO start-up limited by slewing of the compensation capacitor

Seen: VREG needs about 2 us to come up after enable.

Cause: AMP starts at VSS, which keeps the pass device off, and must rise about 0.45 V through Czero (25 pF) on the 5 uA tail. The slew rate I/C is fixed by the loop design (about 2·n·Vt·A·2π·f_zero), so scaling does not help.

Fix: the redesigned regulator (see "Pass gate held against ground") starts from its disabled operating
point with a 33 pF integrator and a 300 uA tail, and comes up in 284 ns at tt, 435 ns at ss and 185 ns at ff
(supply bench, transistors).

### Pass gate held against ground

Seen: the first regulator gave VREG/VDD of -4.9 dB (tt), -6.0 dB (ss) and -4.6 dB (ff) at 50 MHz, and about
0 dB near 10 MHz, so 20 mV on VDD would have given 76 to 175 ps pp of periodic jitter. Its VREG noise was
33 to 48 nV/rtHz from 1 to 40 MHz (tt).

Cause: Rgate held the pass device's gate against ground while its source sat on VDD, so VDD ripple above
the loop's bandwidth landed across gate and source. The error amplifier's 5 uA tail and 2-fin pair set the
noise.

Fix: the pass gate is driven from a PMOS diode on VDD through a cascoded 1:12.5 mirror, so it follows VDD at
every frequency. The input pair runs 150 uA a side at l = 84 nm, and a 3 nF output capacitor carries the
loop above its crossover. The supply bench (transistors) reads -48.2, -40.9 and -47.5 dB at 50 MHz and 67
to 68 degrees of phase margin over the taps and loads. The regulator's own noise is 7.4, 3.4 and 1.0
nV/rtHz at 10 kHz, 1 MHz and 40 MHz at tt, but bias and ladder add far more (listed as open).

### Regulator noise from its second stage and bias diode

Seen: the first cut of the new regulator gave about 120 nV/rtHz at 10 kHz.

Cause: its second stage saturated, and once that was cascoded the flicker noise of the IB diode, multiplied
by the 1:30 tail mirror, was the largest term.

Fix: cascodes on the driver and the NMOS mirror, a wider second stage, and a long, wide IB diode.

### Bias flicker noise on VREG through the ladder

Seen: with bias and ladder in, VREG noise read 1706, 46 and 1.1 nV/rtHz at 10 kHz, 1 MHz and 40 MHz (tt),
where the regulator alone gave 7.4, 3.4 and 1.0.

Cause: `.noise` with each device's share put the flicker noise of bias's one-fin core devices first (Npb,
then Npa, the OTA loads and the ladder's current output). It moves IBLAD and so every tap, and the VREF
filter's 1 us corner (159 kHz) passed it from there on.

Fix: the filter resistor went from 250 kOhm to 10 MOhm and its capacitor from 4 to 3 pF, a 30 us corner.
In the final CI run the supply bench (transistors) read 822, 4.6 and 1.15 nV/rtHz at tt, 1124, 9.1 and 0.93 at ss
and 808, 3.8 and 1.29 at ff. The old filter in the same tt deck reads 1706, 46 and 1.1.
Opening the bypass leaves 43 uV on VREF (ladder alone, tt), which decays with the filter. Below 1 MHz the
bias still sets the noise (listed as open).

### Band step slowed by the tap selector

Seen: at ss 125 C a band step of VREG took 165 ns to settle to 1 mV against the plan's 150, and VREF alone
166 ns.

Cause: on a band step Cfilt charges through the tap resistance and four levels of 4-fin PMOS selector
switches, which are weakest at ss 125 C. Doubling those switches to 8 fins settled VREF in 73 ns, but VREG
then overshot by 1.3 mV and took 194 ns, because the regulator's slow tail follows a faster input step.

Fix: the filter capacitor is 3 pF with the switches kept at 4 fins. VREF settles in 127 ns and VREG in
133 ns at ss 125 C (supply bench, transistors).

### Regulator noise at the 5 MHz loop bandwidth

Seen: with the loop narrowed to 5 MHz the regulator's noise sets the jitter. The supply bench read VREG at
38, 56 and 41 nV/rtHz at 100 kHz and 4.6, 9.1 and 3.8 at 1 MHz (tt, ss, ff), against a budget of 20 at
100 kHz and 2.5 from 1 to 10 MHz.

Cause: `.noise` with each device's share gave three sources. Below 300 kHz the bias core's flicker still
came through the 30 us VREF filter, and Rfilt's own noise was as large (22 and 21 nV/rtHz at 100 kHz, tt).
At ss the open slvt bypass conducted about as much as Rfilt and added 17. From 1 to 10 MHz the error
amplifier's pair and loads gave 3.3 nV/rtHz at tt and 4.9 at ss. At ss the bias current on IB added 7
more, because the pair's offset moves with its tail current and the tail mirrored IB without filtering.

Fix: the VREF filter is 15 MOhm and 8 pF (120 us at tt) with an rvt bypass, and the tap selector has
three switches a level so that band steps stay as fast as before. The error amplifier runs at 2.4 mA
instead of 300 uA, with Rzero and Czero scaled to keep the loop's crossover and phase margin. The second
stage runs at twice its current through a 1:6.25 pass mirror, and the tail's gate sits behind a 5 kHz RC,
which a timer from EN shorts for the first 0.3 to 0.6 us so that start-up is not held back. A 4L pair at
that current and a 20 MOhm Rfilt put VREF 1.3 mV low at ss through its gate current, so the pair is at minimum
length. The supply bench now reads 10.6, 11.5 and 11.2 nV/rtHz at 100 kHz and at most 1.46, 2.07 and 1.23
from 1 to 10 MHz. The regulator draws about 2.8 mA more at tt (1.9 mW), and starts in 454 ns at ss where
it took 410. The set-ups that hold a latched regulator at a rail now use 20 ohm, because the amplifier
moves 2.4 mA.

### Second supply state at -40 C

Seen: at tt -40 C the band bench read band 5's top at VREF 0.4159 V where its bottom read 0.4217 V, and band 9
at 0.4828 and 0.4865 V, so the overlap came out at 3.23% where a clean run gives 5.6%. The hold bench read
band 8's top 2.5 mV low in the same way.

Cause: two things. Below about 0.25 V at -40 C both PTAT diodes in bias are off, and the two equal Rctat
branches then balance at any current, so the core has a flat family of low-current states. An lvt sense
device let the start-up kick end inside that region, and Newton at ss -40 C landed at 86 mV and 2.3 uA
instead of 11 uA. Where the whole supply deck still failed Newton, ngspice's last-resort transient
operating point returned a state that was still climbing (VREF 2 to 6 mV low), and the bench took it.

Fix: the start-up senses with an rvt device, so the kick holds until the diode conducts, and bias alone now
converges by Newton at every corner and temperature with its currents unchanged to 1e-5. The benches
reject a transient operating point. The first point at a temperature is solved from zero above 0 C, or at
25 C and then by Newton from there, and later points settle for 400 ns at a 1 ns step from the previous
state before Newton finishes them. The 1 ns settling agreed with 50 ps steps within 4 uV on every node at
14 to 16 times less CPU. The whole supply deck still fails Newton from zero at -40 C, although each block
alone converges.

### A short ring load bent the frequency line

Seen: one band run read 134 MHz low at tt 125 C.

Cause: the resistor standing for the ring drew 0.2 mA less than the running ring. The regulator's output
resistance is about 40 ohm until its integrator catches up, so VREG sat 8 mV low through the whole run, and
the frequency was read far off its operating point.

Fix: the load is the current of the nearest band already measured, and a run whose operating point lies
more than 2.5 times the fitted VREG spread outside the fit is repeated once.

### The f against VREG line misread on the stiff regulator

Seen: the band bench read band 13 at ss 125 C 207 MHz low, below band 12 although its VREG was 14 mV higher,
and printed K_VREG as -3.3 GHz/V. At tt its readings were 2 to 3 MHz high, and at ss 125 C 13 of 33 runs were
repeats, so the bench took 19.7 CPU minutes against its cap of 8.

Cause: with the new regulator VREG moves only 0.1 to 0.5 mV in a run, while the output buffer's start moved
the frequency by megahertz, so the fitted line was steep and its extrapolation to the operating point read
far off. The repeat rule scaled with that tiny VREG spread. The operating point was also solved for the
estimated current, not the ring's own, and the regulator's DC output resistance (0.3 to 5 ohm) left VREG up
to 2.5 mV off at the top of band 15.

Fix: the ring, banks, buffer and div2's input run on an ideal VREG at the regulator's operating point. The
run reads the ring's own mean current in its first nanosecond and steps VREG along the regulator's load
line to it, the frequency is the mean over 2 to 5 ns, and the supply is solved again with that current,
with a rerun only if VREG moved more than 10 uV. The buffer's coupling capacitor starts charged to 0.44
VREG. Against the same deck run to 30 ns the reading is 0.03 to 0.47 MHz low, and VREG ripple on the whole
deck is 6 to 7 uV pp. A band run now takes 3.4 to 4.8 CPU minutes, and at ss 125 C band 13 reads above
band 12 with K_VREG at +11.5 GHz/V.

### A dead supply stopped the band bench

Seen: in a clean-clone CI run the regulator fault (error-amplifier inputs swapped) was not caught. The band
bench exited at five of six corner runs, with "the supply's load line at VREG 0.0000 V has a slope of 633
ohm" or an ngspice error from the pilot window's `meas`, and signoff counts a row with no value as not
caught.

Cause: the new ring meter steps VREG along the regulator's load line, and a collapsed regulator has none.
A ring that does not run leaves the pilot window's `meas` without an edge, which ngspice reports as an
error line although the deck allows for it.

Fix: where VREG lies below half of VREF, the ring is read at the VREG that the supply holds, without the
step, and a missing pilot edge is an expected line of that deck, after which the bench checks that VREG
stayed put. A dead supply now reads 0 GHz.

### Small-signal figures from a fallback operating point

Seen: the supply bench read -89.5 dB at 50 MHz and 0.6 nV/rtHz at 1 MHz at ff -40 C, below the regulator's
own noise, and at tt its .ac deck stood at VREG 0.413 V where the settled state was 0.475 V.

Cause: the deck's chgsrc output had its capacitor but not the 1 MOhm that the other supply decks give it,
so VS1 had no DC path and Newton failed. ngspice's transient operating point then took over, and with the
VREF filter at 30 us it left VREF charging, 63 mV low at tt and 0.27 V low at ff -40 C. With the old 1 us
filter the same fallback had landed close enough to hide the fault.

Fix: the deck uses the shared chgsrc load with its resistor and every node of the settled state as a
nodeset. It prints its operating point and fails unless VREG and VREF lie within 0.2 mV of the settled
state and no operating point needed the fallback. At tt it then read -48.3 dB and 4.6 nV/rtHz at 1 MHz,
and at ff -40 C -47.9 dB and 3.8 nV/rtHz.

### Output buffer self-bias drifted through the first nanoseconds

Seen: started from zero, CLK_OUT's period crept by up to 7 ps over the first 2 to 4 ns while the ring's own
period was steady from 0.5 ns. The band bench's f against VREG line bent, and the supply bench read 5.6 to
13 ps of periodic jitter that was no jitter.

Cause: the buffer's input is AC coupled, and its 50 kOhm self-bias settles with about 1.5 to 2 ns.

Fix: the buffer's operating point is solved with the supply and the run starts from it. The supply bench
starts from a running snapshot of ring, banks and buffer and reads from 5 ns on.

## Fine bank

### Per-bank input chains made every ring deck 80% slower

Seen: with two or four inverters of its own on every FI and FP bit in each of the three banks (216
devices), a 70 ns deck of the regulated ring took 987 s of analysis against 548 s before.

Cause: device evaluation sets the cost, and it grows with the number of instances, not their size.

Fix: the heavy bits FI7 to FI11 are buffered once, in finedrv, which the three banks share (32 devices),
and the plate inverters of the smaller bits remain their own input inverters. The same deck took 474 s
(tt, band 7, the first regulator). VREG's kick when FI11 moves alone was -1.02 mV going up and -0.73 mV
going down, and -1.49 and -1.88 mV at the carry between 2047 and 2048, back within 0.5 mV after 0.8 to
3.3 ns. Driven straight from the logic, the bank gave -0.94, -1.74, -1.55 and -2.44 mV, and its plates
switched 84 to 223 ps after the input edge.

## Dividers

### Divider release moved the first DIV edge by a CLK_DIV period

Seen: releasing RSTN at different instants moved the first DIV edge by 200 ps at 5 GHz.

Cause: both dividers were released asynchronously to the ring.

Fix: a TSPC flop in div2 samples RSTN on CK, and a NOR with the reset input makes RSTNQ, which releases
div2 and div8to10 in step with CK. The first DIV edge now falls 10.29 CLK_DIV periods after the sampling
edge at tt and 10.39 at ss for every RSTN position across a period, and M = 8, 9 and 10 divide correctly
from 3 to 6.5 GHz (short divider decks, transistors). Released within 0.02 ps of the setup boundary, the
single flop leaves a 22 ps runt on Q; the first DIV edge stayed on its grid, and a second flop would remove
the runt at one more CK cycle.

### Cold operating point gives NaN with floating stack nodes

Seen: the first div8to10 (clocked-inverter keepers, NOR and NAND reset gates) and the div2 plus div8to10 testbench stopped at the operating point at ff 0.735 V and ss 0.665 V at -20 and -40 C ("Transient op failed, timestep too small", every node NaN). The same decks converged at 25 and 125 C. gmin, gminsteps, srcsteps and itl1 did not help.

Cause: stack-internal nodes whose two transistors are both off (keeper stacks, NOR and NAND stacks, the PMOS stack of the div2 input latch while CK is high). The BSIM-CMG devices add no conductance of their own at these nodes, so Newton diverges at cold where leakage is smallest. Shunting only div2's P1 node (1e8 ohm) was enough for one failing case, and `.options rshunt=1e10` or `rshunt=1e9` made every failing case converge.

Fix: keepers were rebuilt as an inverter and a transmission gate (no stack), the flip-flop reset became one NMOS on the master node and one PMOS on the slave node (no NOR or NAND stack), and div2 got two more reset PMOS so P1 and X are driven in reset. Several cold cases still failed, including every case that starts with RSTN high, where the latches are undetermined. The project's benches do not solve an operating point for the dividers: the transistor loop run starts them from zero (uic) with RSTN low.

### Operating point with RSTN high

Seen: every cold operating point with RSTN high failed, even with the stack fixes above.

Cause: with reset released, every latch in both dividers is bistable at DC and several stack nodes float.

Fix: none in the netlists. Testbenches start with RSTN low.

## Pulse generator

### Operating point fails at -40 C

The timing deck stopped before the transient at ff_m40c and ss_m40c ("Transient op failed, timestep too small", every node nan). At -40 C two off transistors in series (the idle tristate mux legs, NOR2 pull-ups with both inputs high) leave their middle node with almost no conductance, and gmin and source stepping both fail. A lone NOR2 with both inputs high even converged to a wrong output of 0.685 V at ff_m40c. Raising gmin or lowering pivtol did not help. The bench now starts with `uic`, because every net carries cwire and the transient matrix stays well conditioned. Any deck that includes pulsegen (or any other block with stacked gates) will meet the same failure if it solves a DC operating point at -40 C.

### Delay line twice as slow as estimated

The first cut placed every phase about twice as late as planned (RST ended 3.54 ns after REF rising). An inverter driving 20 kΩ into C gives about 15 ps/fF plus 70 ps of fixed delay, not 0.69 RC, because the squaring inverter switches late on the slow ramp. The line capacitors were set from measured tap delays instead.

### Phase margin below 30% at the slow corners

With SHR ending at 1.04 ns and RST at 3.04 ns (tt), the margin row read 65% at tt but 18% at ss_125c. The row holds at every corner, and at ss the delays have already grown by about 1.35 before the bench scales them by 1.32 again. RST end was the binding edge. RST now ends on its own tap (2.88 ns at tt) and SHR runs from 0.64 to 0.93 ns, which leaves at least 47% at ss_125c and ss_m40c, and 38% there with cwire doubled.

### CAL skew spread over mismatch

With 2-fin input inverters and mux legs, 20 delvtrand seeds at tt gave a CAL-mode minus normal-mode window spread of 1.7 ps (σ), so 3σ exceeded the 3 ps budget. The input inverters, mux legs and their dummies are now 8 fins, and the same seeds give σ = 0.86 ps (worst 1.73 ps).

## Detector core

### Mirror gate lifted by the tail swing

Seen: at ss the chgsrc slope fell from 1.84 to 1.45 mV/ps across one window. IB rose 13 mV while TAIL followed VS1.
Cause: the Cgd of the 320-fin mirror couples the TAIL swing into the high-impedance diode gate.
Fix: 1 pF {cscale} from IB to VDD. The slope now stays within 3% up to +55 ps at ss.

### NAND latch loading gave comparator hysteresis

Seen: the StrongARM repeated its last decision for an input 1 mV the other way.
Cause: the SR NAND inputs load X and Y by different amounts depending on the state they hold.
Fix: one equal inverter on X and on Y, then a NOR latch. Decisions are right at +-0.5 mV at ss.

### NS steps lost below ground

Seen: NSD = 1100 gave 75% of its step at ss. The NS ladder nodes swing about 0.2 V per step.
Cause: stepping the down halves from a reset level of VSS took the nodes 0.2 V below ground, where the 12-fin reset switches conduct.
Fix: the down halves are held at VSS during RST and rise at its end, so the nodes start near +0.2 V and a down step ends near VSS. VS1 starts each cycle about 1 mV higher, which the trim absorbs.

### Plates not settled before SHR

Seen: at ss the NS steps read 3.3 mV against 3.9 mV ideal at 0.79 ns.
Cause: the large internal node swings kick the held trim and NS plates, and the 2 to 4-fin hold devices recovered with a 100 ps time constant.
Fix: hold devices sized to about 0.3 kohm for the upper plates, and the DVC driver chain rescaled. NSU and NSD now read 3.74 and -3.79 mV at ss.

### NS weight could not come from halves of a binary ladder

Seen: with 7 binary trim bits of VDD/128, the halves of the 4 NS bits can weigh at most 2.7 mV together, so code 1100 could not reach 4 mV.
Cause: everything below the trim LSB of a binary ladder is worth one LSB in total.
Fix: each NS half carries the full binary weight of its bit (2.7, 1.4, 0.7, 0.34 mV), and the trim bit caps are resized for a full scale of 129 trim LSBs (about 5.43 mV an LSB at 0.7 V).

### VS1 not cleared after an extreme trim

Seen: after a TRIM = 0 cycle VS1 started the next cycle 27 mV high.
Cause: DVC falls at 2.5 ns and lifts VS1 by 0.35 V, leaving 0.4 ns of RST for a 16-fin switch.
Fix: 32-fin switch on VS1 and 12 fins on each ladder node. The residue after TRIM = 0 or 127 is now 1 to 2 mV and near code 64 it is below 0.05 mV. DVC must fall at least 0.4 ns before RST ends.

### Operating point fails at ff -40 C (open)

Seen: the cdac operating point fails at ff -40 C and -20 C (all node voltages NaN), and passes at ff 25 C. Removing any one group of devices did not isolate it.
Workaround in the dev deck: start the transient with uic and a 0.1 ns VDD ramp while RST is high.

### SR latch solved at its metastable point

Seen: started from an operating point, the detector run failed 40 to 60 ps in, before any phase had moved. The operating point had DECI = DECB = 0.36 V.

Cause: while CMP is low both NOR inputs are low, and the symmetric latch is solved at its metastable point. The transient must then resolve it from an almost zero perturbation.

Fix: strongarm.sp holds `.ic v(DECI)=0`, so DEC starts low.

## Loop bench

### The transistor run started off lock

Seen: in the ten-cycle transistor run at tt DIV led REF by 82 ps and drifted to 151 ps, the ring ran 8 to
10 MHz fast, DEC stayed low after 19 ns and FP stayed at 0.

Cause: the ring's `.ic` pulled VREG 10.7 mV down and VREG settled 0.39 mV above the preset's point, worth 5 to
11 MHz. The comparator's reference divider started at 0 V with a 10 ns time constant, the run held the
acquisition gear, and the dividers were released asynchronously.

Fix: the state is prepared before the run. The ring, banks, buffer and dividers run free on the supply with
a resistor drawing the running ring's measured current, FI is stepped in 7 ns links until the frequency is
within a code of its goal, and the run starts from a saved instant with the comparator's reference and VS2
at VDD/2 and the filter in the 1x gear. The bench prints VREG's move and fails above 0.1 mV.

### The transistor run's detector started cold

Seen: at zero time error the transistor run decided late five times in a row (DEC 1111100000 at tt, similar
at ss and ff), with VS1 59 mV above the comparator's reference before SHR in the first cycle. Its time error
stayed within 2 ps of zero, so the sign check judged no decision at any corner.

Cause: the snapshots of the oscillator hold none of the detector's nets, so with `uic` pulsegen, the DAC and
chgsrc's mirror started at 0 V. Pulsegen's REF flop came up set and the first charge window was 226 ps
where later ones were 189 ps. C2 is never reset, so that charge decayed through the next five compares
(VS2 +9.7, 7.1, 5.0, 3.1 and 1.4 mV).

Fix: the detector runs alone on the saved VDD and IBCHG for two reference cycles, and its nets start the
run from there. DIV starts 10 ps late, so the loop has an error to correct. At tt the time error then fell
from 10.1 to 6.6 ps over the ten cycles with all ten decisions judged and right, and the bench fails when
none is judged or the error does not move towards zero. The same probes found that the settling runs'
detector reads VS1 9.3 mV high at zero time error, 5.8 mV from the 20 ps step limit and 4.2 mV from the
behavioural DIV's slower edge, and that the settling deck starts its detector cold as well (listed as open).

### CPU time of the transistor run was wall time

Seen: the transistor run reported 41.2 minutes at tt in a loaded CI run and 22.5 on a lighter load.

Cause: it read ngspice's "Total analysis time", which is elapsed time.

Fix: the run goes in a process of its own and reports getrusage of all its children, state preparation
included (32.2 CPU minutes at tt).

### Internal device nodes kicked the supply at a uic start

Seen: starting with `uic` from saved voltages, the regulator's gate jumped to 1 V and VREG fell 10 to 12 mV
within a nanosecond, even with the supply blocks alone.

Cause: BSIM-CMG's internal drain and source nodes cannot be named in `.ic`, so they start at 0 V and their
charge kicks the nets around them on the first step.

Fix: every saved net is tied to its value through 10 mOhm for 20 ps and then let go, VREG two ring periods
later at the saved ring phase. The supply bench instead solves the operating point with the `.ic` nodes
held (no `uic`) and switches the ring in from a current stand-in over 10 ps.

### The ring ran faster in the whole loop than in its snapshot

Seen: at the same FI and VREG the ring ran 3 to 4.4 MHz faster in the whole loop, and the time error drifted
3 to 3.7 ps a cycle.

Cause: the whole loop takes about 2.5 times as many time points, and the trapezoidal rule's frequency error
shrinks with the step.

Fix: a 2 ns first part of the run reads the frequency and the first DIV edge, and the run proper restarts
from the same state with FI corrected (-19 codes at tt) and REF's first edge on that DIV edge.

### The lock run ended before lock

Seen: in the CI run of the split settling runs, the lock run's detector decided "early" in every one of
its final 64 cycles at every corner, with FP at 3 and FI easing down by a code every 16 cycles. The time
error sat at -5 to -12 ps at tt and drifted from -24 to -40 ps at ss, yet the lock rows read 8.1, 15.4 and
9.7 ps pp and passed.

Cause: the 4x gear ended 48 cycles into a 121-cycle run. Through the first 30 one-sided cycles of the 61
ps start error the integrator had climbed 8 codes (about 2 MHz) above its lock value, and the 1x gear
unwinds that at a sixteenth of a code a cycle, over about 130 cycles. The old 254-cycle run had room for
that and the 121-cycle run did not.

Fix: the 4x gear is held for 80 cycles, which unwinds the integrator before the 1x gear takes over, and
the loop then dithers about its lock point at every corner by the end (lock runs driven with the CI run's
presets). The bench prints the final 64 decisions and leaves the lock figures out when they all go one
way, because a window read then describes acquisition, not lock.

### A step-dependent settling oscillator

Seen: the settling run's quadrature oscillator, integrated by trap, ran about 80 ppm off at 20 ps steps.

Cause: trap shifts a simulated oscillator's frequency by about (omega h)^2/12.

Fix: `model/dco.va` integrates only the bounded phase deviation of f/N from f_ref, which trap integrates
exactly for piecewise-linear frequency, and forms DIV from the sine of f_ref t plus that phase. The bench
takes DIV edges from the phase state: at 5, 10 and 20 ps maximum steps they agree within 0.04 fs, while edges
read off the drawn wave move by up to 1.25 ps.

### chgtol 3e-16 flipped a decision

Seen: over 40 cycles of the step run, chgtol = 3e-16 cost 24% less than 1e-16 and kept every decision at
ff_m40c, but at tt it moved VS2 at the compares by up to 0.26 mV and flipped a decision taken 17 uV from
the threshold.

Cause: the latch's regeneration is placed by the charge tolerance.

Fix: chgtol stays at 1e-16.

### Start error short by half a REF edge

Seen: the lock run's start error came out 8 ps short of its setting.

Cause: REF's 20 ps PWL edge crosses VDD/2 10 ps after it starts.

Fix: REF's edges are placed 10 ps ahead of where the time error counts them.

### OSDI model twelve times slower in a test deck

Seen: a stand-alone oscillator deck ran about 12 times slower than the same device in the bench.

Cause: without `set num_threads=1` ngspice ran the OSDI model on OpenMP threads.

Fix: every deck sets `num_threads=1`.

### Transistor run's preparation ran out of links at ff

Seen: in the final CI run the loop bench failed at ff_m40c after its lock and step runs had printed their
figures. The transistor run's state preparation read FI 2450, 2453, 2451 and 2450 as -0.78, +0.63, +0.38
and +0.29 MHz from its goal, and stopped after four links because +0.29 MHz is more than one FI code
(0.25 MHz).

Cause: with FP toggling 4 and 5 the goal moved by one FP step and fell between two FI codes, while the
supply still moved by about 0.3 MHz worth from one link to the next.

Fix: the search gets six links. Rerun alone from the CI run's presets at ff (transistors, the preparation only), it reached +0.035 MHz at FI 2449 in four links, because the third link's error rounded the other way. The change has not been through CI.

## Logic and co-simulation

### Preset load simulated differently from its synthesis

The first pi_filter loaded fi_preset into the integrator and FI as the asynchronous reset value. Yosys mapped those 24 flops to async-load cells ($_ALDFF_), which are transparent to the preset while rst_n is low, but the RTL only samples the preset at the falling edge of rst_n and on clock edges in reset. The unit test saw FI stay at the old preset after fi_preset changed in reset. The cause is a non-constant value in an asynchronous reset branch. Every flop now resets to a constant, and a `loaded` flag selects fi_preset for FI and the integrator until the first clock edge after reset. The synthesis check in `make rtl` now fails on any $_ALDFF_, $_DFFSR_ or latch.

### Reset never reached the filter in the testbench

With `rst_n` declared as `logic rst_n = 1'b0`, no falling edge ever occurs, so the `negedge rst_n` process did not run and every output stayed unknown. The testbench now drives rst_n from x to 0 inside the initial block. In d_cosim the ivlng VPI module puts 0 on every input at the start, which is an x-to-0 edge, so the cosim runs are not affected.

### DIV edge times lost in meas

Measured from time zero, the DIV edges disagreed with the model by up to 48 fs. A `meas` result keeps only seven significant digits (it is passed on as a printed value), so at 100 ns the resolution is 0.1 ps. Each DIV edge is now measured from a CLKREF edge two cycles before it, and the remaining error is below 0.5 fs.

### Second ivlng instance in one ngspice run

A deck with both logic_cosim and settle_cosim stops with "This VVP simulation has already run and can not be reused". libvvp holds one simulation for each process, so a deck can contain exactly one d_cosim instance with simulation="ivlng". The two wrappers are checked by separate decks.

### Upper-case .vvp path not found

A settle run with the .vvp under a folder named `Up` failed with "/tmp/cupvane/logic/up/settle_cosim.vvp: Unable to open input file". ngspice lowercases the d_cosim sim_args strings, quotes included, and it does not expand environment variables there (`$ROOT` arrived as `$root`). The bench script must write the absolute path into the deck, and the path and every plusarg name must be lower case.

### Bad plusarg ends the Verilog but not ngspice

`+t_div=50p` would read as 50 s through %g, so dco_div now stops with $fatal on any setting that is not a plain number. ngspice still exits with code 0 and DIV stays low, so a bench must search the log for "FATAL" and check that the transient reached its stop time.

### A 50-bit d_cosim port hung ngspice

Seen: the first deck of the logic top (the d_cosim check of ctrl_cosim) hung in ngspice at the first time step.

Cause: Icarus's ngspice link (ivlng) carries at most 32 bits on one Verilog port, and ctrl_cosim had a 50-bit output.

Fix: the wrapper splits its output into two Verilog ports in the same order, and the d_cosim line keeps one output list of 50 nodes.

### Fast gear overshot after a slew

Seen: in the logic bench's random plants (RTL around the discrete-time plant), the first fast gear (FP 3 and 6, ki 9) left 42 of 60 plants 20 to 1150 ps off in lock.

Cause: C2 remembers 0.8 of its last level, so a slewing loop's decisions turn about four cycles late, and the fast gear's integrator overshoots.

Fix: FP 2 and 7 with ki 9 in the fast gear, and lock also needs the fast gear settled (per 64 cycles the decisions balance within 12 and no run exceeds 16). None of 300 random plants fails now.

### Frequency lock ended 0.1004% off

Seen: one logic bench plant ended frequency lock just outside 0.1%, and another needed four counts.

Cause: a secant slope taken from two counts only 2 apart was 45% off.

Fix: the slope is taken only from counts at least 8 apart, from the third count an error of 2 is accepted, and the last correction is always applied.

### Centring stopped a code below the lock point

Seen: the trim search ended up to one LSB below the ideal code.

Cause: a successive-approximation search keeps the code just below the threshold.

Fix: during CAL the logic drives NSD = 1000 (half a trim LSB), so the search rounds to the nearest code. Trims now end within half an LSB.

### Band change as the VREF filter opened

Seen: the last band change of the search fell on the cycle that opened the VREF filter, so VREF would have settled with the filter's time constant.

Fix: the filter opens only after the kept band has settled.

### Every output unknown in the reset test

Seen: the Icarus reset test read X on every output.

Cause: rst_n started at 0, so the asynchronous reset never saw a falling edge.

Fix: the test powers up with rst_n unknown, as ngspice's d_cosim start does.

## Loop model

### DIV restarted half a period off REF

Seen: in the model bench (model, every corner), no cold start held lock. `locked` rose at 4.8 to 5.4 us
and fell again at N = 18 and 20, with te wrapping over the whole period, and at N = 16 te kept moving
by 0.3 ns.

Cause: div8to10's first DIV edge comes ten div2 input cycles after its release, 2.11, 2.44 and 2.62 ns
at N = 20, 18 and 16 (tt, divider run of the model bench). The logic released the divider on CLKREF's
rising edge, so DIV restarted 1.4 to 1.9 ns early against the next REF edge, outside the detector's
window. The logic bench's plant had assumed a first edge a whole reference period after the release.

Fix: the logic releases the divider on CLKREF's falling edge, so DIV starts 0.1 to 0.6 ns late, where
the detector's decision has the right sign. Lock detection skips the first half cycle of div2 edges, and
the logic bench's plant and the model take the divider's real restart phase.

### Braces inside B-source expressions

Seen: VREF stayed at 0 V in the model's regulator.

Cause: `{a * b}` inside a B-source expression is pasted in as `(a) * (b)`, which broke a divisor.

Fix: only single parameters go inside B-source expressions.

### Step sizes did not add up in the model

Seen: the first model run of the step comparison (loop bench at tt, model against the settling run) gave 21.4%.

Cause: the model's second REF step set REF's delay instead of adding to it.

Fix: the steps add up, as on the settling run's REF.

### Detector gain read differently from run to run

Seen: at ff, K_SPD read 3.35 mV/ps in one run and 2.64 in another (model bench, detector-alone cycles).

Cause: the window charge at zero time error moved by up to 15 mV from cycle to cycle.

Fix: the two cycles at zero time error are averaged. K_SPD still carries about 10% of uncertainty at ff.

### Noise budget stopped on the new loop filter

Seen: the first model bench run with the noise budget (tt) stopped with "pi_filter.sv: no parameter fast1",
and before that on a local name that hid the noise module.

Cause: the budget read the 1x gear's codes from parameters that the mended pi_filter no longer has, and
the model bench called its noisy run's result `noise`.

Fix: the budget reads SLOW_HIGH and SLOW_LOW from pi_filter and the 1x integral step from KI_SLOW's reset
value, and the result has its own name.

## Detector bench

### CAL window's end moved 2 ps from cycle to cycle

Seen: in the detector bench's CAL cycles (transistors, tt), the end of the charge window moved by 2 ps
from one cycle to the next.

Cause: the T_mid RC ramps slowly into the squaring inverters, and the 20 ps step limit sampled it
differently each cycle.

Fix: breakpoints every 5 ps through each window, which leaves a spread of 0.02 ps. The loop bench's
detector decks keep the 20 ps limit.

### DAC memory after a trim change

Seen: code 71 read 2.1 mV apart after codes 70 and 72.

Cause: TRIM changed after RST had ended, and the plate drivers kicked the floating ladder nodes.

Fix: the bench changes TRIM in the middle of RST, as the logic does.

### Pulse-source clock cost more than the detector

Seen: a PULSE source on div8to10's clock took more time than the whole detector.

Cause: every corner of a pulse source is a breakpoint.

Fix: a tanh-of-sine clock.

### First DIV edge after the release

Seen: the first DIV edge after the divider's release left the charge window 0.9 ps short.

Fix: the time-error trials use the divider's later edges.

### Sharing fit failed on a seed at ff

Seen: at ff_m40c the bench stopped on seed 6 with a charge-sharing fit residual of 2.03 mV against a
2 mV bound.

Cause: alpha moves with the junction capacitances over the span of VS2, which the nominal run's looser
4 mV bound already allowed for.

Fix: a seed's fit takes the same 4 mV bound. The figure's error range comes from the raw VS1 levels and
does not rest on the fit.

### Lock declared with the count two off after the falling-edge release

Seen: after the divider's release moved to CLKREF's falling edge, the logic bench's case r2_3_count_off
locked with DIV two cycles off (te -8000 ps), and the synthesis check rejected the new flop.

Cause: the first counted REF cycle now held half a cycle of div2 edges, which moved lock detection's count
by five div2 edges and let the two-cycle slip through its window. The synthesis check listed only
rising-edge flops with an asynchronous reset.

Fix: lock detection skips that first cycle (LATENCY 2), which passes all 14 cases. The check also allows
the falling-edge flop with a constant reset ($_DFF_NN0_), and no other kind.

## Noise budget

### Kick phases bunched in one part of the cycle

Seen: the ring's charge kicks all fell between 0.86 and 0.19 of the cycle (noise bench ISF run at tt, transistors).

Cause: the kicks were placed on a 200 ps grid while the ring ran at 200.9 ps.

Fix: the kick phases step by the golden ratio and are read from the run itself.

### A kick's shift read through the next kick

Seen: one kick's phase shift was still "810% moving" when read.

Cause: the fixed three-edge window after a kick sometimes ran past the next kick.

Fix: each shift is read up to the last edge before the next kick.

### Comparator noise of 18.9 mV

Seen: `.noise` of the StrongARM gave 18.9 mV rms input-referred (noise bench at tt, transistors).

Cause: the operating point was the latched state, with a gain of 0.034.

Fix: the comparator is held in its integration phase and referred through the input pair's gm (1.98 mS at tt).

### Bang-bang comparison did not converge

Seen: the budget without shaping crashed for the VREF filter fault.

Cause: the fixed-point iteration for the bang-bang gain diverged when the jitter was large.

Fix: the gain is found by bisection with a 1 ns bound.

### Stability check disagreed with a cycle-by-cycle run

Seen: the loop's stability check passed a gain that a cycle-by-cycle run showed unstable.

Cause: the characteristic polynomial had been built wrong.

Fix: rebuilt, and a test compares it with a cycle-by-cycle run of the loop.

## Measurement code

### Small errors in the ring meter's own arithmetic

Seen: in the new ring meter, `meas integ` of the ring's current read 0.25% off over six periods, `alter`
moved VREG by a value rounded to six digits, and Newton at the default reltol stopped up to 10 uV short on
VREG at -40 C, depending on where it started.

Cause: `meas integ` leaves out the partial steps at the window's ends, `alter` takes six significant digits,
and reltol 1e-3 allows that much on 0.5 V.

Fix: a capacitor integrates the charge and is read at the two edges, the VREG step goes on a series source
of its own, and the re-solves use reltol 1e-6 (within 0.5 uV).

### Behavioural loop that never stopped

Seen: a copy of the behavioural loop whose stop time fell before the gear change ran for 10 CPU minutes and
wrote a 937 MB log.

Cause: `loop_behavioural.sv` waited for its timed events before computing the stop delay, which came out
negative.

Fix: the events start without being waited for, and the stop is an absolute delay.

### Nearest-edge pairing hides a DIV more than half a period late

A DIV train delayed by 2.1 ns against a 4 ns REF did not raise a missing cycle. Every REF edge paired with the DIV edge of the cycle before, so te read -1.9 ns. This is how nearest-edge pairing works: a DIV at the right rate always finds a partner, and only a wrong rate or a gap in DIV shows up as missing cycles. A te near plus or minus 2 ns in a loop run therefore means a cycle slip, not a valid figure. The test now checks the -1.9 ns reading, and a half-rate DIV checks the missing-cycle error.

## Jitter with the real detector

### The budget took the detector as linear

Seen: the noise budget printed 1.70, 2.42 and 1.60 ps rms at tt, ss and ff with the detector's gain taken as 1 / tau_fb, while its own time error at the detector was 0.8 to 0.9 tau_fb rms. The loop's cycle equations (pi_filter's 1x gear, the sign decision behind C2's leak, the NS step) on the budget's own spectra gave 2.38 ps at tt and 4.13 ps at ss over 2^18 cycles (model bench at tt_25c and ss_125c before the change, its saved budget rerun in Python).

Cause: a sign decision's gain is sqrt(2/pi) over the rms of its own input. With NS the previous decision's step of tau_fb stands behind it, so in band the time error reaches the decision through K / (1 + K tau_fb), which is 1 / tau_fb only while K tau_fb is large. Here it is 0.58 / tau_fb at tt, 0.41 at ss and 0.68 at ff, and the bandwidth falls to 5.4, 2.8 and 6.0 MHz. The old linear-range check compared the time error with a fixed 2 ps and so never said this. The old shaping figure (5.1 to 6.1 dB) compared two loops of different gain, not the shaped quantization, which is a small part of the in-band noise.

Fix: the budget solves the comparator's gain against the rms of its own input, with and without NS, and prints that estimate as `budget_jitter_ps`. `jitter_rms_ps` and `shaping_gain_db` now come from 2^18 cycles of the loop's cycle equations on the budget's spectra, NS on and off on the same noise (about 0.5 CPU-s a run). The ngspice model (`model/step.sp`) runs the first 2000 cycles of the same noise, and in the model bench at tt, ss and ff it read 0.5, 0.1 and 5.9% from the cycle equations' jitter over those cycles. The synthesized DCO starts up to about 10 MHz off, where the 1x gear's integrator needs some 10,000 cycles to slew, so the integrator starts at the DCO's mean over the first 256 cycles.

### The jitter with 20% more ring and regulator noise misses at ss

Seen: with the ring's and regulator's noise raised by 20% in rms, the cycle equations give 3.28 ps at tt, 6.80 ps at ss and 2.93 ps at ff against the specification's 5 ps (model bench at each corner, `jitter_noise20_rms_ps`). At ss the nominal figure is 4.62 ps. Seeds 1 to 6 on the ss budget of an earlier run scattered by about 0.3 ps nominal and 0.6 ps raised.

Cause: the more noise the comparator sees, the lower its gain and the loop's bandwidth (at ss 0.41 / tau_fb and 2.8 MHz nominal, 0.29 / tau_fb and 2.2 MHz raised), so the regulator's noise near 1 to 5 MHz passes through. The bench now reads the ring's current from its own sweep (4.02 mA at ss) where an estimate gave 5.15 mA, and at the lighter load the regulator's share rose from 3.53 to 3.98 ps at ss.

Fix: the 1x gear now toggles FP 3 and 6 (KP x 3, the same mean of 4.5, the FP2 and FP0 plates), and FP rests at 4 while the loop is open, so the presets keep their goal. In the cycle equations alone, the FP pairs that keep the mean at 4.5 gave at ss: 4/5 4.62 and 6.80 ps, 3/6 1.69 and 2.09 ps, 2/7 (the fast gear's) 1.47 and 1.65 ps (`model/gear_study.py` on the bench's saved budget). KP x 1.5 is no pair of codes on the binary bank and would give 2.97 and 4.19 ps. We took 3/6 rather than 2/7 because at tt and ff it is the lower of the two and it leaves the fast gear a larger step than the 1x gear. The model bench at ss_125c with the new codes read 1.69 ps, 2.09 ps with the noise raised, and the ngspice model agreed within 0.4%; its three cold starts locked at 5.87, 6.78 and 5.25 us.

### FP 3 and 6 read as other codes

Seen: with the new 1x gear, the model bench at ss_125c found no cold start in lock ("FP takes [3, 4, 5, 6]
over the final cycles, not the 1x gear's (3, 6)"), although the time error dithered within 1.6 ps pp
and VREG sat at its tap (model bench by hand, before the fix).

Cause: the lock check read FP at every time point of the record. 3 and 6 differ in two bits, and the
analog sum of the bits passes through 4 and 5 while the bridges' edges cross. FP 4 and 5 differ in one
bit, so the old pair never showed it. In the same change the loop's cycle equations went on starting FP
at the 1x gear's low code, which had been pi_filter's rest code 4 and was now 3.

Fix: FP is read once a cycle, 2 ns after REF, and the three cold starts at ss then locked at 5.87, 6.78
and 5.25 us. The loop model takes the 1x gear's codes, and the cycle equations the rest code, from
pi_filter's parameters, so that the next change of codes reaches every check.

## The tone run's fit took VREG's settling for part of the tone

Seen: the supply bench reads periodic jitter over one 50 MHz period, 5 ns after the tone run starts. A
test case of VREG settling exponentially (tau = 10 ns) by as much as the bench's 0.5 mV drift limit allows,
at 30 GHz/V, made the fit read a 1.00 ps pp tone as 0.91 to 2.80 ps pp, depending on the tone's phase.
In the bench's own runs VREG still moved by 0.003 (tt), 0.055 (ss) and -0.011 mV (ff) over the window
with the tone on, and by 0.026, 0.107 and 0.007 mV without it.

Cause: over a single tone period a polynomial and a sine are far from independent, so any drift that is
not a polynomial of the fit's order ends up partly in the tone terms. A cubic does not help. On the
same runs it moved the ss reading from 0.16 to 0.24 ps and the ff reading from 0.74 to 1.00 ps.

Fix: the bench now also runs the same deck without the tone, from the same state. Each edge of a tone
run has the nearest edge of that quiet run taken off before the fit, which removes the drift whatever
its shape, and the test case then reads within 0.001 ps of 1.00 ps at tau = 3, 10 and 30 ns. What the
quiet run cannot remove is the regulator's own response to the tone starting at time zero. To see how
much that leaves, we ran the bench's tone and quiet decks for 85 ns instead of 25 ns at every corner
(transistors, decks of the supply bench's runs below) and read single periods starting later, and
three periods from 25 ns, in ps pp:

| Window | tt alone | tt with quiet run | ss alone | ss with quiet run | ff alone | ff with quiet run |
|---|---|---|---|---|---|---|
| 5 ns, one period (the bench) | 0.234 | 0.322 | 0.157 | 0.079 | 0.735 | 0.731 |
| 25 ns, one period | 0.273 | 0.301 | 0.098 | 0.076 | 0.817 | 0.709 |
| 45 ns, one period | 0.276 | 0.277 | 0.100 | 0.100 | 0.775 | 0.801 |
| 65 ns, one period | 0.268 | 0.261 | 0.082 | 0.105 | 0.738 | 0.782 |
| 25 ns, three periods | 0.288 | 0.271 | 0.348 | 0.303 | 0.814 | 0.837 |

The three-period reading at ss is high in both columns, with a fundamental of only 0.03 and 0.11 ps.
Over 60 ns a quadratic no longer follows the regulator's slow answer to the tone's start (its crossover
is 5.4 MHz at ss), which the quiet run does not hold. Over single periods the polynomial takes it up.
The bench's 0.08 ps at ss now matches the later single periods, where the fit alone read twice that.
At tt and ff both one-period readings lie within about 0.1 ps of the later ones, so at this size the
figure is good to about 0.1 ps, small against the specification's 6 ps. The quiet run costs about 1.3
CPU minutes a corner.

## supply_pj's ring and buffer terms

The supply bench now also runs the tone with the output buffer and div2's input on a quiet supply of
their own (the ring's term), and with the tone on that supply alone (the buffer's term). In the runs
`signoff sim signoff/cupvane.toml supply --corner C` of this change (transistors), in ps pp:

| Corner | pj_pp_ps | pj_ring_pp_ps | pj_buffer_pp_ps | ring's phase | buffer's phase |
|---|---|---|---|---|---|
| tt_25c | 0.322 | 0.948 | 1.130 | +117 deg | -79 deg |
| ss_125c | 0.079 | 1.605 | 1.449 | +99 deg | -81 deg |
| ff_m40c | 0.731 | 1.377 | 0.946 | +129 deg | -77 deg |

The buffer's term lies 154 to 180 degrees from the ring's, so the two largely cancel. Added as phasors
they give 0.35, 0.13 and 0.66 ps pp, close to the whole deck's 0.32, 0.08 and 0.73 ps. The margin of
supply_pj at ss therefore rests on that cancellation, but the ring's term alone, 1.6 ps pp, is also
well inside the specification's 6 ps.
## The regulator fault was caught on one rail only

Seen: in the clean-clone CI run the fault stage counted `ldo_inputs_swapped` as not caught. With the error
amplifier's inputs swapped the regulator latches, band by band, at one rail or the other. At ff_m40c, -40 C
band 7 went to VDD (VREG 0.667 V, 9.08 GHz, 15.5 mA), the band bench stopped on its pilot-current check
("VREG stepped to 0.6748844 V for a pilot current of 13.1900 mA, while the record gives 13.2048 mA"), and
band_high had no value there. Where band 15 went to 0 V, band_high read 0 GHz and the fault was caught, so
the catch depended on which rail a solve happened to find.

Cause: there were three. The pilot check compared the deck's charge (trapezoids, read at the window's
edges by a straight line) with an average of the record's current interpolated at the edges. The two
differ at the partial steps at each end, by up to 70 ppm on the regulated ring at tt and by 0.11% with
the ring at 9 GHz and 13 mA on VDD's rail, against the check's 0.1%. With VREG collapsed to a few
microvolts, R0's numerical noise still crosses VREG/2, and the pilot read a window of 0.03 ps and stopped
the bench. And band_high fails only at 0 V: on VDD's rail the ring runs at 5.5 to 11.3 GHz.

Fix: the check now integrates the record the way the deck does, which agrees with the printed current
within 1 ppm on every ring run of the tt band bench. A collapsed regulator is read where it stands, with
no pilot and no load line, and the band bench prints its figures at any VREG. The overlap now also counts
every part of 4.0 to 5.0 GHz that no band holds, as the pair of bands around it would read, or as -100%
where no running band lies beyond it on one side. A latched regulator leaves every band at VDD's
frequency or stopped, so the span is bare on either rail, and the fault now names band_overlap.

Two test set-ups hold the latched regulator at one rail (`tests/faults/ldo_latch_vdd.patch` and
`ldo_latch_zero.patch`, 100 ohm from AMP to VSS or to VDD, applied on top of the fault in a copy).
`signoff sim` of the band bench on such copies (transistors, every corner, both temperatures):

| Rail | Corner | f_low (GHz), -40 / 125 C | f_high (GHz), -40 / 125 C | overlap_pct |
|---|---|---|---|---|
| VDD | tt_25c | 8.00 / 6.52 | 9.68 / 7.99 | -100 at both |
| VDD | ss_125c | 6.76 / 5.52 | 8.07 / 6.68 | -100 at both |
| VDD | ff_m40c | 9.13 / 7.46 | 11.24 / 9.30 | -100 at both |
| 0 V | every corner | 0 / 0 | 0 / 0 | -100 at both |

band_high is met on VDD's rail and band_low at 0 V, so neither of them catches both. In every run of
the fault alone, unforced, that gave figures, overlap_pct read -100 at every corner and temperature,
while the rails it fell to changed from run to run (the first run at ff, -40 C stopped on the 0.03 ps
pilot window above). At ff, -40 C band 7 went to VDD (9.08 GHz, VREG 0.667 V,
15.5 mA) as in CI, and the top of band 15 went to 0 V in one run and to VDD (11.04 GHz) in the next,
after a change that moved only the load of the first supply solve. The ring meter solves the supply by
Newton, which could also land on the latch's unstable balanced point and read a regulating supply
there. None of these runs did.

At 0 V and -40 C the tight Newton solve from a collapsed state ran into NaN after about 19 CPU-s, twice
a reading, and the bench took 546 CPU-s (tt, forced). A collapsed state now takes its settled point, and
the same run took 48 CPU-s.

On VDD's rail the load that the meter scaled from the nearest band by the tap was 20 to 50% off, and a
reading took three or four ring runs. Next to a band whose VREG strayed from VREF the meter now takes
that band's own load, and the forced VDD run at tt took 51 ring runs and 286 CPU-s against 86 and 397.
## Step comparison scored the walk to the lock point

Seen: in the final CI run step_mismatch_pct read 43.2, 122.9 and 39.5% at tt, ss and ff, all from the +4 ps
step, while the +20 ps step agreed within 3.9, 12.8 and 3.3%. Both runs started at 0 ps and walked to
their own lock points while the small step was compared (settling run to -1.3, -7.0 and -0.2 ps, model to
-3.2, -3.9 and -2.5 ps), and the five base cycles lay on that walk. Two identical models started 0.4 ps
apart already scored 12 to 26%.

Cause: neither run started at its lock point. The model's comparator sat at VDD/2 with VS2 started there,
while the settling deck's turns at its reference (0.7 to 0.9 mV above VDD/2) plus its own offset, and the
window charge at a given time error differs between the model and the deck by several millivolts.

Fix: a threshold run (the gain run's deck with the NS bits off, 26 cycles) leads VS2 across its reference
and gives the comparator's offset and the time error at which VS1 meets the threshold. The model gets the
threshold less VDD/2 as its offset, with VS2 started there, and starts at its own lock point. The step run
starts at the threshold run's lock point and settles for 20 cycles in the 1x gear. Each response is taken
from the mean of its own 20 base cycles, and the largest difference cycle by cycle over each step is kept,
because four-cycle means let a halved tau_fb pass. In the loop bench on this change (`signoff sim` of the
loop bench at each corner, settling run against the model) step_mismatch_pct read 17.0% at tt, 16.4% at
ss and 14.9% at ff, set by the +4 ps step at every corner (the +20 ps step: 1.0, 5.9 and 7.3%). The
settling run's base decisions went both ways at every corner (10, 11 and 9 of 20 late), with its base
mean moving by +0.05, -0.39 and +0.24 ps from the first ten cycles to the last ten. With the presets and
threshold of the tt run, the model runs of tests/test_step_sensitivity.py read 0.0% for a 6 ps lock-point
shift, and 38.4% and 26.9% for tau_fb doubled and halved.

Note that the pointwise difference keeps the two runs' dither. Each dithers by 0.4 to 1.1 ps pp in lock,
and at tt most of the +4 ps step's share comes from single cycles where the two dithers are out of phase,
so agreement within 20% leaves little room.

### The threshold run at the detector decks' 20 ps step

Seen: at tt the first threshold run put the lock point at -7.5 ps, and a step run started there walked
from -7.0 to -1.4 ps over its 20 base cycles with nearly every decision early (step run driven by hand
with the loop bench's tt presets, no settling cycles).

Cause: at a 20 ps maximum step VS1 read 2 to 7 mV off its line from cycle to cycle and about 8 mV high at
tt, because the time points fall differently inside the charge window from deck to deck.

Fix: the threshold run uses a 5 ps maximum step, where VS1 lies within 0.3 mV of its line. It then put the
lock point at -1.8 ps at tt, -6.3 ps at ss and -1.2 ps at ff.

### The 1x gear's dither fills the step comparison

Seen: after the 1x gear moved to FP 3 and 6, step_mismatch_pct read 34.6% at tt, 25.7% at ss and 40.0% at
ff, all from the +4 ps step (the +20 ps step: 5.4, 10.7 and 9.8%), in the clean-clone CI run with the
output stage and window step in the settling decks. Over the first six cycles after the +4 ps step the two
responses, each from its own base mean, lie within 0.2 ps of each other at tt, 0.63 ps at ss and 0.36 ps
at ff (the CI run's step_model_te.csv). The largest differences fall later, at cycles 16, 38 and 8.

Cause: KP three times larger makes the 1x gear's dither 1.3 to 1.9 ps pp in the settling run and 1.5 to
1.7 ps pp in the model over cycles 10 to 39, and the two dither with different patterns, so over the 40
cycles that the +4 ps step is compared the pointwise difference reaches 1.0 to 1.6 ps of a 4 ps step. The model runs of tests/test_step_sensitivity.py still score a 6 ps lock-point shift at 0.0% and
tau_fb doubled and halved at 44.0% and 42.9%, so the comparison still sees a gain error.

Fix: not found in this round, and the row stands open. This is the third recorded attempt at the row
(the 4 and 20 ps steps from a shared zero, the same from each run's own lock point, and that again with
the new gear). A first step large enough that the dither is a small share of it, while the detector still
acts linearly over most of the response, is the next thing to try.
## The settling decks locked earlier than the transistor detector

Seen: in the last round the settling decks' detector read VS1 9.3 mV above its reference at zero time error
where the transistor run's read 2.3 mV below. Replaying twelve cycles of given time error and NS codes
through the settling deck's detector (tt, with div8to10's output stage driving DIV, replay runs by hand
from the loop bench's functions and the tt presets) at a 20 ps maximum step read VS1 7.5 mV higher on
average than the same cycles at 2 ps, at equal time error. Read from the DIV wave at 20 ps, the time error
itself was off by up to 3.7 ps.

Cause: the step. Between REF's edge and the end of the charge window the pulse generator's T_mid delay
line and the DIV flop run at the step that ngspice picks, and at 20 ps their edges land late. The DAC's
step from DVC to SHR moves too. The last round put another 4.2 mV on the behavioural DIV's slower edge
(about 25 ps from 12 to 88%).

Fix: the settling decks take DIV from div8to10's own output inverter and wire load, driven by dco.va on
SA4, and a repeating PWL source puts a breakpoint every 4 ps from 20 ps before REF's edge to 100 ps past
the charge window's end, and from DVC to 30 ps past SHR. The rest of the cycle keeps 20 ps. Against the
same replay at 2 ps throughout, VS1 moved by at most 0.38 mV at tt and 1.04 mV at ff (0.92 mV at equal
time error). 2 ps in the same parts at ff still left 0.96 mV, and adding the reset phase did not help, so
the rest comes from elsewhere in the cycle and was not found. The grid costs 1.85 times the iterations of
the replay without it at tt, and in the closed-loop lock run, where the logic's events already cut the
step, 4007 iterations a cycle against 3044 before (tt).

## The bias kicked IBCHG at the start of a settling run

Seen: with the detector started from its own run, the first cycle of a replay at tt read VS1 37 mV lower
than the same cycle with the bias held, and IBCHG stood at 0.365 V at the start and 0.357 V two cycles
later against 0.356 V at its operating point.

Cause: the bias's BSIM-CMG internal nodes start at 0 V under uic, and their charge moves IBCHG when the
run starts, as it moved VREG in the transistor run.

Fix: the bias's nets and IBLDO, IBLAD and IBCHG are held at their operating point for the first 20 ps,
like the detector's, through the transistor run's hold conductances.

## Breakpoints every 4 ps cost four to five time points each

Seen: the step run at tt took 1,235 accepted time points a reference cycle and 4,130 Newton iterations,
where the 4 ps window step over about 550 ps of each cycle asks for some 140 points more than a 20 ps step
throughout. Its lock and step runs were the largest part of CI's 330 CPU minutes.

Cause: ngspice treats a breakpoint as a corner. At each one it cuts the integration order to one and the
next step to a tenth of the gap to the next breakpoint, and then lets the step double, so each 4 ps of the
window cost four to five points, stepped by backward Euler after every corner.

Fix: model/step_guard.va, a device of one gate terminal that bounds the step with $bound_step while its
gate is high. ngspice takes the bound through OSDI's truncation call, so the window is stepped at 4 ps by
the trapezoidal rule, with the gate's four corners a cycle as its only breakpoints. The loop bench's
settling and replay runs and the detector bench use it. On 40 cycles of the step run at tt, against the
same run at a 2 ps step throughout, the guard (with chgtol at 3e-16, see below) kept VS2 at the compares
within 0.046 mV and VS1 before SHR within 0.20 mV up to the first flipped decision (taken 23 uV from the
threshold), where the breakpoints read 0.020 and 0.077 mV, with 59% of the iterations. This 2 ps check was
made at tt only. The detector bench at tt took 8.7 CPU minutes against 14.4 with the same ten seeds and
static_error_ps 6.35 against 6.54 ps; eight seeds kept their trim code and two moved by one code, each from
a residue near a whole LSB.

## A first gate with its corners out of order

Seen: ngspice warned "voltage source vgrid has non-increasing PWL time points" in the first loop bench run
with the step guard, whose step and lock runs then counted 161 and 177 time reversals between ngspice and
Icarus, all about 15 ps after a REF edge, against none in the hand-made test deck.

Cause: the gate put its ramp up 1 ps before a zone that starts at the PWL's time zero, so its second
point lay after its third.

Fix: the gate's times start one ramp before the first zone, and the bench refuses zones that overlap or
leave the cycle; tests/test_lock_window.py holds both.

## chgtol at 3e-16 moved the gain run at a 20 ps step

Seen: with chgtol at 3e-16 on every detector deck, the loop bench's gain run at tt read T_mid 178.4 ps and
K_SPD 1.97 mV/ps against 159.2 ps and 2.22 mV/ps at 1e-16, and the trim run a trim LSB of 6.30 against
4.99 mV.

Cause: those runs have no window step. At 20 ps the step control is all that places points on the
StrongARM's and the pulse generator's edges, and chgtol is its bound for nets of a few femtofarads.

Fix: decks without the step guard keep 1e-16. It also shows that the gain and trim runs' figures depend
on their step: they are listed in signoff/pending (gain_run_div_edge) until they take the guard too.

## B sources that held the start took a quarter of the run time

Seen: the step run's deck has 186 B sources of the form V(hold) * (V(net) - saved), which hold a saved
state for the first 20 ps, and the transistor run has 380. The same 40 cycles at tt took 263.5 s with them
and 200.6 s with them deleted, at the same 97,000 iterations.

Cause: ngspice evaluates a B source's parsed expression and its derivatives at every Newton iteration,
long after the hold has been let go.

Fix: model/node_hold.va draws the same current as a compiled device. The same 40 cycles took 192.4 s with
it, and VS2 at the compares and VS1 before SHR stayed within 1.1 and 5.1 uV of the B-source run, with every
decision kept. tests/test_osdi_devices.py runs both forms in ngspice.

## The settling decks' lock point left the 1 ps band at ss

Seen: with the step guard the loop bench read lock_point_diff_ps 1.003 at ss_125c (0.53 at tt), against
the project row's 1 ps. The per-cycle shifts rose from 0.48 to 1.24 ps over the replay, and a replay of
the same cycles at a 2 ps step read VS1 within 0.1 mV of the guarded one, so the numerics were not the
cause.

Cause: dco.va drove SA4 with one edge width at every corner, which gave the settling decks' DIV a
20 to 80% rise of 7.6 ps at tt and 10.4 ps at ss, where the transistor run's DIV rose in 8.8 and 13.2 ps.
The pulse generator's DIV inverter switches at its own threshold, so a faster edge moved the window's end.

Fix: the loop bench runs div8to10 alone at each corner (the pulse generator's DIV inverter as its load)
and sets dco.va's width from SA4's 80 to 20% fall (8.4, 11.1 and 15.7 ps at ff, tt and ss). The settling
decks' DIV then rose in 5.8, 8.2 and 12.4 ps, and lock_point_diff_ps read -0.01, 0.29 and 0.36 ps at ff,
tt and ss (runs of the loop bench at each corner, before CI). The prepared detector state still takes a
12 ps PWL edge on SA4, so the runs start 0.8 to 2.2 ps further from their lock point than asked
(start_error_ps 62 to 65 ps against 61); that moves no figure read after acquisition.

## The threshold run's lock point lay 2 to 4 ps from the settling runs'

Seen: in the clean-clone CI run of 4f0040b the threshold run put the settling deck's lock point at -1.95
(tt), -5.88 (ss) and -1.21 ps (ff), while the step run, started there, dithered about +0.93, -5.42 and
+2.72 ps over its base cycles, and the lock run's window about +0.2, -6.3 and +2.3 ps. The step run's
first cycle also landed 2.0 to 4.7 ps from the time error that it asked for.

Cause: the threshold and gain runs drove the detector's DIV input from dco.va directly, at a 5 and a
20 ps maximum step, where the settling runs take DIV through div8to10's output stage with the corner's own
edge and the step guard. The prepared detector state was made with a 12 ps PWL edge on SA4, so the output
stage's delay that placed the first DIV edge was 0.8 to 3.7 ps short.

Fix: the gain, threshold and replay runs are one open-loop deck with the settling decks' detector, DIV
path, prepared start, step guard and chgtol, and time errors read from DIV at the detector. The prepared
state takes SA4's PWL edge from div8to10's own fall at the corner. The threshold run then put the lock
point at +0.85 (tt), -5.55 (ss) and +2.35 ps (ff), and K_SPD read 2.02, 1.59 and 2.62 mV/ps where the
direct DIV gave 2.22, 1.67 and 2.71 (runs of the loop bench at each corner, before CI).

This was the fourth recorded attempt at step_agreement. With both runs now started at the same deck's
lock point, step_mismatch_pct read 23.9% at tt and 23.1% at ss (32.8 and 36.9% before), but 59.0% at ff
(46.5% before), all from the +4 ps step (clean-clone CI run of 76423e4, whose step records match the
runs before it). At ff the settling run's VS2 falls 3.5 mV below its threshold after the step, where the
model's falls 1.7 mV (at tt 1.3 against 2.0 mV; the circuit's VS2 read at its compares, the model's just
before each REF edge), so the circuit's comparator
turns three cycles later and its response overshoots by 2.2 ps. The model given the threshold run's slope
near lock as K_SPD (2.99 against the gain run's 2.62 mV/ps) read 57.1%, so the gain alone does not
explain it, and the row stays open.

## A single 4 ps step scored the dither's phase

Seen: the loop model against itself, with only its start moved 0.2, 0.5 or 1.0 ps off its lock point or
with 0.1 MHz of seeded frequency noise (seeds 1 and 2), read 24.2 to 39.0% at tt, 24.3 to 38.5% at ss and
25.6 to 48.7% at ff, all from the +4 ps step (the step comparison of 8b7dd31, model runs on the presets
and thresholds of that commit's loop bench runs). The +20 ps step read 5.4 to 12.0%.

Cause: the 1x gear toggles FP between 3 and 6 and moves te by about 0.8 ps a cycle, so both runs carry a
two-cycle dither, and the +4 ps step lands on the two at opposite phases. The pointwise maximum then holds
up to twice the dither's amplitude.

Fix: six 4 ps steps of alternating sign and one +20 ps step, with segment and window lengths from the 1x
gear's slew (see the README). The mean response to the 4 ps steps is read in pairs of cycles, which
removes the dither, and their mean overshoot and the +20 ps response from each run's own 8 cycles before
it are compared as well. The same model runs then read as below (step_mismatch_pct in %, the right model
against each change). The loop bench at tt read 11.9%, where the settling run's +20 ps response overshot
by 5.2 ps against the model's 3.6 ps and came back within 1 ps only at cycle 36 of its 40.

| Change | tt | ss | ff |
|---|---|---|---|
| start +0.2 ps | 11.6 | 5.6 | 6.2 |
| start +0.5 ps | 11.9 | 5.9 | 8.7 |
| start -1.0 ps | 9.6 | 8.6 | 5.6 |
| noise 0.1 MHz, seed 1 | 12.1 | 11.4 | 10.5 |
| noise 0.1 MHz, seed 2 | 14.9 | 8.1 | 8.4 |
| tau_fb x 2 | 33.7 | 31.7 | 30.9 |
| tau_fb / 2 | 32.9 | 36.5 | 33.3 |
| KP x 1.5 | 42.7 | 38.8 | 52.3 |
| K_DCO x 0.7 | 35.9 | 28.6 | 35.6 |
| K_SPD x 1.05 | 10.9 | 10.4 | 3.7 |
| V_fb x 1.1 | 11.6 | 12.3 | 9.2 |
| K_DCO x 0.95 | 14.7 | 4.5 | 8.8 |

A new K_FP in these runs keeps the 1x gear's mean frequency, so the loop stays locked at the preset codes.
The model's responses come back within 1 ps of their base by cycle 6 of their segments, and the +20 ps one
by cycle 34 after its overshoot. The integral path's wander later takes single pairs of cycles just past
1 ps, at ss in the +20 ps window (+1.05 ps) and at ff in one segment (+1.01 ps), and those two corners are
listed as expected misses of the check over each window's last 8 cycles.

Note that the schedule for a slower gear is not proven. With K_FP cut to a third in the model at tt
(0.27 ps a cycle, other gains as measured) the schedule gave 28-cycle segments and a 102-cycle window. The
4 ps responses came back within 1 ps by cycle 16, but the +20 ps response still lay 0.9 to 1.35 ps above
its lead mean over its last 8 cycles. At 0.21 ps a cycle (32 and 128 cycles) it was back by cycle 112.

## The lock window was the integrator's tail

Seen: in the clean-clone CI run of 616dc15 the lock run's final 64 cycles held 22 to 24 late decisions,
FP averaged 4.0 to 4.1 against the 1x gear's 4.5, and the window's quarter means rose by 0.4 to 0.6 ps at
every corner. FI fell by about 0.6 codes over the window at tt.

Cause: acquisition from 61 ps winds the integrator up by about six FI codes in the fast gear. The gear
changed at cycle 70, and in the 1x gear (KI 3 against a proportional step of 1.5 FP codes) the rest unwinds
with a time constant of about 90 cycles, so the proportional path still held some 0.3 MHz through the
window. The old settled test asked only for decisions both ways and quarter means within 1 ps.

Fix: a window counts as settled with 40 to 60% of its decisions late and FI's means over its first and
last 16 compares within half a code. The loop model's lock runs at the three corners' presets gave 40 to
42% late with the gear changed at cycle 70 and the window from cycle 142, and 44 to 45% with the gear
changed at cycle 130 and the window from cycle 138, because the fast gear unwinds with a time constant of
about 50 cycles. The lock run now keeps the fast gear to cycle 130, as the logic's own 256-cycle lock
qualification would, and ends at cycle 202. The loop bench then read 43.8, 46.9 and 45.3% late and FI
moves of -0.25, -0.13 and -0.19 codes at tt, ss and ff (signoff run of the working tree before CI).

## The transistor run showed one sign

Seen: DEC was 1111111111 at every corner in the CI run of 616dc15, and the time error fell from about
10 ps to 2 to 4 ps without a turn. At ss the lock point lay at -5.55 ps, so the run started 15 ps from it.

Cause: the run started 10 ps late of zero, not of the lock point, and ten cycles at 0.8 ps a cycle do
not reach it. A detector stuck late would have passed.

Fix: two parts about the threshold run's lock point, REF moved later between them. A first try with five
cycles each failed at tt: after REF's step the detector still decided late once (C2 keeps 0.83 of VS2),
so FP stayed at 6 through cycle 6, and at FP 3 the time error rose only 0.18 and 0.42 ps a cycle, because
the FP bank's MSB step is short (FP 4 to 3 moved the ring -0.28 MHz, FP 4 to 6 +1.3 MHz). The run now
takes four cycles from 5 ps late and six from about 5 ps early, judges a decision only once the two
cycles before it lay on its side, and compares the slew at each of the gear's codes, read from FP in the
run, with K_FP's. The lock point comparison is read at the lock point from a line through the cycles on
both sides. The first full runs (a signoff run of the working tree before CI, transistors) gave DEC
1111100000, 1111000000 and 1111100000 and slew ratios of 0.81, 0.87 and 0.99 at tt, ss and ff.

## The loop bench's runs shared a start state

Seen (in review): the lock, step and transistor runs go on side by side, and every detector deck solved
the supply's operating point through a cache of the last state found, so which run solved first decided
where the others started. The transistor run's child process took a copy of that cache at whatever moment
its thread reached it.

Cause: the cache was written for the band bench's sequence of neighbouring bands, where a nearby start
makes Newton converge, and the loop bench inherited it when its runs were put side by side.

Fix: the loop bench solves the supply once, before any run starts, and hands the same state to every
detector deck, and the transistor run's child starts from that state alone. The step run then made
305,137 iterations against 305,245 (tt), from starts a few microvolts apart.

## The step comparison at ff hung on the dither

Seen: with the six-step comparison the loop bench read step_mismatch_pct 14.6, 9.6 and 16.0% at tt, ss and
ff, but runs with VS2's start moved by 1 uV either way and the step guard's fine step by 0.1% read 11.8 to
14.7% at tt and 16.0 to 20.9% at ff (`make spread` on the working tree before CI). At ff the settling
run's mean response to the 4 ps steps overshot by 1.23 to 1.48 ps against the model's 0.64 ps.

Cause: the model took K_SPD from the gain run, the secant of VS1 from 0 to 20 ps, while the steps and the
dither keep the time error within a few picoseconds of lock, where the threshold run's line through VS1
rises 14% faster at ff (2.94 against 2.57 mV/ps; 2.10 against 2.02 at tt, 1.56 against 1.59 at ss). The
model's detector therefore moved VS2 too little after each step and turned sooner.

Fix: the model of the step comparison puts VS1 on the threshold run's line near lock (its slope as
K_SPD, its crossing of the comparator's threshold as the lock point). The same 12 runs' records, with the
model runs made again, read 12.2 to 17.0% at tt, 12.9% at ss and 9.6 to 18.1% at ff. The spread over
last-bit perturbations stays large against the row's margin, so it is listed as open.

## The fitted oscillator ran slow of the transistor ring

Seen (in review): at tt the transistor run's first part ran the ring at 5.004143 GHz where the settling
runs' fitted oscillator gave 5.000312 GHz at the same FI, 766 ppm apart, and lock_frequency could not see it.

Cause: the presets fit the oscillator to ring meter readings at a 4 ps step, and the trapezoidal rule
slows the ring as the step squared. At tt, band 8, FI 1555, FP 4 the meter read 4.99876, 5.00208, 5.00293
and 5.00314 GHz at 4, 2, 1 and 0.5 ps (transistor ring meter runs by hand).

Fix: the loop bench reads the ring at the lock window's mean codes at 2 and 1 ps, extrapolates to a zero
step and prints the fitted oscillator's error against it (`osc_fit_error_ppm`, -578, -922 and -144 ppm at
tt, ss and ff in the final CI run). The presets and the band bench still read at 4 ps, so their
frequencies carry that bias of 0.01 to 0.1%.

## XSPICE devices forced the truncation error's tolerance to 1

Seen: the transistor deck rejected 27% of its time steps, mostly on the ring, and took 64 CPU-s a reference
cycle at tt. The ring's own snapshot deck made 9,515 iterations over 10 ns at trtol 7 and 31,099 at trtol 1
with chgtol 1e-16.

Cause: ngspice sets trtol to 1 in every deck with an XSPICE device ("Reducing trtol to 1 for xspice 'A'
devices"), and `.option trtol` cannot raise it again.

Fix: the settling and transistor decks set the control variable `xtrtol` to 3, checked against a 2 ps
guard step and the old decks (Simulation cost document). A signoff run of the working tree with only the
settling decks at trtol 3 took 180.6 CPU minutes for signoff alone; with the transistor deck at 3 as
well, the clean-clone CI took 167.9 in all.

## The loop was three to seven times wider than 5 MHz

Seen: with 0.15 ps tones from 0.5 to 45 MHz added at the detector's input of the loop's cycle equations,
on the noise budget's own noise, DIV followed them to 20.3 MHz at tt, 10.6 MHz at ss and 31.7 MHz at ff
(-3 dB, three seeds averaged; model bench at tt on commit eb307e9, and the same measurement on the saved
budgets of model bench runs at ss and ff on 3de7664, whose circuit is that of 618f7ec). The specification
asks for 5 MHz, and we hold it to 3.5 to 7 MHz. The model bench had printed the describing function's
23.1, 11.6 and 33.9 MHz all along, but no row read it.

Cause: the 1x gear's proportional step went from FP 4 and 5 to FP 3 and 6 to take the jitter at ss back
under 5 ps ("Jitter with the real detector"), which tripled KP and moved the bandwidth with it. The
bandwidth goes as KP x K_FP / tau_fb, and at the 5 GHz presets K_FP reads 0.536 / 0.666 / 0.811 MHz a code
(ss / tt / ff) and tau_fb 2.80 / 2.24 / 2.01 ps, so that product spreads by 2.1 between ss and ff. At ss
the regulator's noise also lowers the sign decision's gain, which narrows the loop further.

Attempts, all in the cycle equations on the same three budgets (`model/bandwidth_study.py` as of commit
90ad0a7, tone bandwidth at the budget's noise and with ring and regulator raised by 20%, model estimate):

| Change against the shipped loop | tt (MHz) | ss (MHz) | ff (MHz) | jitter at ss, +20% (ps) |
|---|---|---|---|---|
| FP 4 and 5 | 4.39, 3.76 | 2.55, 2.06 | 6.14, 4.89 | 6.83 |
| FP 4 and 5, VREG's noise density halved | 5.96, 5.67 | 3.88, 3.64 | 8.09, 7.92 | 2.21 |
| the same with NS code 15 (tau_fb x 1.25) | 4.93, 4.78 | 3.41, 3.26 | 6.53, 6.46 | 2.36 |
| the same with tau_fb 2.6 ps at every corner | 5.22, 5.10 | 4.05, 3.71 | 6.32, 6.24 | 2.17 |

No fixed FP pair and NS code holds 3.5 to 7 MHz at every corner, because the spread of 2.1 is about the
whole window. A calibration that held the decisions' lag-1 autocorrelation at a target would not do it
either: where each corner's NS code gives about 5 MHz (15 at tt and ff, 8 at ss) the autocorrelation reads
-0.22, +0.17 and -0.27. Only the last row, with tau_fb the same at every corner, fits the window. That
needs a charge current that follows the DAC's capacitance and VDD (for example from a switched-capacitor
reference clocked by REF, which would also take the lock point's VDD dependence away), together with a
regulator about half as noisy from 1 to 10 MHz and the 1x gear at FP 4 and 5.

The quieter regulator ("Regulator noise at the 5 MHz loop bandwidth") then cut VREG's noise to a
third from 1 to 10 MHz. On the budgets of the model bench runs on that regulator (commit 4d798a9, the
study's cases as of commit ff2416f) the bandwidth reads:

| Change against the shipped loop | tt (MHz) | ss (MHz) | ff (MHz) | jitter at ss, +20% (ps) |
|---|---|---|---|---|
| none (FP 3 and 6) | 20.81, 21.01 | 12.15, 12.20 | 34.14, 33.58 | 0.97 |
| FP 4 and 5 | 5.66, 5.63 | 4.12, 4.10 | 7.88, 7.75 | 1.26 |
| FP 4 and 5, NS code 14 | 4.92, 4.90 | 3.67, 3.61 | 6.72, 6.71 | 1.32 |
| FP 4 and 5, tau_fb 2.6 ps at every corner | 4.97, 4.97 | 4.37, 4.32 | 6.21, 6.18 | 1.23 |

NS code 14 fits the window, but by 3 to 5% at ss and ff, which the seed-to-seed spread of one tone run
(about 5%) already covers. tau_fb held equal leaves 19% at ss and 11% at ff.

Fix: the 1x gear toggles FP 4 and 5 and the NS code is 1110, which the table above puts inside the
window at every corner. The model bench on the circuit then read 4.88, 3.66 and 6.49 MHz at tt, ss and ff,
and 4.87, 3.61 and 6.45 MHz with the noise raised by 20% (signoff sim of the model bench on the tree of the
commit that made the change, model estimate). The margin at ss is thin, 4% above 3.5 MHz, because
KP x K_FP / tau_fb still spreads by about 1.8 between ss and ff. A charge current that follows C and VDD
would narrow that, and it stays open (charge_reference in the pending list). The slower gear moved three
parts of the loop bench. The step schedule follows the gear's slew by itself and now takes 296 to 302
cycles (28 a 4 ps segment, 102 to 108 after the 20 ps step). The lock window and the transistor run's slew
have their own notes below.

## Two planted faults stopped their benches

Seen: in the clean-clone CI run of commit 8e8454f the fault stage failed. With the regulator's inputs
swapped, the band bench stopped at ff -40 C, band 9, because VREG never settled within 10 uV (moves of
-8425, +74, -20 and -41 uV). With the VREF filter at 8 fF, the model bench stopped because the tone
response had no -3 dB point.

Cause: the stronger error amplifier leaves the latched regulator two states near 0.647 and 0.650 V, and
the load-line solve flipped between them. A loop that slips cycles gives no bandwidth among the tones.

Fix: the ring meter takes the last reading when VREG lies more than 50 mV from VREF, where the regulator
regulates nothing, and the band bench reports that band as astray. The model bench gives the end tone as
the bandwidth when the response never crosses -3 dB, and says so. Both have unit tests.

## The 5 MHz loop's lock window crept after the gear change

Seen: with the 1x gear at FP 4 and 5 the lock run's final 64 cycles were not a settled window at tt. The
time error's means over the first and last 16 cycles lay 1.22 ps apart against 1 ps, and FI moved 0.44
codes against 0.5 (loop bench at tt on the tree of the commit that made the change, transistor detector).

Cause: the window began 8 cycles after the gear change. The fast gear hands over a picosecond or two off the
1x gear's own lock point, and the 1x gear now slews 0.25 ps a cycle, a third of before, behind an integrator
that moves 3/64 of an FI code a decision. The loop model at the three corners' presets crept 0.4 to 0.7 ps
over the same window.

Fix: the window starts 48 cycles after the gear change, so the lock run takes 242 cycles. The loop model then
crept 0.1 to 0.55 ps with FI still, at a cost of about 2 CPU minutes a corner.

## The transistor run's slew at ss read half the gear's step

Seen: with the 1x gear at FP 4 and 5 the transistor run at ss moved 0.27 ps a cycle at FP 5 and 0.00 ps at
FP 4, a slew ratio of 0.55 against K_FP's 0.25 ps, and the bench stopped. On a fixed VREG the step from FP 4
to 5 moved the ring 0.675, 0.615 and 0.680 MHz at tt, ss and ff, against K_FP's 0.666, 0.620 and 0.658, so
the plate was not short.

Cause: the run proper starts from the prepared state with FI corrected by the run's first part (13 codes at
ss), which changes the ring's current. VREG then settled by 32 uV over the run with a time constant of about
20 ns, which at ss's K_VREG of 13 GHz/V moved DIV by up to 0.34 ps a cycle. The drift is the same with FP 3
and 6, but it was small against their 0.8 ps a cycle.

Fix: the presets read K_VREG from two runs of the ring on a fixed VREG stepped by 1 mV up and down, as K_FP
is read, and the transistor run takes each cycle's move from VREG's mean through that cycle off the time
error before the slews are compared. From the same run's waveforms that gives a ratio of 0.84 at ss, and 0.81
and 0.98 at tt and ff.

## The shaping figure fell with the 5 MHz loop

Seen: with the 1x gear at FP 4 and 5 the model bench's shaping figure read -1.86, -3.06 and -0.75 dB at tt,
ss and ff (model estimate), where it had read 8.72, 6.27 and 9.19 dB with FP 3 and 6. The row is a stretch
goal of at least 2 dB and gates nothing.

Cause: the figure compares DIV's whole in-band noise, NS on against NS off, with the same gear. Without NS the
sign decision's gain is higher, so that loop is 11.6 MHz wide against 5.0 MHz at tt and holds the ring's and
the regulator's noise down further in band. With FP 3 and 6 both loops were wide and NS off added more of
its own dither. The figure measures two loops of different bandwidth, as the design review's LM-5 says.

Fix: none yet. The comparison that the plan asks for, of the detector-side sources alone at equal measured
bandwidth, is not built, and the row stands open in the pending list as a project item.

## CI ran past 45 minutes with the 5 MHz loop

Seen: the clean-clone CI run of commit 54d237f took 2825 s and 259.0 CPU minutes. Its fault stage took
508 s, and it ended on the band bench with the regulator's inputs swapped at ff -40 C, 6.4 CPU minutes
alone.

Cause: the slower 1x gear lengthened the loop bench's step and lock runs, and every reading of the latched
regulator ran the ring four times before it was taken as astray. The step comparison tests also ran their
corners one after another.

Fix: a regulator more than 50 mV from VREF gives its first reading (band_overlap still -100% on the
patched copy), and the tests share one pool. The runs of 9c50ddd and 87ee531 then took 2444 and 2188 s. The
CPU time stays over 180 minutes and is listed as open.

