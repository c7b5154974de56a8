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

## Benches

The figures below are CPU minutes from the final clean-clone CI run (commit 7da741e), printed by each
bench from its ngspice processes. With the model and detector benches added, signoff's eight jobs ran
between 12 and 16 ngspice processes on the 8 cores for most of the spec stage, and every run's CPU time
grew with it: the band runs took 6.0 to 8.3 CPU minutes against 2.0 to 3.0 in the previous CI run of
the same decks, so the caps below are not held in this run.

| Bench | Cap a run | tt_25c | ss_125c | ff_m40c | What it runs |
|---|---|---|---|---|---|
| band, -40 C | 8 | 6.0 (13 ring runs) | 6.5 (15) | 6.4 (13) | 5 ns ring runs on an ideal VREG at the regulator's operating point, both fine ends of the bands near 4 to 5 GHz and the end bands |
| band, 125 C | 8 | 7.5 (19) | 8.3 (21) | 7.8 (19) | the same |
| hold | 8 | 3.3 | 5.3 | 4.2 | band centres near 5.0 GHz and the ends of the chosen band, at -40 and 125 C |
| supply | 8 | 4.9 | 5.4 | 4.6 | presets on a fixed VREG, .ac and .noise of the regulator, start-up and band step, one 50 MHz tone period at 2 ps steps |
| loop presets | 7 | 2.6 | 3.3 | 3.2 | about 8 ring readings, two fixed-VREG runs for FP's gain, the trim run |
| loop, lock run | 30 | 27.7 | 24.6 | 29.7 | 121 reference cycles, detector and bias on transistors |
| loop, step run | 30 | 28.1 | 24.5 | 30.1 | 121 reference cycles, the same |
| loop, transistor run | 30 | 27.9 | 21.4 | failed in its preparation | state preparation (snapshots, the detector alone) and 10 cycles of pll.sp, CPU time of every process |
| pulsegen | | about 1 | about 1 | about 1 | the timing deck |
| model | 8 | 7.7 | 7.5 | 8.1 | supply start-up and band step, one ring sweep on an ideal VREG, the divider restart, five detector cycles, three cold starts of the loop model side by side, the noise measurements (ISF transient, .noise at 24 bias points, regulator and detector .noise) and one noisy model run |
| detector | 15 | 29.0 | 35.1 | stopped at seed 7 | comparator offset, nominal calibration, then ten mismatch seeds two at a time, each with its CAL cycles and three time-error trials |
| logic | 2 | 0.4 | | | Verilator build and 14 plants, the Icarus reset test (no corners) |
| fault stage | 12 | | | | the band bench with the regulator fault, the model bench with the VREF filter fault and the logic bench with the synchroniser fault, every corner: 935 s (15.6 minutes) of wall time, over the stage's 12 |

In the previous CI run (commit c8e8efb, fewer benches) every bench kept its cap. The band bench took 8.8 to 19.7 CPU minutes a run before its ring readings
moved onto an ideal VREG at the regulator's operating point (see the failure notes, "The f against VREG
line misread on the stiff regulator"), and the supply bench's tone run took half its time at 1 ps steps.
The tone deck of an earlier CI run at tt, rerun at both steps on transistors, read 0.160 ps pp at 1 ps
and 0.206 ps at 2 ps. The lock and step runs took 15.6 to 19.4 CPU
minutes in an earlier CI run of the same benches, so the spread between runs is about 20%.

## CI

The final clean-clone CI run of commit 7da741e on this machine, started with an empty HOME, took 3272 s
for the spec stage, 935 s for the fault stage and about 4290 s in all (71.5 minutes), against the bar of
75. It ended in `SIGNOFF FAIL`: the loop bench failed at ff_m40c in its transistor run's preparation (see
the failure notes, "Transistor run's preparation ran out of links at ff"), so lock, lock_frequency,
lock_start and ref_spur had no value there. The three faults were caught. The spec stage is set by the
loop bench, whose three runs a corner shared the cores with the model and detector benches and ended
about 54 minutes in. The detector bench alone holds about 100 CPU minutes of the stage at twice its cap,
so bringing it to its cap is what brings CI back well inside the bar.

The previous clean-clone CI run (commit c8e8efb), before the model, detector and logic benches, took
2724 s (45 minutes) and ended in `SIGNOFF OPEN` with only pending rows failing.
