# Cupvane

Cupvane is the 5.0 GHz transmit clock for the half-rate serializer of a 10 Gb/s serial-link transmitter on
ASAP7, at 0.70 V (5% either way) from -40 to 125 C. It is an integer-N digital PLL (250 MHz reference,
N = 16, 18 or 20) with a supply-regulated three-stage inverter ring and its own LDO. The phase detector
works in the voltage domain: a current source charges a C-2C DAC for the window from the reference edge
to the divider edge, charge sharing with a second capacitor integrates, and a StrongARM comparator against
VDD/2 makes a one-bit decision. The DAC's four low bits feed the previous decision back, so the
comparator's quantization noise is shaped by (1 - z^-1) and the detector acts as a linear gain near lock.
Its seven high bits trim the lock point. The technique follows "A 11.3-to-14.1 GHz Voltage-Domain
Noise-Shaping Fractional-N Digital PLL" (Sun et al.), Sections II and III.

This is a pre-layout design on the kit's predictive models. Every block is a hand-written SPICE
subcircuit under `netlist/`, and the logic is synthesisable SystemVerilog under `rtl/`.

```
 REF 250 MHz --> pulsegen --CHG DVC SHR CMP RST--> chgsrc --> cdac (C-2C, C2) --> strongarm --DEC--> cupvane_ctrl
                   ^ DIV                                      ^ TRIM[6:0] NSU[3:0] NSD[3:0]              |
                   |                                          +------------------------------------------+
                div8to10 <-- div2 (TSPC) <-- CLK_DIV                                 FI[11:0] FP[2:0]  |
                                               |                                                       v
 bias --> refladder --VREF--> ldo --VREG--> ring + finedrv + 3 x finebank --> outbuf --> CLK_OUT (30 fF)
```

## Results

Every figure below comes from the clean-clone CI run of commit 9c50ddd (`signoff run
signoff/cupvane.toml`, one run of each bench at each corner, and the band rows at -40 and 125 C), from the
transistor schematics unless the source says model. No layout exists yet. Its spec stage ended open, with
every row that failed listed in `signoff/pending`, and its fault stage caught the three planted faults.

