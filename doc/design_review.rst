Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the plan.
Each finding below was shown with a concrete failing case, and the plan was fixed before any block was
drawn. A second reading of the plan raised four more cases (R2-1 to R2-4), worked by arithmetic only.
The last column names the bench, test or run that covers each finding today, or says plainly that the
covering run is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-1
     - After band search the loop closed up to 5% off frequency. At the acquisition gear the
       integrator needed over 8 us for 150 MHz, and slips read "late" nine times in ten.
     - blocking
     - Nearest-band choice with a neighbour count, a frequency-lock step, a divider restart on a
       REF edge, and a fine range of at least 14%.
     - Fine range: band bench (both fine ends of every band near 4 to 5 GHz). Band search,
       frequency lock and the divider restart: logic bench cases ``logic_cold_n16``, ``n18`` and
       ``n20`` on the RTL, and the model bench's cold starts at N = 16, 18 and 20 (``lock_time``).
   * - DR-2
     - RST ended 0.1 ns before the next REF edge. A 15% slower delay at ss ate into the next charge
       window, and at 1.32x there was no lock point.
     - blocking at ss
     - RST from 2.2 to 2.9 ns, SHR over by 1.3 ns, and every delay-made edge keeps 30% margin when
       all delays grow by 1.32.
     - Project row ``pulse_margin`` (pulse generator deck) at every corner. The loop bench runs at
       every corner.
   * - DR-3
     - Four NS bits under a 10-bit trim weighed 0.64 mV, so the detector was a plain bang-bang
       detector and shaping did nothing.
     - serious
     - 11-bit C-2C with 7 trim bits of 5.5 mV over 4 NS bits, V_fb about 4 mV, 200 uA into 100 fF.
     - The loop bench measures the trim step at its corner (``trim_lsb_mv``), and the settling run
       closes the loop through the NS bits. The model bench measures K_SPD, V_fb and alpha on the
       detector at its corner and prints the shaping gain (``shaping_stretch``).
   * - DR-4
     - A 4-bit integrator fraction made the smallest KI step eight times KP/32, and the 2.5 MHz
       integer LSB kicked the phase by 2 ps a cycle.
     - serious
     - FI[11:0] with a 0.17 MHz LSB and a 6-bit sigma-delta fraction, FP as its own section.
     - ``tb/pi_filter_tb.sv`` (integrator step at both gears, saturation, sigma-delta mean). The noise
       budget in the model bench carries the FI dither as its own source (``jitter``).
   * - DR-5
     - The +20 ps step fell inside the final 64-cycle window, so a healthy loop read 23 ps pp.
     - blocking
     - Run order: acquisition, step, 110 compared cycles, final 64 cycles. Later the lock and the step
       went into separate runs side by side, so the step never falls in the lock window.
     - Loop bench (``lock_tt``, ``lock``, ``lock_frequency``), which leaves the lock figures out when
       the lock run's final 64 decisions all go one way.
   * - DR-6
     - Taps fed from a PTAT current moved by 1.71 over temperature, as much as the whole tap span.
     - blocking
     - IBLAD temperature compensated within 2% from -40 to 125 C.
     - Band rows at both temperatures. The band bench prints the top and bottom tap voltages.
   * - DR-7
     - Centring voted on a stale VS2 and missed the trim by up to 7.9 ps.
     - serious
     - 26 decisions discarded after each trim change, then 32 voted.
     - Logic bench: every case checks the discard and vote counts and that the trim ends within half
       an LSB of the plant's ideal code. The detector bench computes the trim per mismatch seed and
       confirms it on the detector (``static_phase_error``).
   * - DR-8
     - Ladder noise forced a 1 us VREF filter whose settling broke the 8 us lock budget.
     - blocking
     - A bypass switch (FBYP) closed through soft start and band search.
     - The switch is in ``refladder``. The model bench's cold starts run with it (``lock_time``), and its
       noise budget takes VREG's noise with the 120 us filter (``jitter``). The fault
       ``vref_filter_in_ff`` (8 fF for 8 pF) is caught on ``jitter``.
   * - DR-9
     - The CPU plan covered only the loop bench, and CI would have run 40 to 100 minutes.
     - serious
     - A CPU budget for every bench, short detector trials, faults on short benches.
     - The Simulation cost document records the measured time of every bench. The loop bench uses
       the two-run form, and its two runs go on side by side.
   * - R2-1
     - A band search residue of 3% leaves DIV within one count of REF over 32 cycles, so a
       frequency-lock step that stops on that test ends with almost no correction.
     - blocking
     - The frequency-lock step counts the 2.5 GHz div2 output over 128 REF cycles (0.08%), corrects
       FI by the measured error and repeats until within 0.1%.
     - Logic bench cases ``logic_r2_1_gain_low`` and ``logic_r2_1_gain_high`` (FI gain 15% off either
       way): frequency lock ends within 0.1% in at most three counts.
   * - R2-2
     - The fine range left after band search must also absorb the drift of VREF and of the ring from
       -40 to 125 C, and a part that locks at one end can reach the end of FI at the other.
     - serious
     - The hold bench runs band search's choice (nearest band centre) at -40 and at 125 C and checks
       that the fine range at the other temperature still holds 5.0 GHz with the worst residue, half
       a band step (project row ``drift_margin``, at least 0%). A wider fine range is the remaining fix.
     - Still open (pending). The case held: the string amplifier in ``refladder`` had an offset that
       grew with temperature and moved one code by a band and more. Fixed with a second stage; hold
       bench, transistors: margin +4.8% at tt, -0.3% at ss and -2.9% at ff, where a code moves by
       6.7% (ss) and 10.9% (ff) from -40 to 125 C against a fine range of about 20%. At ss the ring
       slows when hot and at ff it speeds up, so no single VREF slope cancels both; the next step is
       one more FI bit at the same LSB.
   * - R2-3
     - A loop slipping one cycle in 32 gives balanced decisions, so lock is declared.
     - blocking
     - Lock needs the DIV-minus-REF count within 1 over 256 cycles, and a change of 2 or more later
       is loss of lock.
     - Logic bench cases ``logic_r2_3_slip`` (a slip after lock is loss of lock) and
       ``logic_r2_3_count_off`` (a count one off over 256 cycles is not lock). The fault
       ``gray_sync_binary`` is caught by the same bench.
   * - R2-4
     - Centring votes its top trim bit before the bias current has settled and ends four codes high.
     - serious
     - Centring starts after the 0.5 us bias settling time, and the cold-start model includes it.
     - Logic bench case ``logic_r2_4_bias`` (bias settling late: centring waits), and the model bench's
       cold starts, which include the measured bias and regulator start-up.

