// Behavioural ring and dividers of the loop model, a sibling of dco.va with a divider reset and div2's output
`include "disciplines.vams"
`include "constants.vams"

module ring_loop(freq, n, rstn, delay, lag, div, half, te);
    input freq, n, rstn, delay, lag;
    output div, half, te;
    electrical freq, n, rstn, delay, lag, div, half, te;
    electrical dev;

    parameter real gain = 1e9 from (0:inf);           // Hz of output frequency a volt
    parameter real f_ref = 250e6 from (0:inf);
    parameter real ref_phase = 0 from [0:1);          // REF phase at time 0, in cycles
    parameter real vdd = 0.7 from (0:inf);
    parameter real width = 0.02 from (0:1);           // DIV edge, as a share of the sine's amplitude
    parameter real half_width = 0.3 from (0:1);       // div2's edge, kept soft because only its count matters
    parameter real rout = 100 from (0:inf);
    parameter real scale = 1e-12 from (0:inf);        // capacitance of the deviation state
    parameter real hold = 0.1 from (0:inf);           // conductance that pins the state in reset

    real cycles, ref_cycles, error, running;

    analog begin
        running = V(rstn) > 0.5 * vdd ? 1.0 : 0.0;

        // phase deviation
        // As in dco.va, V(dev) integrates only (f/n - f_ref) in DIV cycles and f_ref*t comes from the time.
        // While the divider is held in reset the state is pinned to the phase that DIV has when it is
        // released on a REF edge, V(lag) ps behind it, so it stays bounded through a reset of any length.
        I(dev) <+ scale * ddt(V(dev));
        I(dev) <+ -scale * running * (V(freq) * gain / max(V(n), 1.0) - f_ref);
        I(dev) <+ hold * (1.0 - running) * (V(dev) - (ref_phase - 1e-12 * f_ref * V(lag)));

        cycles = f_ref * $abstime + V(dev);
        ref_cycles = f_ref * ($abstime - 1e-12 * V(delay)) + ref_phase;

        // time error of DIV against REF in ps, wrapped to half a reference period either way
        // V(delay) is REF's own delay in ps, for steps on REF.
        error = ref_cycles - cycles;
        error = error - floor(error + 0.5);
        I(te) <+ (V(te) - 1e12 * error / f_ref) / rout;

        // DIV and div2's output
        I(div) <+ (V(div) - vdd * 0.5 * (1 + tanh(sin(`M_TWO_PI * cycles) / width))) / rout;
        I(half) <+ (V(half) - running * vdd * 0.5 * (1 + tanh(sin(`M_PI * V(n) * cycles) / half_width))) / rout;
    end
endmodule
