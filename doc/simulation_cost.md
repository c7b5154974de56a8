# Simulation cost

BSIM-CMG device evaluation takes most of every run (61% of a settling run's time in the model itself and
another 19% in the maths library it calls), so a run costs roughly its Newton iterations times its device
instances, whatever the devices' sizes. Every bench here runs one ngspice thread a run, with the limited
build of the kit's BSIM-CMG described in the README.

## Cost of a ring cycle

The ring with its three fine banks on an ideal VREG costs about 4.6 ms a time step, or 0.23 s a ring
cycle at 50 steps a cycle, and 0.32 s a cycle with the output buffer. The whole loop on transistors
(pll.sp) takes about 1.5 to 2.4 CPU minutes a reference cycle at a 4 ps maximum step, because the
StrongARM's chgtol of 1e-16 places about three times the points that the step limit alone would. A whole
transistor loop run of some 250 reference cycles would take 6 to 10 hours a corner, so the loop bench uses
the specification's two-run form.

A settling run cycle at tt has 692 accepted and 254 rejected time points and about 3000 Newton
iterations. Half of the iterations fall in the 1.2 ns around the REF and DIV edges, where the charge
window, the DAC step and charge sharing happen, and another third around the compare and the reset.
Holding chgtol at 1e-16 only in those windows saved 7 to 13% but moved VS2 by up to 0.12 mV, as much as a
change of the maximum step from 20 to 20.1 ps does, so it was not taken. A 4 ps maximum step cost 32% more
iterations over 41 cycles and moved VS2 by 0.3 mV on average with every decision kept.

CPU time depends on the machine's load as well as on the run. The same lock run took 17.9 CPU minutes in
the CI run of commit bd37609 and 30.7 on the same machine while three other jobs ran beside it, although
both made the same steps. Comparisons of numerics are therefore made by iteration count.

The settling decks hold their step to 4 ps from REF's edge to past the charge window's end and over the
DAC step. Breakpoints did this at first, but ngspice drops to first order at every breakpoint and takes a
tenth of the gap as its next step, so each 4 ps cost four to five time points. A small compiled device
(`model/step_guard.va`) now bounds the step through OSDI's truncation call while a gate is high, and
places no breakpoints. With chgtol at 3e-16 on those decks a step run cycle takes about 2,400 iterations
at tt, against about 4,000 with breakpoints and chgtol 1e-16, and 40 cycles of the step run read VS2 within
0.05 mV of a run at a 2 ps step up to the first decision that differed, one taken 23 uV from the
threshold. The transistor run saved only 7% with 3e-16, so it keeps 1e-16.

The settling and transistor runs start from saved states, which are held for their first 20 ps. B sources
of the form V(hold) * (V(net) - saved) did this at first and took about a quarter of a settling run's
time, because ngspice evaluates their expressions at every iteration long after the hold has been let go.
A compiled device (`model/node_hold.va`) draws the same current, within a few microvolts of the B sources.

## XSPICE and the truncation error

ngspice lowers the truncation error's tolerance (trtol) from 7 to 1 in any deck with an XSPICE device,
and every deck that holds the logic through d_cosim has some. The ring alone (the transistor run's first
snapshot, ten nanoseconds) made 9,515 iterations at trtol 7 and the default chgtol, 13,807 at trtol 1
and 31,099 at trtol 1 with chgtol 1e-16, with 26% of its steps rejected. The settling and transistor decks
therefore set `xtrtol` to 3, which the `.option` line cannot override. Measured by hand on copies of the
loop bench's decks, against the decks as they were:

| Deck | Iterations | VS1 before SHR against a 2 ps guard step | Other readings |
|---|---|---|---|
| step run, 41 cycles, tt | -26% (100,741 to 74,394), CPU 165 to 122 s | within 0.39 mV (0.24 before) | first differing decision 4 uV from the threshold in the 2 ps run |
| step run, 41 cycles, ss | -22% (90,373 to 70,877) | within 0.14 mV (0.21 before) | first differing decision 30 uV from the threshold in the 2 ps run |
| step run, 41 cycles, ff | -31% (113,465 to 77,747) | within 0.81 mV (0.28 before) | first differing decision 176 uV from it |
| transistor run, 3 cycles, tt | -30% (45,705 to 31,798) | | output periods 0.019 ps rms apart, the ring 85 ppm slower, which the run's first part corrects with FI |

