# Loop model

The loop model is an ngspice deck in which every analog block is a behavioural equation and the logic is
the project's RTL through d_cosim. It runs a cold start from reset to lock in about a minute, where the
transistor loop needs hours, so it gives the lock time and the loop's behaviour under noise.

## Blocks

| Block | Model | Parameters (measured by bench/model.py) |
|---|---|---|
| bias | first-order start after EN | `tau_bias`, fitted to the transistor start-up time |
| refladder | the selected tap's voltage through a first-order filter, fast while FBYP is high | `vtap0` to `vtap15` (DC solution), `tau_fast`, `tau_filter` (Rfilt Cfilt at the corner's scales, 21.6 to 39.6 us) |
| ldo | VREG follows VREF with one time constant | `tau_reg`, from a band step |
| ring | f = F(VREG) + K_FI (FI − 2048) + K_FP FP, F piecewise linear | `vr1`..`vr5`, `fr1`..`fr5` (ring on an ideal VREG), `k_fi`, `k_fp` |
| dividers | DIV and div2's output from the oscillator's phase, restarted in phase by div_rstn | `div_delay16`, `div_delay18`, `div_delay20` |
| detector | VS1 = v_zero + K_SPD (te), clamped to the window, plus the DAC step; VS2[k] = (1 − α) VS1 + α VS2[k−1]; decision against VDD/2 + offset at REF's falling edge (offset 0 in cold starts, the settling deck's measured threshold in the step comparison) | `k_spd`, `t_mid`, `t_top`, `v_zero`, `trim_lsb`, `v_fb`, `alpha`, `offset` |

The ring (ring.va) integrates only the bounded phase deviation, as dco.va does for the settling runs, and
takes f_ref·t from the time. It also gives the time error te of DIV against REF directly from the two
phases. We form the detector's window from that te and never from edge times, because adc_bridge places
a digital edge up to one time step late. The detector's phases (sample, form, share, compare) only order
the steps of a cycle, so their own timing does not matter. During centring (CAL high) te is taken as zero.

## Decks

| Deck | Logic | Use |
|---|---|---|
| cold_start.sp | cupvane_ctrl (ctrl_cosim.vvp) | reset to lock at N = 16, 18 or 20; the N register is written in the second REF cycle |
| step.sp | pi_filter alone (logic_cosim.vvp) | runs started in lock at a preset band, FI and TRIM: phase steps on REF, seeded frequency noise |

Both decks include `params.inc` (the model's parameters), `run.inc` (the run's settings) and
`loop_analog.inc`. loop_model.py writes the first two and prepares a run folder with ring.osdi and the
logic's .vvp. To run a cold start by hand with the parameters of the tt_25c model bench, use
`make model-run` and look at build/model/cold_start.txt. Those parameters sit in `params_tt.json`, which
`make params-tt` writes from a model bench run (`take_params.py`) along with a note of the run it came from.

The frequency noise option adds a Gaussian frequency error held for one reference cycle (trrandom,
seeded by `.option seed`), because trnoise cannot be seeded. `loop_model.noise_run` instead drives
step.sp cycle by cycle with a given sequence: a frequency error on the ring and a delay on REF as the
detector sees it. The model bench feeds it the first 2000 cycles of the noise that the noise budget's
time-domain runs use, and compares the two (see the noise budget in `noise_budget.py`).
