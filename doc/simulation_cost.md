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

## Benches

The figures below are CPU minutes from the final clean-clone CI run of this round (commit 616dc15), on an
otherwise idle 8-core machine, printed by each bench from its own processes. The band and hold figures
are the sums of their ring runs' CPU times.

| Bench | Cap a run | tt_25c | ss_125c | ff_m40c | What it runs |
|---|---|---|---|---|---|
| band, -40 C | 8 | 2.2 | 2.5 | 2.5 | ring runs on an ideal VREG at the regulator's operating point |
| band, 125 C | 8 | 2.8 | 3.3 | 3.0 | the same |
| hold | 8 | 1.1 | 1.9 | 1.5 | band centres near 5.0 GHz and the ends of the chosen band, at -40 and 125 C |
| supply | 8 | 6.1 | 6.8 | 5.9 | presets, .ac and .noise of the regulator, start-up and band step, and four tone runs (whole deck, ring alone, buffer alone, quiet) |
| loop presets | 7 | 1.4 | 1.8 | 1.6 | ring readings, FP's gain, div8to10's edge, the trim run, the detector gain run |
| loop, lock run | 30 | 11.1 | 9.9 | 12.4 | 160 reference cycles (384k, 345k and 430k iterations) |
| loop, threshold and step runs | 30 | 10.0 | 9.0 | 11.0 | the threshold run (1.1 to 1.2) and 127 cycles of the step run |
| loop, transistor run and replay | 30 | 11.8 | 8.9 | 15.7 | state preparation, 10 cycles of pll.sp, the replay of its cycles through the settling deck (0.4) |
| model | 8 | 4.7 | 4.6 | 4.7 | block measurements, div8to10's edge, three cold starts, the noise measurements, the 2^18-cycle runs (2 CPU-s) and the 2000-cycle ngspice check (40 to 52 CPU-s) |
| detector | 15 | 7.2 | 8.8 | not printed | comparator offset, nominal calibration, ten mismatch seeds; at ff the bench stopped on seed 7's charge-sharing fit before it printed its CPU time |
| logic | 2 | under 1 | | | Verilator build and 14 plants, the Icarus reset test (no corners) |
| fault stage | | | | | the band bench with the regulator fault, the model bench with the VREF filter fault and the logic bench with the synchroniser fault, every corner: 446 s of wall time |

The loop bench holds about 105 of the run's CPU minutes, against about 196 in the run of commit 4dfd95e,
before the step guard, the compiled holds and chgtol 3e-16 on the guarded decks. The lock run at tt took
384k iterations against 589k.

## CI

The final clean-clone CI run of commit 616dc15, started with an empty HOME on an otherwise idle machine,
took 1591 s for the spec stage, 446 s for the fault stage and 2071 s in all (35 minutes), against the bar
of 75. `.ci/run` printed 202.1 CPU minutes (user and system, children included), inside the bar of 250
and just above the aim of 200. It ended in `SIGNOFF OPEN`, with the three faults caught. Its figures are
those of the run of commit 76423e4, whose decks it runs unchanged (only two decks' title lines differ).

The same machine gives different CPU times for the same work from one run to the next. The lock run at tt
made 383,965 iterations in every run of these decks and took 11.1 CPU minutes in the run of 616dc15 and
11.8 in the run of 76423e4, which printed 210.7 CPU minutes in all. A clean-clone run of commit 4f0040b,
before the gain and threshold runs moved to the settling decks' path, printed 176.3 CPU minutes, and its
lock run at tt took 9.9 CPU minutes for 383,944 iterations. At the ratio of those lock runs (1.12) its
176.3 minutes would have read about 198, so most of the difference is the machine's speed. The open-loop
deck adds a prepared start to the gain runs of the loop and model benches, and its threshold run takes
less than the old one at a 5 ps step. On a machine with 2 cores the run would need at least 101 minutes of
wall time, over CI's 75.

The savings still open are, by size: the lock run's length (160 cycles, of which the figures read the
last 64 after the fast gear ends at cycle 70), the window step outside the cycles whose figures are read,
fewer runs a seed in the detector bench, the supply bench's four tone runs, and a second solve of the
supply's operating point that every settling and open-loop run makes for its detector deck after
preparing its detector.