The guard's zones were not the cost: the DAC step's zone at 8 ps or removed changed the step run's
iterations by under 1%. trtol 7 on the transistor deck cut 53% but moved the output periods by 0.08 ps rms,
and chgtol 3e-16 there cut 7%. The loop model's cold start made 901,519, 891,651 and 886,327 iterations at
trtol 1, 3 and 7, because its maximum step and its events set the step.

## Benches

Every command bench prints `bench_cpu_min`, the CPU minutes of its own process and of every process it
waited for. The figures below come from the clean-clone CI run of commit 9c50ddd on an otherwise idle
8-core machine, with those of the clean-clone run of commit 54d237f an hour before in brackets where they
differ by more than 0.5. The two runs gave the same figures in every bench, and the same iteration counts
in the loop bench. Their sums are 237.0 and 252.4 of the 242.7 and 259.0 CPU minutes that `.ci/run`
printed; the rest is the build, pytest (whose step comparison tests make 39 model runs), the pulse
generator deck and signoff itself.

| Bench | tt_25c | ss_125c | ff_m40c | Sum | What it runs |
|---|---|---|---|---|---|
| loop | 43.6 (45.5) | 43.6 | 49.1 (50.8) | 136.3 (139.4) | presets with K_FP and K_VREG (1.7 to 2.0), the threshold run (1.0 to 1.2), the lock run of 242 cycles (12.6, 13.1, 13.9), the ring at the window's codes, the step run of 296 to 316 cycles (16.2, 18.4, 18.7), the transistor run with its preparation (10.7, 7.5, 12.0) and its replay (0.4) |
| detector | 6.4 (9.1) | 9.8 | 13.5 (12.0) | 29.7 (30.6) | comparator offset, nominal calibration, ten mismatch seeds; at ff the bench stops on seed 7's charge-sharing fit |
| supply | 6.3 (7.7) | 6.8 (8.3) | 6.2 (7.0) | 19.3 (23.0) | presets, .ac and .noise of the regulator, start-up and band step, four tone runs |
| model | 4.8 (5.8) | 4.7 (5.5) | 4.7 (5.8) | 14.2 (17.2) | block measurements, three cold starts, the noise measurements, the 2^18-cycle runs, the tone runs and the 2000-cycle check |
| band, -40 and 125 C | 1.6 + 1.7 | 1.3 + 1.9 | 1.2 + 1.9 | 9.6 (12.6) | ring runs on an ideal VREG at the regulator's operating point |
| hold | 1.0 | 1.6 | 1.2 | 3.9 (4.1) | band centres near 5.0 GHz and the ends of the chosen band, at -40 and 125 C |
| logic | | | | | 14 plants and the reset test (no corners); the bench prints no CPU figure |
| fault: model with the VREF filter fault | 4.8 | 4.6 | 5.1 | 14.5 (14.0) | the model bench |
| fault: band with the regulator fault | 1.6 + 0.7 | 1.7 + 0.6 | 4.3 + 0.7 | 9.6 (11.6) | the band bench at both temperatures; ff at -40 C took 6.4 CPU minutes in the run of 54d237f, when a latched regulator's reading took four ring runs |
| Sum | | | | 237.0 (252.4) | |

Against the round before (commit 618f7ec, 180.6 CPU minutes), the loop bench grew by 45 CPU minutes. The
1x gear at FP 4 and 5 slews a third as fast, so the step run's segments and its window after the 20 ps step
follow it from 162 to 164 cycles to 296 to 316 (about 8 CPU minutes more a corner), the lock run's window
starts 48 cycles after the gear change instead of 8 (about 2 more), and the transistor run with its
preparation took 2.4 to 3.6 more. Of the other benches the hold bench took 3.9 CPU minutes against 2.1 and
the detector 29.7 against 24.8, and neither difference was looked into.

The lock run at tt made 426,067 iterations for 242 cycles and the step run 520,951 for 296 cycles, at
trtol 3.

## CI

