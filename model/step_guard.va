// Step guard: holds the transient step to `fine` while its gate is high, and places no breakpoints.
//
// The settling decks and the detector bench step the detector's charge window finely and the rest of the
// cycle coarsely. Breakpoints every few picoseconds did that before, but ngspice cuts the integration
// order to one and the next step to a tenth of the gap at every breakpoint, so each 4 ps of window cost
// four to five time points. $bound_step reaches ngspice's step control through OSDI's truncation call
// instead, and the window is stepped at `fine` with the trapezoidal rule.
`include "disciplines.vams"

module step_guard(g);
    input g;
    electrical g;

    (*type="instance"*) parameter real fine = 4e-12 from (0:inf);   // largest step while the gate is high (s)
    parameter real level = 0.5;                 // gate threshold (V)

    analog begin
        I(g) <+ 0.0;                            // draws nothing from the gate
        if (V(g) > level)
            $bound_step(fine);
    end
endmodule