| Row | Limit | Figure | Run | Source | Status |
|---|---|---|---|---|---|
| band_low | at most 4.0 GHz at every corner, -40 and 125 C | worst 3.20 GHz (ff_m40c at 125 C) | band bench | transistors | met |
| band_high | at least 5.0 GHz, same | worst 6.25 GHz (ss_125c at 125 C) | band bench | transistors | met |
| band_overlap | at least 3% across 4.0 to 5.0 GHz, same | worst 5.75% (ff_m40c at -40 C), then 5.84% (tt_25c at -40 C) | band bench | transistors | met |
| jitter | at most 5 ps rms, 10 kHz to 40 MHz | tt 0.97, ss 1.13, ff 0.88 ps rms | model bench, 2^18 cycles of the loop's cycle equations on the noise budget's spectra | model estimate from transistor sensitivities and device noise | met |
| jitter_stretch | 4 ps rms (stretch) | the same | same | model estimate | met |
| shaping_stretch | 2 dB lower in band with shaping (stretch) | tt -1.86, ss -3.06, ff -0.75 dB | model bench, NS on against NS off on the same noise and gear | model estimate | missed, gates nothing (pending, noise_shaping) |
| power | at most 18 mW at tt | 5.92 mW (ss 5.48, ff 6.36) | loop bench, transistor run | transistors | met |
| ref_spur | at most -35 dBc | tt -52.0, ss -50.5, ff -50.6 dBc (worst of f_ref, f_ref/2 and f_ref/5, at f_ref/5 at every corner) | loop bench, transistor run | transistors | met |
| lock_tt | at most 20 ps pp over the last 64 cycles, tt | 0.79 ps pp | loop bench, lock run at tt_25c | transistor detector and bias, behavioural oscillator and divider with div8to10's transistor output stage | met |
| lock | the same at every corner | tt 0.79, ss 0.79, ff 0.74 ps pp | loop bench, lock run | same | met |
| lock_frequency | at most 100 ppm | tt 2.9, ss 1.4, ff 0.5 ppm (the behavioural oscillator's phase slope; the fitted oscillator runs 588, 912 and 160 ppm slow of the transistor ring at the window's codes) | loop bench, lock run | same | met |
| lock_start | at least 50 ps at the start | tt 61.1, ss 61.5, ff 61.5 ps | loop bench, lock run | same | met |
| step_agreement | at most 20% | tt 5.8, ss 11.4, ff 7.0% (its spread over last-bit perturbations not yet measured at FP 4 and 5) | loop bench, step run against the model's run of the same steps | transistor detector and model | met, its spread open |
| supply_pj | at most 6 ps pp for 20 mV pp at 50 MHz | tt 0.23, ss 0.11, ff 0.93 ps pp (ring's term 0.93, 1.46, 1.60; buffer's own term 1.08, 1.48, 0.99) | supply bench | transistors | met |
| static_phase_error | at most 8 ps after trim, over mismatch | tt 7.30, ss 6.30 ps (10 seeds each), ff none (the bench stopped on seed 7's charge-sharing fit, 5.04 mV against its 4 mV bound) | detector bench, 10 delvtrand seeds a corner, each a threshold offset of sigma 27 mV / sqrt(nfin x m x l / 20 nm) on every device of pulsegen, chgsrc, cdac, strongarm and div8to10 | transistors | pending |
| lock_time | at most 8 us from reset, worst of N = 16, 18, 20 | tt 6.35, ss 6.53, ff 6.16 us | model bench, cold starts | model | met |
| logic_bench, logic_cases, logic_reset | 0 failures, at least 8 cases, 0 unknowns | 0 failures, 14 cases, 0 unknowns | logic bench (Verilator) and reset test (Icarus) | RTL | met |
| flow_setup, flow_hold, flow_route | no negative slack, no violation | none | ORFS flow, not built | layout | pending |
| supply_rejection (project row) | VREG/VDD at most -38.8 dB at 50 MHz | tt -48.8, ss -41.8, ff -47.7 dB | supply bench, .ac | transistors | met |
| pulse_margin (project row) | at least 30% | tt 73.3, ss 44.6, ff 85.2% | pulse generator deck | transistors | met |
| drift_margin (project row, second review case 2) | at least 0%: fine range left after band search at its worst residue, less the drift of the held code from -40 to 125 C | tt +4.27%, ss -2.23%, ff -3.55% | hold bench | transistors | pending |
| jitter_noise20 (project row) | the jitter limit, 5 ps, with the ring's and regulator's noise raised by 20% in rms | tt 1.15, ss 1.32, ff 1.04 ps rms | model bench, cycle equations | model estimate | met |
| jitter_model_check (project row) | at most 10% between the ngspice loop model and the cycle equations on the same noise | tt 0.41, ss 0.77, ff 0.58% | model bench, 2000 cycles | model | met |
| lock_point (project row) | the settling runs' lock point within 1 ps of the transistor run's | tt +0.33, ss +0.45, ff +0.30 ps | loop bench, the transistor run's cycles replayed through the settling deck | transistor detector | met |
| loop_bandwidth, loop_bandwidth_noise20 (project rows) | the specification's 5 MHz, held to 3.5 to 7 MHz, at the budget's noise and with ring and regulator raised by 20% | tt 4.88 and 4.87, ss 3.66 and 3.61, ff 6.49 and 6.45 MHz | model bench, tones at the detector's input of the cycle equations, three seeds | model | met, 3 to 4% inside at ss |

Presets found by the loop bench: band 8, FI 1543, TRIM 65 at tt; band 10, FI 2310, TRIM 64 at ss; band 6,
FI 2422, TRIM 69 at ff. The band bench reads K_VREG between 11.5 and 26.1 GHz/V near 5 GHz and a fine LSB
of 0.23 to 0.30 MHz, and the loop bench reads FP's gain as 0.62 to 0.67 MHz a code and K_VREG as 20.5,
13.2 and 29.6 GHz/V (tt, ss, ff) on a fixed VREG. At ss 125 C the regulator runs short of headroom at the top taps, and VREG sits 3.3 mV below VREF at band 13
and 20 mV below at the top of band 15 (listed as open). The hold bench runs band search's choice at -40
and at 125 C: a held code moves +1.4% at tt, -8.6% at ss and +11.2% at ff over the temperature range,
against a fine range of about 20%, so the drift margin misses at ss and ff (second review, case 2, in the
design review).

The band bench gives its figures for any VREG. A band whose ring does not run covers no part of 4.0 to
5.0 GHz, and a stretch of that range with no running band beyond it reads -100% of overlap. With the
regulator's inputs swapped the regulator latches to either rail, and which one is rounding, so the fault
is caught on `band_overlap`, which read -100% at every corner and temperature with VREG forced to VDD and
to 0 V on patched copies (`tests/faults/ldo_latch_vdd.patch` and `ldo_latch_zero.patch`, band bench).

The regulator, on the supply bench at the 5 GHz presets, gives 68 to 69 degrees of phase margin, starts in
275 ns (tt), 454 ns (ss) and 212 ns (ff) from EN on a powered supply, and settles a band step in 67, 135
and 47 ns. EN must rise on a powered supply. cupvane_ctrl raises it on the first CLKREF edge after reset,
so reset is held until VDD is up. With EN held high through a slow supply ramp the start-up timer runs out
before bias is up, and the regulator fails to start within the soft start. The VREF filter's time constant
is 120 us at tt (86 us at ff, 158 us at ss), and the error amplifier runs at 2.4 mA with its tail's gate
filtered, so with bias and ladder in VREG noise is 11 to 12 nV/rtHz at 100 kHz and at most 1.5 (tt), 2.1
(ss) and 1.2 (ff) from 1 to 10 MHz, against the budget's 20 and 2.5. Below 100 kHz the bias core's flicker
noise sets it, 237 nV/rtHz at 10 kHz at tt. These figures come from the supply bench of the clean-clone CI
run of commit 9c50ddd. The supply tone runs four times from one start state: the whole deck, the ring with
the output buffer and div2's input on a quiet supply, the buffer alone on the tone, and no tone at all.
The quiet run's edges take VREG's drift off the other three before the tone is fitted. The ring's and the
buffer's terms lie 154 to 180 degrees apart, so at 50 MHz the buffer's own delay cancels most of the
ring's term, and the total is far below either. At ss the regulator's rejection falls to about -23 dB at 5
MHz (design review, LM-12), which this 50 MHz row does not see.

The loop rows come from the two-run form that the specification allows, because the whole transistor
loop would take 6 to 10 hours a corner here (see the Simulation cost document). Presets come first. Then
three chains go on side by side. The lock run starts 61 ps off with the detector, bias and supply on
transistors and a behavioural oscillator fitted at that corner (`model/dco.va`). The oscillator's phase
drives div8to10's own output inverter and wire load, and the oscillator's edge is fitted at each corner
so that the inverter's input falls as fast as it does in div8to10 run alone (80 to 20% in 8.4, 11.1 and
15.7 ps at ff, tt and ss, printed as `sa4_fall_ps`). The detector and bias start from a run of their
own. A small compiled device (`model/step_guard.va`) bounds the step to 4 ps from REF's edge to past the
charge window's end and over the DAC step, and those decks run at chgtol 3e-16. Over 40 cycles of the
step run at tt this deck read VS2 within 0.05 mV and VS1 within 0.20 mV of a run at a 2 ps step with
chgtol 1e-16 up to the first decision that differed, one taken 23 uV from the threshold, with 59% of
its iterations (a run by hand, not CI). The settling decks hold the logic through XSPICE, and ngspice then
drops the truncation error's tolerance (trtol) from 7 to 1, so they set it back to 3 (see "How the
benches simulate").