Review of the first closed loop
-------------------------------

After the loop first settled at every corner, its netlists, benches, logic, measurement code and tests
were read again, and short decks reran the regulator alone, one all-transistor loop run at tt, the
settling deck under ``rusage`` and the supply operating point at -40 C. A last reading of the updated
plan added UP-1 to UP-5. The column "Here" says whether the repairs of this round cover the finding.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 24 8

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Here
   * - LR-1
     - The regulator's pass gate was held against ground, so VREG/VDD at 50 MHz was -4.6 to -6.0 dB and
       20 mV on VDD gave 76 to 175 ps pp of periodic jitter.
     - blocking
     - A pass gate driven from a PMOS diode on VDD through a cascoded mirror, and 3 nF at VREG.
     - Supply bench at every corner: ``supply_pj`` and the project row ``supply_rejection`` (at most
       -38.8 dB at 50 MHz).
     - yes
   * - LR-2
     - The error amplifier's 5 uA tail gave 33 to 48 nV/rtHz on VREG, about 8 ps rms of jitter.
     - blocking
     - 150 uA a side at l = 84 nm, and the VREF filter's corner moved from 1 us to 30 us because the bias
       core's flicker noise came through the ladder. With bias and ladder in, VREG noise is 4.5 nV/rtHz at
       1 MHz (tt) and 9.1 (ss), but 0.8 to 1.1 uV/rtHz at 10 kHz (final CI run, supply bench).
     - Supply bench prints the noise with and without bias and ladder. The jitter row waits for the
       model. Noise below 1 MHz is open (``vreg_noise_bias`` in the pending list).
     - partly
   * - LR-3
     - The ten-cycle transistor run was not in lock (DIV 82 to 151 ps off, ring 8 to 10 MHz fast, the
       reference divider starting at 0 V, acquisition gear).
     - blocking
     - Supply held by a stand-in at the running ring's current, FI read in that state, the detector's
       own state from a short run of it alone, references at VDD/2, 1x gear, and DIV 10 ps late so that
       the loop has an error to correct. The run fails on a VREG move of 0.1 mV or more, on a wrong sign,
       when no decision is judged, and when the error does not shrink.
     - Loop bench transistor run (``transistor_te_pp_ps``, counts, ``transistor_judged``). The settling
       runs' detector still reads about 6 ps earlier than the transistor run's (``transistor_lock_point``
       in the pending list).
     - partly
   * - LR-4
     - The spur estimator fitted a line over nine periods, so the loop's own ramp read as a tone.
     - serious
     - ``in_lock_spur``: period deviations over whole REF periods, with the tones at f_ref/2 and f_ref/5.
     - ``ref_spur``; tests with ramp and bang-bang dither.
     - yes
   * - LR-5
     - CI took 86 to 97 of 120 minutes with half the benches.
     - serious
     - Cold supply states settled at a 1 ns step after the bias start-up was mended, ring readings on an
       ideal VREG at the regulator's operating point, the supply tone at 2 ps steps, the settling run split
       into lock and step runs side by side, a phase-integrating oscillator, the loop bench started first,
       limits by count. chgtol stays at 1e-16 because 3e-16 flipped a decision at tt.
     - The Simulation cost document: every bench within its cap, and the final clean-clone CI in 45
       minutes.
     - yes
   * - LR-6
     - C2 is never reset, so shaping is (1 - 0.8 z^-1), about 14 dB in band.
     - serious
     - The model must use the circuit's own form.
     - The noise budget shapes quantization by (1 - alpha z^-1) with alpha measured on the detector
       (0.82 to 0.83), ``shaping_stretch`` 5.3 to 6.1 dB in the final CI run.
     - yes
   * - LR-7
     - In CAL mode the DIV path's own delay stays outside the trim, 8.4 ps in all against 8.
     - serious
     - Drive DIV through div8to10's output stage in the detector bench.
     - Detector bench: comparator offset, path skews, the trim computed and confirmed at c-1, c and c+1,
       three time-error trials a seed. It still takes about 30 CPU minutes a corner against its 15
       (listed as open).
     - yes
   * - LR-8
     - pi_filter: preset through the asynchronous reset, no saturation flag, FP toggling all three bits,
       gear gains off the measured gains.
     - serious
     - Synchronous load, flags, one-plate coding, gains from the measured K.
     - ``tb/pi_filter_tb.sv``, the logic bench and the synthesis check, which now fails on any flop
       without a constant reset (LL-2, LL-3).
     - yes
   * - LR-9
     - Checks that could not fail: ``make behavioural``, the d_cosim check with gear and ns_en tied,
       ``lock_frequency`` with an exact REF, extra DIV edges, four unit tests.
     - serious
     - Limits on the behavioural loop, separate drives for gear and ns_en, an edge check that raises,
       sharper tests (each shown to fail on its slip), and a lock frequency read from the oscillator's own
       input, which the settling run's comment says is still bounded by the lock window.
     - ``make test``. The synthesis check's reset rule waits for the logic.
     - partly
   * - LR-10
     - The fine bank had no input buffer (3072 fins on FI11), the dividers were released asynchronously,
       and VS1 starts each window with a pedestal.
     - minor
     - finedrv buffers FI7 to FI11 for the three banks, and a flop on CLK_DIV releases both dividers.
     - Band bench (FI LSB, span), divider decks in the failure notes. The pedestal waits for the detector
       bench.
     - partly
   * - UP-1
     - A 60-minute CI could not hold with the measures given.
     - blocking
     - A 75-minute bar with a CPU cap for each bench.
     - The Simulation cost document.
     - yes
   * - UP-2
     - The start-up table no longer held (soft start 1.5 to 2 us).
     - blocking
     - Regulator start-up within 0.5 us and a band step within 150 ns.
     - Supply bench: start-up and band step at every corner. At ss 125 C the band step took 165 ns until
       the VREF filter's capacitor went from 4 to 3 pF, and then 133 ns.
     - yes
   * - UP-3
     - The detector bench's centring search would not fit its CPU cap.
     - serious
     - Offsets and skews on small blocks, trim computed and confirmed.
     - Detector bench: comparator offset, path skews, the trim computed and confirmed at c-1, c and c+1,
       three time-error trials a seed. It still takes about 30 CPU minutes a corner against its 15
       (listed as open).
     - no
   * - UP-4
     - -34 dB at 50 MHz was derived at 15 GHz/V.
     - serious
     - -39 dB at 27.5 GHz/V.
     - Project row ``supply_rejection`` at -38.8 dB.
     - yes
   * - UP-5
     - No device set its junction areas.
     - serious
     - Areas and perimeters from the fin and gate pitch on every device, checked by ``make test``.
     - Every transistor figure; the band bench's shift is in the README.
     - yes

