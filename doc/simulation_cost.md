# Simulation cost

BSIM-CMG device evaluation takes about 89% of every run, so a run costs roughly its time points times
its device instances, whatever the devices' sizes. Every bench here runs one ngspice thread a run, with
the limited build of the kit's BSIM-CMG described in the README.

## Cost of a ring cycle

The ring with its three fine banks on an ideal VREG costs about 4.6 ms a time step, or 0.23 s a ring
cycle at 50 steps a cycle, and 0.32 s a cycle with the output buffer. A 70 ns deck of the regulated ring
with bias, ladder and the first regulator took 548 s of analysis with the banks driven straight from the
logic, 987 s with input chains in each bank (216 devices more) and 474 s with the shared finedrv (32
devices more), on a machine shared with other runs. The whole loop on transistors (pll.sp) takes about
2.4 CPU minutes a reference cycle at a 4 ps maximum step, so a whole transistor loop run of some 250
reference cycles would take about 10 hours a corner, and the loop bench uses the specification's
two-run form.

## Benches

The figures below are CPU minutes from the clean-clone CI run of this version (commit b4e29e4 with the
benches as they are now), printed by each bench from its ngspice processes. That run kept 8 to 14
processes on the 8 cores for most of its length, and a 9 ns ring deck that costs 15 CPU seconds on an
idle machine cost 44 s on a loaded one, so these figures are higher than the same runs alone.

| Bench | Cap a run | tt_25c | ss_125c | ff_m40c | What it runs |
|---|---|---|---|---|---|
| band, -40 C | 8 | 8.8 (13 runs) | 10.5 (16) | 9.0 (13) | 9 ns ring runs at both fine ends of the bands near 4 to 5 GHz and of the end bands |
| band, 125 C | 8 | 11.9 (19) | 19.7 (33) | 11.6 (18) | the same |
| hold | 8 | 5.4 | 8.6 | 5.7 | centres of the bands around 5.0 GHz and the ends of the chosen band, at -40 and 125 C |
| supply | 8 | 8.7 | 9.3 | 8.5 | presets on a fixed VREG, .ac and .noise of the regulator, start-up and band step, one 50 MHz tone period at 1 ps steps |
| loop presets | 7 | 4.4 | 8.7 | 4.4 | about 8 ring runs, two fixed-VREG runs for FP's gain, the trim run |
| loop, lock run | 30 | 29.2 | 26.8 | 32.6 | 121 reference cycles, detector and bias on transistors |
| loop, step run | 30 | 29.3 | 25.7 | 32.3 | 121 reference cycles, the same |
| loop, transistor run | 30 | 41.2 | 32.3 | 45.3 | state preparation and 10 cycles of pll.sp; these figures are ngspice's own analysis time, which is wall time, so they include the waiting of a loaded machine (22.5 CPU minutes at tt on a lighter load, with state preparation) |
| pulsegen | | about 1 | about 1 | about 1 | the timing deck |

After the CI run the lock run's 4x gear was lengthened from 48 to 80 cycles. Rerun alone with the CI
run's presets, six lock runs side by side, it took 28.4 (tt), 26.1 (ss) and 32.1 (ff) CPU minutes, the
same as before within the load's spread.

The band bench misses its cap at every corner and temperature in this run. At ss 125 C it made 33 runs
where 20 were needed, because 13 were repeated: its rule repeats a run whose operating point lies more
than 2.5 times the fitted VREG spread outside the fit, and with the new regulator VREG moves only 0.1 to
0.5 mV in a run, so the spread is tiny and the rule fires on offsets that move the reading by a few
megahertz. The loop bench's presets at ss and its settling runs at ff also miss their caps. These misses
are listed in `signoff/pending` (band_cpu and loop_cpu).

## CI

The clean-clone CI run of commit b4e29e4 on this machine, started with an empty HOME, took 3753 s for the
spec stage, 203 s for the fault stage and 3975 s in all (66 minutes, against the bar of 75). The commits
after it change only documents, the pending list and bench code that gives the same decks (one shared
ring description, checked to produce identical text). The spec stage is set by the loop bench at
ff_m40c: signoff ran the benches in the order of the configuration, eight at a time, so that bench
started only when the first band run ended, about nine minutes in, and its three runs then took about 42
minutes side by side beside the other corners' runs. Listing the loop bench first would start all three
corners at once; that order has not been run.