The lock run acquires in the fast gear until cycle 130 and ends at cycle 242. Acquisition winds the
integrator up by some six FI codes, which unwind with a time constant of about 50 cycles in the fast gear,
so a gear change at cycle 70 left the window on the integrator's tail (22 to 24 of 64 decisions late in the
CI run of 616dc15, transistor detector). The 1x gear then slews 0.25 ps a cycle, so its window starts 48
cycles after the gear change (failure notes, "The 5 MHz loop's lock window crept after the gear change").
The lock figures are printed only for a settled window: every compare of the final
64 cycles finds the 1x gear's codes (FP 4 and 5), 40 to 60% of its decisions are late, FI's means over its
first and last 16 compares lie within half a code, and the time error's means over them within 1 ps. The
frequency error is the mean commanded frequency over the window, that is the phase slope of the
behavioural oscillator. Its phase is the integral of that frequency, so the figure cannot exceed lock_pp
over the window's 256 ns and cannot fail while lock passes. It says nothing of how far the fitted
oscillator is from the transistor ring, so the bench reads the ring (the ring meter, on the supply state
of the presets) at the window's mean FI and FP and prints the fitted oscillator's error against it as
`osc_fit_error_ppm`. The meter's trapezoidal steps slow the ring as the step squared (at tt 4.99876,
5.00208, 5.00293 and 5.00314 GHz at 4, 2, 1 and 0.5 ps, transistor ring meter runs by hand), so the reading is taken at 2 and 1 ps and
extrapolated to a zero step. The presets are fitted to readings at 4 ps, so the settling runs' oscillator
runs slow of the circuit at the same codes, by the figure's few hundred ppm, and the loop settles a few FI
codes away from where the transistor ring would.

