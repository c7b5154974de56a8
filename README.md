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

Every figure below comes from the clean-clone CI run named in the Simulation cost document
(`signoff run signoff/cupvane.toml`, one run of each bench at each corner, and the band rows at -40 and
125 C), from the transistor schematics unless the source says model. No layout exists yet.

| Row | Limit | Figure | Run | Source | Status |
|---|---|---|---|---|---|
| band_low | at most 4.0 GHz at every corner, -40 and 125 C | worst 3.19 GHz (ff_m40c at 125 C) | band bench | transistors | met |
| band_high | at least 5.0 GHz, same | worst 6.30 GHz (ss_125c at 125 C) | band bench | transistors | met |
| band_overlap | at least 3% across 4.0 to 5.0 GHz, same | worst 5.64% (ff_m40c at -40 C), then 5.77% (tt_25c at -40 C) | band bench | transistors | met |
| jitter | at most 5 ps rms, 10 kHz to 40 MHz | tt 1.66, ss 2.41, ff 1.46 ps rms | model bench, noise budget | model estimate from transistor sensitivities and device noise | met |
| jitter_stretch | 4 ps rms (stretch) | the same | model bench, noise budget | model estimate | met |
| shaping_stretch | 2 dB lower in band with shaping (stretch) | tt 5.3, ss 6.1, ff 5.4 dB | model bench, noise budget | model estimate | met |
| power | at most 18 mW at tt | 3.98 mW (ss 3.78) | loop bench, transistor run | transistors | met |
| ref_spur | at most -35 dBc | tt -50.2, ss -50.6 dBc (worst of f_ref, f_ref/2 and f_ref/5), ff none (see below) | loop bench, transistor run | transistors | met at tt and ss |
| lock_tt | at most 20 ps pp over the last 64 cycles, tt | 9.28 ps pp | loop bench, lock run at tt_25c | transistor detector, behavioural oscillator and divider | met |
| lock | the same at every corner | tt 9.28, ss 13.2 ps pp; ff 8.90 printed, but the bench then failed (see below) | loop bench, lock run | same | met at tt and ss |
| lock_frequency | at most 100 ppm | tt 19.8, ss 35.8 ppm; ff 22.2 printed | loop bench, lock run | same | met at tt and ss |
| lock_start | at least 50 ps at the start | tt 60.5, ss 61.0 ps; ff 61.2 printed | loop bench, lock run | same | met at tt and ss |
| step_agreement | at most 20% | tt 22.8, ss 122.9, ff 57.8% (the +20 ps step alone: 5.4, 12.8 and 1.5%) | loop bench, step run against the model's run of the same steps | transistor detector and model | pending |
| supply_pj | at most 6 ps pp for 20 mV pp at 50 MHz | tt 0.23, ss 0.16, ff 0.73 ps pp | supply bench | transistors | met |
| static_phase_error | at most 8 ps after trim, over mismatch | tt 6.57 ps (10 seeds), ss 8.28 ps (10 seeds), ff none (the bench stopped on seed 7's charge-sharing fit) | detector bench, 10 delvtrand seeds a corner | transistors | pending |
| lock_time | at most 8 us from reset, worst of N = 16, 18, 20 | tt 6.67, ss 6.78, ff 5.91 us | model bench, cold starts | model | met |
| logic_bench, logic_cases, logic_reset | 0 failures, at least 8 cases, 0 unknowns | 0 failures, 14 cases, 0 unknowns | logic bench (Verilator) and reset test (Icarus) | RTL | met |
| flow_setup, flow_hold, flow_route | no negative slack, no violation | none | ORFS flow, not built | layout | pending |
| supply_rejection (project row) | VREG/VDD at most -38.8 dB at 50 MHz | tt -48.3, ss -40.6, ff -47.9 dB | supply bench, .ac | transistors | met |
| pulse_margin (project row) | at least 30% | tt 73.3, ss 44.6, ff 85.2% | pulse generator deck | transistors | met |
| drift_margin (project row, second review case 2) | at least 0%: fine range left after band search at its worst residue, less the drift of the held code from -40 to 125 C | tt +4.22%, ss -2.23%, ff -3.62% | hold bench | transistors | pending |

Presets found by the loop bench: band 8, FI 1555, TRIM 65 at tt; band 10, FI 2307, TRIM 64 at ss; band 6,
FI 2453, TRIM 68 at ff. The band bench reads K_VREG between 11.5 and 26.1 GHz/V near 5 GHz and a fine LSB
of 0.23 to 0.30 MHz, and the loop bench reads FP's gain as 0.63 to 0.67 MHz a code on a fixed VREG. At
ss 125 C the regulator runs short of headroom at the top taps, and VREG sits 3.3 mV below VREF at band 13
and 20 mV below at the top of band 15 (listed as open). The hold bench runs band search's choice at -40
and at 125 C: a held code moves +1.4% at tt, -8.6% at ss and +11.2% at ff over the temperature range,
against a fine range of about 20%, so the drift margin misses at ss and ff (second review, case 2, in the
design review).

The regulator, on the supply bench at the 5 GHz presets, gives 67 to 68 degrees of phase margin, starts
in 268 ns (tt), 410 ns (ss) and 191 ns (ff), and settles a band step in 73, 133 and 51 ns. The VREF
filter's corner is 30 us, so with bias and ladder in VREG noise is 4.6 nV/rtHz at 1 MHz and 1.1 at 40 MHz
(tt), close to the regulator's own 3.4 and 1.0. Below 1 MHz the bias core's flicker noise still sets it,
822 nV/rtHz at 10 kHz at tt. The loop suppresses most of it, and the noise budget below still finds the
regulator path the largest source of jitter. The periodic jitter figure comes from one 50 MHz tone period after 5 ns of settling.

The loop rows come from the two-run form that the specification allows, because the whole transistor
loop would take 6 to 10 hours a corner here (see the Simulation cost document). Presets come first.
Then three runs go on side by side. The lock run starts 61 ps off with the detector, bias and supply on
transistors and a behavioural oscillator and divider fitted at that corner (`model/dco.va`), goes
through acquisition in the fast gear for 80 cycles and ends with the 64 cycles that lock, lock_frequency
and lock_start read. In those 64 cycles its decisions go both ways at every corner, and the bench leaves
the lock figures out if they do not. The fast gear ends at cycle 80 of 120, so the first 23 of the 64
cycles are still in the fast gear (FP 2 and 7) and only the last 41 in the 1x gear, and the lock figures
do not yet come from the 1x gear alone (listed as open). In the final CI run only 13 (tt) and 8 (ss) of the
64 decisions were late, and the time error was still moving by about 0.1 ps a cycle at the end, so the
window holds the end of acquisition rather than a settled dither. The step run starts in lock, takes a +4 ps step on REF at cycle 0 and a
+20 ps step at cycle 40, and the loop model runs the same steps from the same presets for the step
comparison. The transistor run holds every block on
transistors for ten cycles, started in lock from a prepared state (see the failure notes, "The transistor
run started off lock" and "The transistor run's detector started cold"), and gives power and the
reference spur. The oscillator, supply and dividers start from snapshot runs, and the detector from a run
of its own over two reference cycles. REF's first edge is placed 10 ps ahead of DIV, outside the +-5 ps
shaping range, so the first decisions are judged. The run fails unless VREG moves less than 0.1 mV at its
start, the count is 20 in every cycle, the time error stays within 20 ps pp, at least one decision falls
outside +-5 ps, every such decision has the right sign, and the time error ends nearer zero than it
started. In the final CI run the time error fell from 10.0 to 6.2 ps at tt and 9.1 to 7.8 ps at ss, and all ten
decisions at each corner were judged and right. At ff the run's preparation did not bring the oscillator
within one FI code of its goal in four links (+0.292 MHz against a code of 0.251 MHz, the supply still
settling from link to link), so the loop bench failed at ff after its lock and step runs had printed
their figures, and signoff took no figure from it. The search now gets six links. Rerun alone from the CI run's presets, the
preparation at ff reached +0.035 MHz at FI 2449. That change came after the CI run and has not been
through CI.

The two halves of the two-run form do not yet agree on the lock point. In short decks made while the
transistor run was repaired (tt, transistors, detector alone with the CI run's presets), the settling
runs' detector at zero time error reads VS1 9.3 mV above its reference on average, where the transistor run's
reads 2.3 mV below. Of the 11.6 mV between the two, 5.8 mV comes from the settling deck's 20 ps step limit
and 4.2 mV from the behavioural DIV's slower edge, so the settling runs lock about 6 ps earlier than the
transistor detector would (listed as open).

Only `SIGNOFF PASS` on the last line of `signoff run` is signed off. Until every row is met,
`signoff/pending` lists what is open with its figure or reason, and the run ends in `SIGNOFF OPEN`. The
final CI run of this round ended in `SIGNOFF FAIL`, because the loop bench failed at ff_m40c in its
transistor run's preparation (mended since, not yet through CI).


## Logic, loop model and noise budget

The logic (`rtl/`, top `cupvane_ctrl`) takes the loop from reset to lock by itself. After a 0.5 us soft
start at band 8 with the VREF filter bypassed, band search counts div2's output over 64 reference cycles
and keeps the nearer of two neighbouring bands. Centring runs alongside it in CAL mode (26 decisions
discarded and 32 voted after each trim change). Frequency lock counts div2 over 128 cycles and corrects
FI by a secant step until the error is within 0.1%. The divider is then restarted on CLKREF's falling
edge, because its first DIV edge comes ten div2 input cycles after the release, and the loop closes in
the fast gear while lock detection counts DIV against REF over 256 cycles. Lock hands over to the 1x
gear. A count that later moves by 2 or more, or the integrator at either end, returns the loop to band
search, and a centring search that ends at a trim end raises `cal_fail` and leaves the loop open.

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
step, the ring's frequency against VREG with K_FI and K_FP, the divider's restart delay, and K_SPD, V_fb
and alpha from a few detector cycles) and then runs cold starts at N = 16, 18 and 20. The noise budget
(`model/noise_budget.py`) takes the ring's phase noise from its impulse sensitivity function (42 charge
kicks in one transient) and `.noise` at 24 bias points of the cycle, VREG's noise from the regulator's
`.noise` with bias and ladder in, the detector's from `.noise` of the charge source and the comparator
held in its integration phase, and quantization through (1 - 0.8 z^-1), and it refers them to the output
through the loop's transfer functions. ngspice's devices are silent in transient, so jitter and phase
noise are estimates.

![Phase noise by source, model estimate from the model bench of the final clean-clone CI run (`model/noise_plot.py`)](doc/phase_noise.png)

In the final CI run the budget gives, in ps rms from 10 kHz to 40 MHz at 5.0 GHz (model estimate):

| Source | tt_25c | ss_125c | ff_m40c |
|---|---|---|---|
| ring (thermal and flicker through its ISF) | 0.45 | 0.59 | 0.40 |
| regulator, ladder and bias through K_VREG | 1.54 | 2.30 | 1.31 |
| detector (charge source, kT/C, comparator) | 0.42 | 0.41 | 0.44 |
| shaped quantization | 0.15 | 0.13 | 0.18 |
| reference (assumed -150 dBc/Hz), dividers, buffer, FI dither | 0.11 | 0.09 | 0.13 |
| total | 1.66 | 2.41 | 1.46 |

The regulator path is the largest source at every corner. Its noise peaks near the loop's bandwidth
(8.5, 5.2 and 13 MHz at tt, ss and ff from the measured gains), where the bias core's flicker tail on VREG
is no longer suppressed. The budget also gives the time error left at the detector: 1.72, 2.45 and 1.53
ps rms. At ss that is beyond the detector's linear range of about 2 ps, so the linear estimate there is
optimistic (listed as open). The model bench's seeded noisy run in lock, with 0.5 MHz rms of white
frequency noise a cycle, keeps every cycle within 2 ps, but it leaves out the regulator's slow wander.

The cold starts of the model lock 5.2 to 6.8 us after reset (worst N = 16 at tt, 18 at ss and ff). The
parameters come from the same run: K_VREG 21.1, 13.2 and 29.6 GHz/V, K_SPD 2.31, 1.68 and 2.87 mV/ps,
V_fb 4.7 to 5.0 mV, alpha 0.82 to 0.83, and DIV restarting 91 to 127 ps late at N = 20.

## Use

| Command | What it does |
|---|---|
| `make demo` | the closed loop at the typical corner (`signoff sim signoff/cupvane.toml loop --corner tt_25c`), showing the bench's lines as it runs and ending with presets, lock window, frequency error, power, spur and the rows still open (about 25 minutes on an idle machine) |
| `make test` | what CI runs: builds from source, checks the limited transistor model against the kit's and the junction areas of every device, runs the loop filter's unit test, the d_cosim check, the behavioural loop, pytest, and `signoff run` on every configuration in `signoff/` |
| `make behavioural` | the behavioural loop alone (seconds), held to the lock rows' limits |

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
edges from the phase itself, so no step size moves them.

## Layout of the repository

| Folder | Contents |
|---|---|
| `netlist/` | one leaf block a file, the parents `vbbpd.sp` and `pll.sp`, and `junctions.py`, which writes and checks the junction areas |
| `rtl/` | the logic: `cupvane_ctrl` with the sequencer, band search, centring, loop filter, lock detection and registers |
| `model/` | the loop model (Verilog-A ring, behavioural regulator and detector, decks), the noise budget, the settling runs' Verilog-A oscillator, the d_cosim wrappers, the older Icarus behavioural loop, the limited BSIM-CMG patch |
| `analysis/` | measurement code shared by benches and model (edges, lock window, spur, power, periodic jitter) |
| `bench/` | the band, hold, supply, loop, model, detector and logic bench scripts (the loop's transistor run in `transistor.py`, the noise measurements in `noise.py`), the pulse generator deck and the demo |
| `tb/` | the loop filter's unit testbench, the logic bench and the reset test |
| `signoff/` | the configuration, the copy of the locked limits, `pending` |
| `tests/` | pytest for `analysis/`, the benches' helpers and the noise budget, the logic bench's plants (`cases/`) and the planted faults |
| `doc/` | design review, failures, simulation cost, plots |
