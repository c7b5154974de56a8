// Flops the synthesis check must reject: no reset, an enable without reset, and a latch
module synth_unreset (
    input  logic clk,
    input  logic enable,
    input  logic d,
    output logic plain,
    output logic enabled,
    output logic latched
);

    always_ff @(posedge clk)
        plain <= d;

    always_ff @(posedge clk)
        if (enable)
            enabled <= d;

    always_latch
        if (enable)
            latched = d;

endmodule