The detector gain run, the threshold run and the replay below are one open-loop deck with the settling
decks' detector, DIV path, prepared start and step guard, in which the oscillator's frequency moves DIV to
each cycle's time error between cycles, and time errors are read from DIV at the detector. The prepared
start takes SA4's PWL edge from div8to10's own fall at the corner, so the gain run's DIV lands within
0.5 ps of the time error asked for. The step chain first runs the threshold run, in which VS2 is led
through 12 mV either side of the comparator's reference to find its threshold and the deck's lock point
(+1.08, -5.36 and +0.02 ps at tt, ss and ff). The lock run's window dithers about that point. The step run
starts there, settles for 6 cycles and takes 20 base cycles. Six 4 ps steps of alternating sign follow on
REF, then a +20 ps step. The loop model runs the same steps with the measured threshold as its comparator
offset, from its own lock point. The segment of each 4 ps step and the window after the 20 ps step follow
the 1x gear's slew, which is half the distance of its two FP codes times K_FP, over N f_ref, times T_ref
(0.25 to 0.27 ps a cycle at the three corners). Each is 1.25 times its step over the slew plus 8 cycles,
rounded up to an even count. That gives 28 cycles a segment and 102 (tt) or 104 (ff) after the 20 ps step,
296 and 298 cycles in all, and at ss, where the slew is 0.248 ps, 30 and 110, 316 cycles. Three shares
are compared, and step_mismatch_pct is the largest of them:

| Figure | Difference of the two runs | Share of |
|---|---|---|
| step_pairs_pct | largest, over the mean response to the six 4 ps steps (each taken from its run's base mean, with its sign taken out), averaged over neighbouring pairs of cycles | 4 ps |
| step_overshoot_pct | of the highest pair above the base, averaged over the six steps | 4 ps |
| step_large_pct | largest, cycle by cycle after the 20 ps step, each run taken from the mean of its own 8 cycles before it | 20 ps |

The pairs remove the 1x gear's two-cycle dither, which a single 4 ps step met at whatever phase each run
was in. With one +4 ps and one +20 ps step and the pointwise maximum, the loop model against itself with
only its start moved by 0.2 to 1.0 ps, or with 0.1 MHz of seeded frequency noise, read 24 to 49% at the
three corners (1x gear at FP 3 and 6). At FP 4 and 5 with the six steps the same runs read 2.3 to 9.6%,
while tau_fb doubled or halved, KP raised by half and K_DCO cut to 0.7 read 21.7 to 36.9%
(`tests/test_step_sensitivity.py`, model runs on the presets of the loop bench runs that made the figures
below). A schedule of 24 cycles a segment and 84 to 88 after the 20 ps step let tau_fb halved pass at tt
and ff (18.7 and 14.9%), so the segments keep the rule above. The model of the comparison puts VS1 on the
threshold run's line near lock, because the gain run reads K_SPD as a secant from 0 to 20 ps, and the
steps and the dither keep the time error within a few picoseconds of lock. With the gain run's K_SPD the
ff model overshot the 4 ps steps by half as much as the circuit (see the failure notes, "The step
comparison at ff hung on the dither"). The comparison read 5.8, 11.4 and 7.0% (tt, ss, ff), with the
pairs at 5.8, 11.4 and 7.0%, the overshoot at 4.0, 3.8 and 4.0% and the large step at 4.1, 6.8 and 6.4%.
With the 1x gear at FP 3 and 6 the figure moved with the dither over the runs of `make spread` below, by
4.8 points at tt and 8.4 at ff, and that spread has not been measured at FP 4 and 5 (listed as open).

The transistor run holds every block on transistors for ten cycles, started in lock from a prepared state
(see the failure notes, "The transistor run started off lock" and "The transistor run's detector started
cold"), and gives power and the reference spur. The oscillator, supply and dividers start from snapshot
runs, and the detector from a run of its own over two reference cycles. The run has two parts about the
threshold run's lock point, so that it shows a correction of either sign. REF's first edge is placed with
DIV 6 ps late of the lock point, and from the fifth edge on REF comes later again, so that DIV is about
6 ps early for the last six cycles. The 1x gear slews only 0.25 ps a cycle, so each part stays beyond
tau_fb and its decisions take its sign. C2 keeps 0.83 of VS2 from one cycle to the next, so the detector
still decides late once after REF's step. The run fails unless VREG moves less than 0.1 mV at its start, the
count is 20 in every cycle, the time error stays within 20 ps pp, the decisions go both ways, every
decision taken more than 3.5 ps from the lock point after two cycles on the same side has the right sign,
the time error falls at the gear's high FP code and rises at its low one over at least two cycles each,
and its mean slew at the two codes lies within 0.6 to 1.5 times the proportional step from K_FP. The run's
FI differs from the prepared state's by the correction that its first part reads, so the ring's current
changes at the start and VREG settles by up to 32 uV over the run (ss). Each cycle's move from that drift,
VREG's mean through the cycle times K_VREG (read on a fixed VREG in the presets), is taken off before the
slews are compared. The slew ratio then reads 0.83, 0.85 and 1.06 at tt, ss and ff, against 0.79, 0.55 and
1.08 without the correction (failure notes, "The transistor run's slew at ss read half the gear's
step"). Its cycles after the first, with their time errors and NS codes, are then replayed
through the settling deck. At equal time error the settling deck reads VS1 lower, and over K_SPD a line
through the shifts of both parts' cycles puts its lock point later than the transistor detector's (project
row `lock_point`).

The bang-bang loop turns a difference in the last bits of floating point, as between two machines, into
another dither, so every loop-bench figure was measured again with VS2's start moved by 1 uV either way and
with the step guard's fine step moved by 0.1% (`make spread`, 12 runs of the loop bench outside CI, the
table in the Simulation cost document). Those runs were made on commit 618f7ec, with the 1x gear at FP 3
and 6, and have not been repeated at FP 4 and 5. The lock figures moved by at most 0.29 ps (lock), 1.8 ppm
(lock_frequency) and 0.01 ps (lock_start), the lock point by at most 0.10 ps, the spur by 0.9 dB and the
power not at all, each under a tenth of its margin but the lock point's (0.17 at tt). At ff one
perturbed run's window held 43.8% of its decisions late where the others held 45.3%. The step comparison
is the exception, as said above: its range is 4.8 points at tt and 8.4 at ff against margins of 6.8 and
7.0.

Only `SIGNOFF PASS` on the last line of `signoff run` is signed off. Until every row is met,
`signoff/pending` lists what is open with its figure or reason, and the run ends in `SIGNOFF OPEN`.


## Logic, loop model and noise budget

The logic (`rtl/`, top `cupvane_ctrl`) takes the loop from reset to lock by itself. After a 0.5 us soft
start at band 8 with the VREF filter bypassed, band search counts div2's output over 64 reference cycles
and keeps the nearer of two neighbouring bands. Centring runs alongside it in CAL mode (26 decisions
discarded and 32 voted after each trim change). Frequency lock counts div2 over 128 cycles and corrects
FI by a secant step until the error is within 0.1%. The divider is then restarted on CLKREF's falling
edge, because its first DIV edge comes ten div2 input cycles after the release, and the loop closes in
the fast gear (FP 2 and 7) while lock detection counts DIV against REF over 256 cycles. Lock hands over
to the 1x gear (FP 4 and 5). Both pairs average 4.5, and FP rests at 4 while the loop is open, so a gear
change does not move the mean frequency. A count that later moves by 2 or more, or the integrator at
either end, returns the loop to band search, and a centring search that ends at a trim end raises
`cal_fail` and leaves the loop open.

| Register | Address | Reset | Content |
|---|---|---|---|
| N | 0x0 | 20 | division ratio (16, 18 or 20) |
| KI_SLOW, KI_FAST | 0x1, 0x2 | 3, 9 | integral step of the 1x and fast gears, in 1/64 FI LSB |
| FREQ_GAIN | 0x3 | 116 | FI codes per count of the frequency-lock step, in 1/8 |
| CTRL | 0x4 | 1 | NS enable, band override, trim override |
| BAND_OVR, TRIM_OVR | 0x5, 0x6 | 8, 64 | override values |
| STATUS, BAND, TRIM, FI_HIGH, FI_LOW, COUNTS | 0x8 to 0xD | | read only |

The logic bench (`tb/logic_bench.sv`, Verilator) closes the logic around a discrete-time plant with the
loop's equations and runs the 14 plants of `tests/cases/` (cold starts at N = 16, 18 and 20, the second
review's cases 1, 3 and 4, a plant that centring cannot trim, band search at both ends, loss of lock with
recovery, early and late restarts). `make logic-sweep` runs 300 random plants outside CI.

The loop model (`model/`) runs in ngspice: a Verilog-A ring and dividers that integrate only the phase
deviation, a behavioural bias, ladder, regulator and detector, and `cupvane_ctrl` through d_cosim. The
model bench measures its parameters at its corner on transistors (ladder taps, regulator start-up and band
step, the ring's frequency and supply current against VREG with K_FI and K_FP, the divider's restart
delay, and K_SPD, V_fb, alpha and T_mid from a few open-loop detector cycles with DIV through
div8to10's output stage, as in the loop bench) and then runs cold starts at N = 16, 18
and 20. The noise budget (`model/noise_budget.py`) takes the ring's phase noise from its impulse
sensitivity function (42 charge kicks in one transient) and `.noise` at 24 bias points of the cycle,
VREG's noise from the regulator's `.noise` with bias and ladder in, and the detector's from `.noise` of the
charge source and the comparator held in its integration phase. ngspice's devices are silent in
transient, so jitter and phase noise are estimates.

The comparator makes a sign decision, whose gain falls as the noise at its input grows, so the budget
solves that gain against the rms of its own input. The jitter figure then comes from 2^18 cycles of the
loop's cycle equations (pi_filter's integrator and sigma-delta, the sign decision behind C2's leak, the NS
step and the charge window's clamp) driven by the budget's spectra, and the shaping figure from the same
equations with NS on and off on the same noise. The ngspice model runs 2000 cycles of the same noise as a
check.

The loop's bandwidth is measured rather than computed. The model bench adds 0.15 ps tones from 0.5 to
45 MHz at the detector's input of the cycle equations, on the budget's own noise, and reads DIV's response
against a run on the same noise without them (2^14 settling and 2^17 measured cycles, three seeds
averaged). The 1x gear toggles FP 4 and 5 (KP half an FP code, 0.25 ps a cycle) and the NS code is 1110,
which gives 4.88, 3.66 and 6.49 MHz at tt, ss and ff against the project rows' 3.5 to 7 MHz, and 4.87,
3.61 and 6.45 MHz with the ring's and the regulator's noise raised by 20%. The margin at ss is thin (4%,
and 3% with the noise raised), because KP x K_FP / tau_fb spreads by about 1.8 between ss and ff. A
charge current that follows C x VDD x f_ref would hold tau_fb and narrow that spread. `netlist/chgref.sp`
is such a reference, built and checked alone (`bench/chgref_check.py`) and not yet in the loop. The other
gears and codes that were tried are in the failure notes ("The loop was three to seven times wider than
5 MHz", `model/bandwidth_study.py`).

The shaping figure compares DIV's whole in-band noise with NS on and off at the same gear. Without NS the
sign decision's gain is higher and that loop is about 2.3 times wider, so it holds the ring's and the
regulator's noise down further in band, and the figure reads below zero (listed as open).

In the CI run above the model bench gives, at 5.0 GHz (model estimate):

| Figure | tt_25c | ss_125c | ff_m40c |
|---|---|---|---|
| jitter, cycle equations, 10 kHz to 40 MHz (ps rms) | 0.97 | 1.13 | 0.88 |
| the same with ring and regulator noise raised by 20% | 1.15 | 1.32 | 1.04 |
| the same with NS off | 1.23 | 1.25 | 1.27 |
| ngspice model on 1801 cycles of the same noise, cycle equations in brackets (ps rms) | 1.05 (1.05) | 1.26 (1.27) | 0.94 (0.94) |
| time error at the detector (ps rms, and in tau_fb) | 1.00 (0.38) | 1.15 (0.35) | 0.91 (0.37) |
| comparator gain in band, times tau_fb | 0.81 | 0.79 | 0.83 |
| bandwidth from tones (MHz), and with the noise raised by 20% | 4.88, 4.87 | 3.66, 3.61 | 6.49, 6.45 |
| peaking of the tone response (dB) | 2.4 | 2.8 | 1.9 |
| bandwidth of the describing function (MHz) | 4.99 | 3.81 | 6.78 |
| frequency-domain budget with the solved gain (ps rms): ring, regulator, detector, quantization | 0.59, 0.68, 0.33, 0.13 | 0.73, 0.72, 0.43, 0.14 | 0.54, 0.61, 0.26, 0.14 |

In the 5 MHz loop the ring and the regulator set most of the jitter, 0.5 to 0.7 ps each, and the detector
adds 0.26 to 0.43 ps. The reference (assumed -150 dBc/Hz), dividers, buffer and FI dither add about
0.1 ps.

![Phase noise by source, model estimate from the model bench of the clean-clone CI run of commit 9c50ddd (`model/noise_plot.py`)](doc/phase_noise.png)

The cold starts of the model lock 5.2 to 6.5 us after reset (worst N = 16 at tt, 18 at ss and ff). The
parameters come from the same run: K_VREG 21.1, 13.2 and 29.6 GHz/V, K_SPD 2.04, 1.59 and 2.57 mV/ps,
V_fb at NS code 1110 5.2 to 6.3 mV, alpha 0.82 to 0.83, T_mid 169, 215 and 133 ps, and DIV restarting 91 to 127 ps late
at N = 20.

## Use

| Command | What it does |
|---|---|
| `make demo` | a first look at the loop: a cold start of the loop model from reset at N = 20 with the tt_25c parameters, its time error, band, FI and lock flag plotted in `build/demo/lock_transient.png`, the band bench at tt_25c beside it (`signoff sim signoff/cupvane.toml band --corner tt_25c`, run folder `build/demo/band`), and the open rows of `signoff/pending` (about 2 minutes in a fresh clone, builds included) |
| `make loop-tt` | the closed loop at the typical corner (`signoff sim signoff/cupvane.toml loop --corner tt_25c`), showing the bench's lines as it runs and ending with presets, lock window, frequency error, power, spur and the loop rows still open (about 21 minutes on an 8-core machine, timed with the other two corners running beside it, and not yet timed on two cores with the 1x gear at FP 4 and 5) |
| `make spread` | the loop bench at every corner as it stands and with its starts perturbed in their last bits, 12 runs, and the table of each figure's range against its row's margin in `build/spread/spread.md` (over an hour on 8 cores) |
| `make model-run` | the same cold start by hand, in `build/model` |
| `make params-tt` | writes `model/params_tt.json`, the parameters of the demo and of `make model-run`, from a new model bench run at tt_25c, or from the run folder given as `MODEL_RUN=` |
| `make test` | what CI runs: builds from source, checks the limited transistor model against the kit's and the junction areas of every device, runs the loop filter's unit test, the d_cosim check, pytest, and `signoff run` on every configuration in `signoff/` |

The project needs `signoff`, the sign-off command installed on this machine, which judges every row of
the specification from the benches that this project provides. It also uses ngspice 45 with XSPICE
d_cosim, Icarus Verilog, Verilator, Yosys (with `read_slang`), OpenVAF and the ASAP7 kit under
`$PDK_ROOT`. Python packages are pinned in `requirements.txt`, and `.ci/run` installs them.

## How the benches simulate

The kit's BSIM-CMG has no Newton voltage limiting. On nets that carry only the 0.15 fF wire load, a
transient step above 1 to 2 ps sends the first Newton iterate after an edge volts away from the rails,
where the model returns NaN, and ngspice then fails with "Timestep too small". The command benches
therefore load a build of the kit's own Verilog-A source with `fetlim` limiting added on the gate and
body voltages (`model/bsimcmg/limiting.patch`, built by `make osdi`). The device equations are not
touched. `make osdi-check` compares the two builds on DC sweeps of every flavour at the three corners
and fails on any difference above 1e-5 relative plus 2 pA. The pulse generator deck, which signoff
runs directly, uses the kit build with ngspice's default 2 ps step.

Every FinFET carries the area and perimeter of its source and drain junctions, because BSIM-CMG's
ASEJ, ADEJ, PSEJ and PDEJ default to zero and its junction capacitance then adds nothing. We take
ASAP7's 27 nm fin pitch and 54 nm contacted gate pitch, and give each terminal the diffusion from its
gate to half the pitch: 27 nm long and nfin x 27 nm wide. So a device of nfin fins has
A = nfin x 27 nm x 27 nm and P = nfin x 27 nm + 2 x 27 nm, with the edge under the gate left out
because the kit's gate-sidewall junction capacitance is zero. With the kit's default CJS of
0.5 fF/um^2 and CJSWS of 0.5 fF/um this is mostly sidewall, about 13.5 aF a fin, so each of the ring's
672-fin drains gains about 11.6 fF. `netlist/junctions.py` writes the values from each line's nfin,
and `make test` fails on a device whose values are missing or off the rule. The band bench at tt_25c
moved as follows (transistors, `signoff sim signoff/cupvane.toml band --corner tt_25c` before and after):

| Figure | -40 C before | -40 C after | 125 C before | 125 C after |
|---|---|---|---|---|
| f_low (GHz) | 1.743 | 1.622 | 2.858 | 2.749 |
| f_high (GHz) | 8.979 | 8.674 | 7.776 | 7.495 |
| band 7 span (GHz) | 4.565 to 5.522 | 4.397 to 5.280 | 4.562 to 5.648 | 4.412 to 5.416 |
| FI LSB at the 5 GHz band (MHz) | 0.253 | 0.236 | 0.285 | 0.271 |
| K_VREG near 5 GHz (GHz/V) | 24.9 | 23.6 | 12.8 | 11.6 |

The ring slows by 3 to 4% and the fine LSB falls by 5 to 7%. The overlap at -40 C read 3.23% after the
change against 4.48% before, but that run solved two band ends in a second supply state with VREF 4 to
6 mV low (see the failure notes, "Second supply state at -40 C"), so it is not a clean comparison.

The operating point of the regulated ring cannot be solved with the ring in place. The band, hold and
preset runs therefore solve bias, ladder, regulator and chgsrc with a resistor drawing the ring's
estimated current, and a second time with 3% more current for the regulator's load line. The ring, its
banks, the output buffer and div2's input then run on an ideal VREG at that point. After the ring's mean
current has been read over its whole periods from 0.5 to 1.5 ns, VREG steps along the load line to that
current, and the frequency is the mean over 2 to 5 ns. The supply is solved once more with the current
the ring drew, and the ring runs again only if VREG moves by more than 10 uV (one FI step through
K_VREG), four runs at most. The 3 nF on VREG keeps its ripple at the ring frequency near 7 uV pp on the
whole deck, so the ideal source reads the same frequency, and the regulator's dropout still shows
because its operating point carries the ring's own current. The output buffer starts from its own
operating point with its coupling capacitor charged to R0's mean level, because its AC-coupled
self-bias otherwise drifts for about 2 ns. At -40 C the first point is
solved at 25 C and finished by Newton, later points settle for 400 ns at a 1 ns step from the previous
state, and ngspice's transient operating point is never taken, because it returned states still
climbing with VREF millivolts low.

The loop bench's settling runs use `model/dco.va` as their oscillator. It integrates only the phase
deviation of f/N from 250 MHz, which stays bounded in lock and which the trapezoidal rule integrates
exactly for a frequency that steps, and it forms DIV from the sine of that phase. The bench takes the DIV
edges from the phase itself, plus the output stage's mean delay, so no step size moves them.

ngspice lowers the truncation error's tolerance (trtol) from 7 to 1 in any deck that holds an XSPICE
device, which every deck with the logic through d_cosim does. In the settling and transistor runs the ring
or the step guard then took most points again: the transistor deck's ring alone rejected 26% of its
steps. Those decks set `xtrtol` to 3. Over 41 cycles of the step run (copies of the loop bench's decks run by hand) this cut the iterations by 26% at tt,
22% at ss and 31% at ff, and VS1 before SHR stayed within 0.39, 0.14 and 0.81 mV of a run with the guard
at 2 ps, inside the 1 mV that the window step is held to. Over three cycles of the transistor run at tt it
cut them by 30% and moved the output periods by 0.019 ps rms. The ring ran 85 ppm slower, which the run's
first part reads and corrects with FI. Decisions taken within about 0.2 mV of the threshold differ, as they
do with any change of the step sequence. The loop model's decks are bounded by their maximum step and
gained nothing.

The loop bench's three runs share no state. The supply is solved once before they start and handed to
every detector deck, and the transistor run's child process starts from that state alone. d_cosim
cannot roll Icarus back when ngspice rejects a step and prints "time reversal in Icarus Shim VPI" each
time (198 in the tt lock run of the CI run above). Each settling run therefore replays its own RST, gear and DEC levels at
every CLKREF edge through the same wrapper in a plain Icarus run (`tb/filter_replay.sv`), and fails
unless FI and FP after every edge equal the replay's. They have in every run so far, so the reversals
leave the logic's state alone.

Every ngspice run of the benches and the model takes one of as many lock-file slots as the process may
use cores (`bench/slots.py`, in the machine's temporary folder), so signoff's benches, run side by side,
and the copies of its planted faults never start more runs than the machine has cores.

## Layout of the repository

| Folder | Contents |
|---|---|
| `netlist/` | one leaf block a file, the parents `vbbpd.sp` and `pll.sp`, and `junctions.py`, which writes and checks the junction areas |
| `rtl/` | the logic: `cupvane_ctrl` with the sequencer, band search, centring, loop filter, lock detection and registers |
| `model/` | the loop model (Verilog-A ring, behavioural regulator and detector, decks), the noise budget, the settling runs' Verilog-A oscillator, the d_cosim wrappers, the limited BSIM-CMG patch |
| `analysis/` | measurement code shared by benches and model (edges, lock window, spur, power, periodic jitter) |
| `bench/` | the band, hold, supply, loop, model, detector and logic bench scripts (the loop's transistor run in `transistor.py`, the noise measurements in `noise.py`), the slots that bound how many ngspice runs go on at once (`slots.py`), the pulse generator deck, the demo and the loop bench at tt (`loop_tt.sh`) |
| `tb/` | the loop filter's unit testbench, the logic bench and the reset test |
| `signoff/` | the configuration, the copy of the locked limits, `pending` |
| `tests/` | pytest for `analysis/`, the benches' helpers and the noise budget, the logic bench's plants (`cases/`) and the planted faults |
| `doc/` | design review, failures, simulation cost, plots |
