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

The settling decks now hold their step to 4 ps from REF's edge to past the charge window's end and over
the DAC step, by breakpoints, so a cycle takes about 4,000 iterations where it took 3,044 at a 20 ps step
throughout (tt). The lock run takes the breakpoints only from cycle 60, ten cycles before the fast gear
ends, because acquisition reads no figure.

## Benches

The figures below are CPU minutes from the final clean-clone CI run of this round (commit 4dfd95e), on an
otherwise idle 8-core machine, printed by each bench from its own processes. signoff's jobs ran up to 17
ngspice processes on the 8 cores for most of the spec stage. The same lock run at tt took 2.15 ms an
iteration alone and 2.36 ms in CI, so the load added about a tenth.

| Bench | Cap a run | tt_25c | ss_125c | ff_m40c | What it runs |
|---|---|---|---|---|---|
| band, -40 C | 8 | 1.5 | 1.6 | 1.4 | ring runs on an ideal VREG at the regulator's operating point (ngspice time of the ring runs only) |
| band, 125 C | 8 | 1.8 | 2.1 | 1.9 | the same |
| hold | 8 | 0.7 | 1.3 | 1.0 | band centres near 5.0 GHz and the ends of the chosen band, at -40 and 125 C (ring runs only) |
| supply | 8 | 8.3 | 9.1 | 7.9 | presets, .ac and .noise of the regulator, start-up and band step, and four tone runs (whole deck, ring alone, buffer alone, quiet) |
| loop presets | 7 | 1.3 | 1.7 | 1.4 | ring readings, FP's gain, the trim run, the detector gain run |
| loop, lock run | 30 | 23.2 | 22.2 | 23.9 | 160 reference cycles (589k, 568k and 622k iterations) |
| loop, threshold and step runs | 30 | 23.1 | 22.9 | 23.9 | the threshold run (2.3 to 2.6) and 127 cycles of the step run |
| loop, transistor run and replay | 30 | 16.9 | 13.4 | 21.7 | state preparation, 10 cycles of pll.sp, the replay of its cycles through the settling deck (0.9 to 1.1) |
| pulsegen | | about 1 | about 1 | about 1 | the timing deck |
| model | 8 | 4.6 | 4.6 | 4.7 | block measurements, three cold starts, the noise measurements, the 2^18-cycle runs (3 CPU-s) and the 2000-cycle ngspice check (46 to 61 CPU-s) |
| detector | 15 | 15.7 | 19.1 | stopped at seed 7 | comparator offset, nominal calibration, ten mismatch seeds |
| logic | 2 | under 1 | | | Verilator build and 14 plants, the Icarus reset test (no corners) |
| fault stage | | | | | the band bench with the regulator fault, the model bench with the VREF filter fault and the logic bench with the synchroniser fault, every corner: 363 s of wall time |

The loop bench holds about 196 of the run's CPU minutes. Against the previous round's loop bench (105 CPU
minutes on an idle machine) the lock run grew from 121 to 160 cycles and from 3,044 to about 4,000
iterations a cycle in its last 100, the step chain gained the threshold run and the window step, and the
transistor run gained the replay. The supply bench's four tone runs take 8 to 9 CPU minutes where one took
about 2.

## CI

The final clean-clone CI run of commit 4dfd95e, started with an empty HOME on an otherwise idle machine,
took 2423 s for the spec stage, 363 s for the fault stage and 2815 s in all (47 minutes), against the bar
of 75. `.ci/run` printed 330.0 CPU minutes (user and system, children included), against the bar of 250
and the aim of 200, so the CPU bar is missed by a third (listed as open). It ended in `SIGNOFF OPEN`, with
the three faults caught. The spec stage is set by the loop bench, whose three chains a corner shared the
cores with the detector, supply and model benches and ended about 40 minutes in. An earlier clean-clone
run of commit 39b60af, before the review's small mends, took 2864 s and 335.0 CPU minutes with the same
figures except the model bench's check of its ngspice run.

On a machine with 2 cores the same run would need at least 165 minutes of wall time, over CI's 120. The
savings still open are, by size: the lock run's length (the 1x gear reached its dither by cycle 75 at tt
and ff and by cycle 81 at ss, so about 150 cycles would do), the window step outside the cycles whose
figures are read, fewer runs a seed in the detector bench, the supply bench's four tone runs, and a second
solve of the supply's operating point that every settling run makes for its detector deck after
preparing its detector. chgtol at 3e-16 was measured on the new deck and left out, because it flipped two
decisions taken 23 and 39 uV from the threshold.