Review of the logic and the loop model
--------------------------------------

The logic, the loop model, the noise budget and the detector bench were built side by side, and each
found faults in the others' assumptions. The column "Here" says whether this round mends the finding.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 24 8

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Here
   * - LL-1
     - div8to10's first DIV edge comes ten div2 input cycles after its release (2.11 ns at N = 20, tt,
       model bench divider run on transistors).
       Released on CLKREF's rising edge, DIV restarted 1.4 to 1.9 ns early, outside the detector's
       window, and no cold start of the model held lock.
     - blocking
     - The divider is released on CLKREF's falling edge, so DIV starts 0.1 to 0.6 ns late, and lock
       detection skips the first half cycle of div2 edges.
     - Model bench cold starts (``lock_time``), logic bench plants with the divider's real restart phase,
       the d_cosim check of the release time.
     - yes
   * - LL-2
     - At 1x, FP toggled between 4 and 3, which switches all three plates of the bank.
     - serious
     - FP toggles 4 and 5 (one plate). The presets aim FP = 4 half a step below the mean.
     - ``tb/pi_filter_tb.sv`` and the loop bench.
     - yes
   * - LL-3
     - With the measured gains KI/KP was 1/17 to 1/24 at 1x, and the acquisition gear raised KP 7 times
       and KI 4 times.
     - serious
     - ki 3 at 1x (KI/KP 1/22 to 1/32). The fast gear uses FP 2 and 7 with ki 9, and lock also needs
       the fast gear settled.
     - Logic bench (14 cases), ``make logic-sweep`` (300 random plants), loop bench lock rows.
     - yes
   * - LL-4
     - The logic drives NSD3 (half a trim LSB) during CAL so that centring rounds to the nearest code, but
       cdac's enable NAND blocks the DAC step while CAL is high, so on transistors the search keeps the
       code below the lock point (a residue of 0 to 1 LSB, not half an LSB either way).
     - serious
     - Not mended yet. The detector bench counts the one-sided residue in its figure.
     - Detector bench (``static_phase_error``), listed as open.
     - no
   * - LL-5
     - The C-2C DAC is not monotonic at code 71 to 72 on some seeds (a step of about 0 mV at tt and -3 mV
       at ff), so a search can end two codes off there.
     - serious
     - Not mended yet (cdac sizing).
     - Detector bench seeds, listed as open.
     - no
   * - LL-6
     - A 20 ps phase step is slew-limited, so the step comparison could not see a 2x error of K_SPD or
       V_fb.
     - serious
     - The step run takes a +4 ps step at cycle 0 and a +20 ps step at cycle 40, and both are compared.
       With K_SPD or V_fb off by 2 the model differs by 25 to 89% from the right model, but a halved V_fb
       gave only 18.5% against the settling run.
     - Loop bench ``step_agreement``, ``tests/test_step_sensitivity.py``.
     - yes

