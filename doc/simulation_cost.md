# Simulation cost

Every figure here was measured on this machine (8 cores, one ngspice thread a run) while other benches
ran beside it, so the wall times include some sharing of the cores. All runs use the limited build of
the kit's BSIM-CMG described in the README.

## Cost of a ring cycle

The ring with its three fine banks on an ideal VREG costs 4.6 ms a time step with the kit build, or
0.23 s a ring cycle at 50 steps a cycle, and 0.32 s a cycle with the output buffer. With
bias, ladder and regulator added, as the band and preset runs simulate it, a 10 ns run at 4 ps steps
takes 25 to 40 s, or about 0.5 to 0.8 s a ring cycle. The whole loop on transistors (pll.sp, about 690
devices, with the filter through d_cosim) takes 25 to 30 CPU minutes for 47 ns (11 reference cycles) at a 4 ps maximum step. At that rate the
290 reference cycles of a whole transistor loop run would take about 11 hours a corner, so the loop bench
uses the two-run form.

## Benches

| Bench | Plan, CPU a corner | Measured | What it runs |
|---|---|---|---|
| band | 2 x 3 min | 10 to 12 min at 125 C and 16 to 21 min at -40 C (signoff sim, one corner's two temperatures side by side with five other benches beside them) | per temperature, 14 to 22 runs of 10 ns (one a band end near 4 to 5 GHz, plus the end bands), each from the supply's operating point |
| loop | 25 min | presets and trim about 7 min at tt and ss, 11 min at ff_m40c (supply states settled at -40 C); then 55 min for the settling run at tt and 65 min at ff, and 33 min for the transistor run at ff (signoff sim, 74 min in all at ff_m40c with five other benches beside it for its first 20 minutes) | presets (about 8 runs of 10 ns and two fixed-VREG runs for FP's gain), a trim run, then the settling run (254 reference cycles) and the transistor run (11 cycles) side by side |
| hold | (not in the plan) | 9 min at tt_25c, 11 min at ss_125c and ff_m40c (signoff sim, with other benches beside it) | 8 to 10 runs of 10 ns: the centres of the bands around 5.0 GHz and the ends of the chosen bands, at -40 and 125 C |
| pulsegen | (not in the plan) | about 1 min | the timing deck, 17 ns at ngspice's default 2 ps step |
| supply, detector, model, logic, flow | 5, 5, 10, 2, 15 min | not built yet | |

The band and hold benches are slower at -40 C because the operating point search of the supply blocks
fails there at most bands, so once it has failed each point is solved at 25 C and settled at -40 C by
400 ns transients (about 20 s each, two for most points), run on until VREG and VREF move less than
0.2 mV in the last 100 ns (see the failure notes, "CI ran past its two hours at the cold corners"). The loop bench misses its 25 minute plan. Its settling run is the longest part: the
detector on transistors (318 devices with bias) needs a 20 ps maximum step, and at 40 ps the run fails.
Running the two loop runs side by side keeps the bench's wall time to the longer of them.

## CI

The CI run of the version before this one was stopped at 7200 s, and a clean-clone run of it on this
machine took 7524 s for the spec stage alone, most of it in failed operating point searches at -40 C (see
the failure notes, "CI ran past its two hours at the cold corners"). The benches run side by side on the
machine's cores, so the wall time is set by the loop bench at ff_m40c, which starts when the first band
run ends (about 8 minutes in) and then takes about 71 minutes. The clean-clone CI run of commit cfc4aea
(the cold-state change) on this machine took 5150 s in all: 4754 s for the spec stage and 382 s for the
fault stage.