The final clean-clone CI run of commit 618f7ec, started with an empty HOME on an otherwise idle 8-core
machine, took 1522 s for the spec stage, 390 s for the fault stage and 1992 s in all (33 minutes), against
the bar of 45. `.ci/run` printed 184.5 CPU minutes (user and system, children included), over the bar of
180, and it ended in `SIGNOFF OPEN` with the three faults caught. The clean-clone run of commit e19f14a,
an hour before on the same machine with the same records, printed 1902 s and 167.9 CPU minutes. The bar is
therefore met only when the machine runs at its faster speed, and it is listed as open (`ci_cpu` in
`signoff/pending`). The loop bench at ff was the longest bench, 1432 s, because its three runs wait for
slots with the others.

Every ngspice run of the benches and the model takes one of as many lock-file slots as the process may use
cores (`bench/slots.py`), so the benches that signoff runs side by side, and the copies of its planted
faults, never start more runs than the machine has cores. Before, the loop and model benches each started
three runs and the detector and noise benches two, up to 14 on 8 cores, and a run of the same deck took up to
twice the CPU. The loop bench at tt under `taskset -c 0,1`, with its slots sized to the two cores, took
1010 s of wall time and 26.4 CPU minutes, against 991 s and 26.6 CPU minutes in the 8-core CI run of
e19f14a, so a 2-core machine would take CI's 168 to 185 CPU minutes in roughly 90 to 100 minutes, inside
CI's 120.

The CPU minutes of 616dc15 (202.1) fell by the single supply solve of every detector deck, by trtol 3 on
the settling and transistor decks, and by slots that keep the benches from crowding the cores, while the
lock run grew from 160 to 202 cycles and the step run from 127 to 162. To hold 180 at the slower speed the
run needs about 20 CPU minutes more, and the aim of 150 about 35. The savings still open are, by size: the
detector bench's runs a seed, the supply bench's four tone runs, the model bench's cold starts, which the
VREF filter fault's copy runs again at every corner, and chgtol 3e-16 on the transistor deck (7%).

The clean-clone CI run of commit 8e8454f (quieter regulator, tone bandwidth in the model bench) printed
1853 s and 172.1 CPU minutes, with another job's ngspice runs on the machine beside it, so it is no idle
figure. Its spec stage took 1423 s and gave the same open rows as before plus the two bandwidth rows. Its
fault stage (352 s) failed: on the regulator fault the band bench stopped at ff -40 C on a latched
regulator that flipped between its states, and on the VREF filter fault the model bench stopped because
the slipping loop had no -3 dB point among the tones. Both benches now report a figure on a rail instead
(failure notes). The tone runs cost about 5 CPU-s a corner.

The clean-clone CI run of commit 54d237f (the 1x gear at FP 4 and 5, on an otherwise idle machine)
printed 2825 s and 259.0 CPU minutes, over the bar of 45 minutes. Its spec stage took 2182 s, and the loop
bench at ff ended last, its transistor chain 26 minutes after the threshold run because the other benches
held the slots. Its fault stage took 508 s, most of it the band bench with the regulator fault at ff -40 C
(6.4 CPU minutes alone at the end). Two changes followed: a regulator more than 50 mV from VREF now gives
its first reading, and the step comparison tests run their three corners in one pool (pytest 118 s to
46 s). The clean-clone CI run of commit 9c50ddd then printed 2444 s (41 minutes) and 242.7 CPU minutes,
with a spec stage of 1945 s and a fault stage of 441 s, SIGNOFF OPEN and the three faults caught. The wall
time is inside the bar of 45 minutes by 4 minutes, and the CPU time is 63 minutes over the bar of 180
(listed as open). The savings still open are those above and the loop bench's own: the step run's 296 to
316 cycles at about 3.6 CPU seconds each, and the lock run's 242.

A third clean-clone CI run, of commit 87ee531 (documents, plots and tt parameters on top of 9c50ddd), on
the same otherwise idle machine printed 2188 s (36 minutes) and 216.7 CPU minutes, with a spec stage of
1720 s and a fault stage of 400 s that caught the three faults, and SIGNOFF OPEN. Every figure of its
benches equals that of the run of 9c50ddd, so the per-bench table above differs from it only in CPU time:
loop 38.9, 35.6 and 42.6 (117.1), detector 25.7, supply 18.8, model 13.4, band 9.7, hold 3.3, and the
faults 13.7 (model) and 9.0 (band), 210.8 in all. The same records thus took 216.7 to 242.7 CPU minutes in
two runs an hour apart. Both are over the bar of 180 (listed as open).