Review of the logic, the model and the detector bench
-----------------------------------------------------

After the logic, the loop model and the detector bench landed, a clean clone's CI run and a fresh clone's
``make demo`` were read with short runs of their own, and the plan was read again after the third round
(PR-1 to PR-5). The rows below are the findings that this round repairs. LM-6 to LM-11 and LM-13 belong
to the detector and logic repairs, the devices and regulator round and the flow, and stay open there.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 24 8

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Here
   * - LM-1
     - With the regulator's inputs swapped the regulator latches to either rail, band by band, and which
       rail is rounding. At ff_m40c -40 C band 7 went to VDD, the band bench stopped on its pilot-current
       check, ``band_high`` got no value and the fault counted as not caught.
     - blocking
     - The band bench gives its figures at any VREG (a ring that does not run covers no part of 4.0 to
       5.0 GHz, a gap with no running band beyond it reads -100%), and the pilot current is read as the
       deck integrates it. The fault is aimed at ``band_overlap``, which read -100% at every corner and
       both temperatures with VREG forced to VDD and to 0 V on patched copies
       (``tests/faults/ldo_latch_vdd.patch``, ``ldo_latch_zero.patch``).
     - Fault stage of the final clean-clone CI run, ``tests/test_band_rails.py``.
     - yes
   * - LM-2
     - The lock figures came from a window that was still acquiring (the fast gear ended at cycle 80 of
       120), and lock_frequency cannot fail while lock passes.
     - blocking
     - The lock run goes on for 90 cycles after the fast gear and prints its figures only when every
       compare of the final 64 cycles finds the 1x gear's codes, the decisions go both ways and the means
       of the window's first and last 16 cycles lie within 1 ps. The README says what the frequency
       figure can and cannot see.
     - Loop bench lock run (``lock``, ``lock_tt``, ``lock_frequency``, ``lock_start``),
       ``tests/test_lock_window.py``.
     - yes
   * - LM-3
     - The step comparison could not pass even where model and circuit agree, because both runs walked to
       different lock points while the +4 ps step was compared.
     - blocking
     - A threshold run measures the settling deck's comparator threshold and lock point. The model takes
       the threshold as its offset, each run starts at its own lock point, and each response is taken from
       the mean of its own 20 base cycles, with the pointwise maximum kept. Model runs show a 6 ps shift
       scoring 0% and tau_fb x 2 and x 1/2 scoring 44 and 43%. The gain and threshold runs share the
       settling decks' detector, DIV path and start, so the threshold run's lock point is where the lock
       run's window dithers. The +4 ps step then scored 23.9, 23.1 and 59.0% (tt, ss, ff). At tt and ss
       the two runs' 1x-gear dither, out of phase, sets most of it, and at ff the settling run's VS2
       falls twice as far as the model's after the step, so the row stands open.
     - Loop bench ``step_agreement``, ``tests/test_step_sensitivity.py``; open in the pending list.
     - partly
   * - LM-4
     - The noise budget took the detector's gain as 1 / tau_fb while its input was 0.8 to 0.9 tau_fb rms.
       With the real sign decision the jitter at ss was 4.1 ps and 5.8 ps with 20% more ring and regulator
       noise, because the bandwidth fell to about 3 MHz.
     - serious
     - Jitter from 2^18 cycles of the loop's cycle equations on the budget's own spectra, checked against
       the ngspice model over 2000 cycles of the same noise. The 1x gear toggles FP 4 and 5 with NS code
       1110, a loop of 4.9, 3.7 and 6.5 MHz (tones in the model bench) whose jitter stays near 1 ps.
     - Model bench (``jitter``, project rows ``jitter_noise20``, ``jitter_model_check``, ``loop_bandwidth``
       and ``loop_bandwidth_noise20``).
     - done
   * - LM-5
     - The printed shaping gain compared two loops of different gain, not the shaped quantization.
     - serious
     - Shaping from two long runs of the cycle equations, NS on and NS off, on the same noise.
     - Model bench (``shaping_stretch``).
     - yes
   * - LM-12
     - The 50 MHz supply tone figure at ss held only because the output buffer's own delay cancels 75 to
       90% of the ring's term. The regulator's headroom at ss is not repaired here.
     - serious
     - The supply bench prints the ring's term (buffer on a quiet supply) and the buffer's own term beside
       ``pj_pp_ps``, each against a quiet run that takes VREG's drift off. Headroom at ss belongs to the
       devices and regulator round.
     - Supply bench (``supply_pj``, figures ``pj_ring_pp_ps`` and ``pj_buffer_pp_ps``).
     - partly

