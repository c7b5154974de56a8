// Node hold: ties a net to a saved voltage through a conductance given, in siemens, as the voltage of a
// control net. The benches start a saved state with every net held until the devices' internal nodes have
// settled, and then let go by taking the control net to 0 V.
//
// It draws I = V(g) * (V(n) - v0) out of n and nothing from g, as a B source of that expression would, but
// as a compiled device it costs a small part of the time per Newton iteration that a parsed B source does:
// a run's 186 B sources took a quarter of its time.
`include "disciplines.vams"

module node_hold(n, g);
    inout n;
    input g;
    electrical n, g;

    (*type="instance"*) parameter real v0 = 0.0;   // saved voltage (V)

    analog begin
        I(n) <+ V(g) * (V(n) - v0);
    end
endmodule
