// Behavioural oscillator and divider: DIV runs at V(freq)*gain/n with a rail-to-rail edge.
`include "disciplines.vams"
`include "constants.vams"

module dco(freq, div);
    input freq;
    output div;
    electrical freq, div;
    electrical dev;

    parameter real gain = 1e9 from (0:inf);          // Hz of output frequency a volt
    parameter real n = 20 from [1:inf);               // division ratio
    parameter real f_ref = 250e6 from (0:inf);        // nominal DIV frequency
    parameter real phase = 0 from [0:1);              // DIV phase at time 0, in cycles
    parameter real vdd = 0.7 from (0:inf);
    parameter real width = 0.02 from (0:1);           // edge, as a share of the sine's amplitude
    parameter real rout = 100 from (0:inf);
    parameter real scale = 1e-12 from (0:inf);        // capacitance of the deviation state

    real cycles;

    analog begin
        // phase deviation
        // V(dev) integrates (f/n - f_ref) in cycles of DIV. It stays small while the loop holds the
        // frequency, so reltol cannot eat into it, and trap integrates it exactly while V(freq) is
        // piecewise linear. The large part of the phase, f_ref*t, is taken from the time itself.
        // The state has no DC solution unless f = n*f_ref, so decks start it with uic.
        I(dev) <+ scale * ddt(V(dev));
        I(dev) <+ -scale * (V(freq) * gain / n - f_ref);

        // divider edge
        cycles = f_ref * $abstime + V(dev) + phase;
        I(div) <+ (V(div) - vdd * 0.5 * (1 + tanh(sin(`M_TWO_PI * cycles) / width))) / rout;
    end
endmodule