## Repeatability

A bang-bang loop turns a difference in the last bits of floating point into another dither. `make spread`
runs the loop bench at every corner as it stands (as is), with VS2's start moved by +1 and -1 uV in every
detector deck (up, down), and with the step guard's fine step moved by +0.1% (guard), through
`CUPVANE_PERTURB`, which CI never sets. The runs below are those of commit b282053 (the code of e19f14a but for the
step comparison's model parameters); the step comparison's figures were
read again from the same records with the model runs of e19f14a, and the as-is run equals both CI runs in
every figure. Range over margin is the spread of the four runs against the as-is figure's distance to its
limit.

| Corner | Figure | As is | Up, down, guard | Range | Range / margin |
|---|---|---|---|---|---|
| tt_25c | lock_pp_ps | 1.892 | 1.892, 1.892, 1.892 | 0 | 0.00 |
| tt_25c | freq_error_ppm | 2.074 | 2.074, 2.074, 2.075 | 0.001 | 0.00 |
| tt_25c | start_error_ps | 61.06 | 61.06, 61.05, 61.06 | 0.01 | 0.00 |
| tt_25c | step_mismatch_pct | 13.25 | 16.98, 14.29, 12.19 | 4.79 | 0.71 |
| tt_25c | lock_point_diff_ps | 0.426 | 0.404, 0.326, 0.392 | 0.100 | 0.17 |
| tt_25c | power_mw | 3.986 | 3.986, 3.986, 3.986 | 0 | 0.00 |
| tt_25c | ref_spur_dbc | -44.96 | -45.05, -45.43, -45.45 | 0.49 | 0.05 |
| ss_125c | lock_pp_ps | 1.552 | 1.552, 1.552, 1.552 | 0 | 0.00 |
| ss_125c | freq_error_ppm | 0.469 | 0.469, 0.469, 0.471 | 0.002 | 0.00 |
| ss_125c | start_error_ps | 61.33 | 61.33, 61.33, 61.33 | 0 | 0.00 |
| ss_125c | step_mismatch_pct | 12.93 | 12.93, 12.93, 12.93 | 0 | 0.00 |
| ss_125c | lock_point_diff_ps | 0.363 | 0.383, 0.385, 0.374 | 0.021 | 0.03 |
| ss_125c | power_mw | 3.786 | 3.786, 3.786, 3.786 | 0 | 0.00 |
| ss_125c | ref_spur_dbc | -45.07 | -45.06, -44.90, -45.79 | 0.89 | 0.09 |
| ff_m40c | lock_pp_ps | 2.298 | 2.427, 2.298, 2.140 | 0.287 | 0.02 |
| ff_m40c | freq_error_ppm | 4.373 | 2.584, 4.373, 3.603 | 1.79 | 0.02 |
| ff_m40c | start_error_ps | 61.57 | 61.57, 61.57, 61.57 | 0 | 0.00 |
| ff_m40c | step_mismatch_pct | 13.01 | 18.05, 15.23, 9.65 | 8.40 | 1.20 |
| ff_m40c | lock_point_diff_ps | 0.062 | 0.044, 0.052, 0.035 | 0.027 | 0.03 |
| ff_m40c | power_mw | 4.077 | 4.077, 4.077, 4.077 | 0 | 0.00 |
| ff_m40c | ref_spur_dbc | -46.05 | -45.71, -45.71, -46.12 | 0.41 | 0.04 |

The lock windows held 43.8, 46.9 and 45.3% of their decisions late in every run but one (43.8% at ff, up)
and moved FI by the same fraction of a code, and the fitted oscillator's error against the ring did not
move. The step comparison is the one figure whose spread reaches its margin. With the gain run's K_SPD in
the model it read 11.8 to 14.7% at tt and 16.0 to 20.9% at ff over the same runs, one of them over the
limit. Its three shares each take a largest difference, of paired means over six segments (the pairs and
the overshoot) or cycle by cycle (the large step), and the dither still moves them by a few tenths of a
picosecond. Six more segments would narrow it by about a third, at about 4.5 CPU minutes a corner.