The same review found that CI cost 197 CPU minutes with half of this round's runs still to come, and the
round's first clean-clone run took 330. The settling decks now bound their step in the charge window with
a compiled step guard instead of breakpoints and run at chgtol 3e-16, and the saved start states are held
by a compiled device instead of B sources. The final clean-clone CI run of commit 616dc15 took 35 minutes
and 202.1 CPU minutes, inside the bars of 75 minutes and 250 CPU minutes (the Simulation cost document
gives every bench's share).

Review of the loop figures
--------------------------

A clean clone of 8b7dd31 ran CI on a machine that also ran two other jobs, and the loop bench's records
were read at every corner. The rows below are the findings that this round repairs: the measurements and
CI's cost. LF-1, LF-2 and LF-7 to LF-12 belong to the logic, detector, device, 5 MHz loop, corner and
supply rounds and stay open there.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 24 8

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Here
   * - LF-3
     - The step comparison failed a perfect model: the model against itself with only its dither phase
       moved read 22 to 54%, because a single +4 ps step met the two runs' two-cycle dither at opposite
       phases.
     - serious
     - Six 4 ps steps of alternating sign and a +20 ps step, spaced from the 1x gear's slew. The mean
       response is compared in pairs of cycles, with the mean overshoot and the +20 ps response beside it.
       The model against itself reads 5.6 to 14.9% at the three corners, and tau_fb doubled or halved,
       KP x 1.5 and K_DCO x 0.7 read 28.6 to 52.3%.
     - Loop bench (``step_agreement``), ``tests/test_step_sensitivity.py`` (model runs that must pass and
       must fail at every corner), ``tests/test_step_mismatch.py``.
     - yes
   * - LF-4
     - Figures moved between machines: lock at ff 1.88 against 2.06 ps, step_agreement at ff 59.0 against
       28.4%, because the bang-bang loop turns last-bit differences into another dither.
     - serious
     - The step comparison reads averages. Each loop figure's range over runs with VS2's start moved by
       1 uV either way and the step guard's fine step by 0.1% is measured at every corner (``make spread``)
       and recorded in the Simulation cost document. The runs share no state, and the d_cosim time
       reversals are shown to leave the logic's state alone by a replay of every settling run's CLKREF
       edges through the RTL.
     - ``make spread`` (outside CI), the loop bench's replay check.
     - yes
   * - LF-5
     - The lock window was the integrator's tail (22 to 24 of 64 decisions late), and lock_frequency read
       the behavioural oscillator, which ran 766 ppm slow of the transistor ring at tt.
     - serious
     - The fast gear runs to cycle 130 and the run to cycle 202. A window is settled with 40 to 60% of
       its decisions late and FI's quarter means within half a code. The fitted oscillator's error against
       the transistor ring at the window's mean codes is printed beside the frequency figure, from ring
       readings extrapolated to a zero step.
     - Loop bench (``lock``, ``lock_frequency``, figures ``lock_window_late_pct``, ``lock_window_fi_move``
       and ``osc_fit_error_ppm``), ``tests/test_lock_window.py``.
     - yes
   * - LF-6
     - The transistor run decided late in every cycle and never turned, so a detector stuck late would
       have passed.
     - serious
     - Two parts from 5 ps either side of the lock point. The run must decide both ways, judge each
       decision taken beyond 3.5 ps with the right sign, fall at the gear's high FP code and rise at its
       low one, and slew within 0.6 to 1.5 times K_FP's proportional step. The lock point comparison is
       read at the lock point from both sides.
     - Loop bench (transistor run, ``lock_point``), ``tests/test_transistor.py``.
     - yes
   * - LF-13
     - CI's cost depended on the machine: the benches started up to 14 ngspice runs on 8 cores, and a
       2-core machine would need more than CI's 120 minutes.
     - serious
     - Every ngspice run takes one of a core's worth of machine-wide slots, and the pools are sized from
       the cores. The settling and transistor decks set trtol back to 3, which their XSPICE devices had
       forced to 1. Every bench prints its CPU time.
     - CI's printed time and the Simulation cost document's table.
     - partly

The final clean-clone CI run of commit 618f7ec took 33 minutes and 184.5 CPU minutes, over the bar of 180,
and ended in ``SIGNOFF OPEN`` with the three faults caught; the run of commit e19f14a an hour before gave
the same figures and iteration counts in 32 minutes and 167.9 CPU minutes. LF-13 stays partly open for the
bar at the machine's slower speed and for the aim of 150. The step comparison is met at every corner, but
its spread over last-bit perturbations reaches its margin at ff (Simulation cost document,
"Repeatability"). Both are listed in ``signoff/pending``.
