// Reference clock with a phase step, for the behavioural loop
`timescale 1ps/1fs

module reference_source (
    output reg ref_clk
);

    real    period;
    real    first;
    real    step;
    integer step_cycle;
    integer cycle;
    real    next;

    initial begin
        if (!$value$plusargs("ref_period=%g", period))     period = 4.0e-9;
        if (!$value$plusargs("ref_first=%g", first))       first = 1.0e-9;
        if (!$value$plusargs("ref_step=%g", step))         step = 20e-12;
        if (!$value$plusargs("step_cycle=%d", step_cycle)) step_cycle = 140;
        ref_clk = 1'b0;
        cycle = 0;
        next = first;
        forever begin
            #((next - $realtime * 1.0e-12) * 1.0e12) ref_clk = 1'b1;
            #(period * 0.5e12) ref_clk = 1'b0;
            cycle = cycle + 1;
            next = first + cycle * period + ((cycle >= step_cycle) ? step : 0.0);
        end
    end

endmodule
