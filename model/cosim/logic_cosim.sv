// d_cosim wrapper of pi_filter for the transistor loop (Icarus, ivlng).
// The first node of each d_cosim vector is its most significant bit.
//
// inputs[16:0]
//   16 clk, 15 rst_n, 14 dec, 13 gear, 12 ns_en, 11:0 fi_preset[11:0]
//
// outputs[22:0]
//   22:11 fi[11:0], 10:8 fp[2:0], 7:4 nsu[3:0], 3:0 nsd[3:0]
//
// The loop runs whenever rst_n is high, with the register block's reset gains
// (ki 3 and 27). While rst_n is low pi_filter loads fi_preset on every CLKREF
// edge, and the outputs read the preset, FP 4 and no NS bits, which are also
// the codes pi_filter holds after its first load. The benches start the
// oscillator from these codes, so they must hold before the first edge too.
`timescale 1ps/1fs

module logic_cosim (
    input  wire [16:0] inputs,
    output wire [22:0] outputs
);

    wire        clk       = inputs[16];
    wire        rst_n     = inputs[15];
    wire        dec       = inputs[14];
    wire        gear      = inputs[13];
    wire        ns_en     = inputs[12];
    wire [11:0] fi_preset = inputs[11:0];

    wire [11:0] fi;
    wire [2:0]  fp;
    wire [3:0]  nsu;
    wire [3:0]  nsd;
    wire        sat;

    // power-on reset of the filter's own flops, one picosecond long
    reg power_on_n = 1'b0;
    initial #1 power_on_n = 1'b1;

    pi_filter filter (
        .clk       (clk),
        .rst_n     (power_on_n),
        .run       (rst_n),
        .load      (!rst_n),
        .dec       (dec),
        .gear      (gear),
        .ns_en     (ns_en),
        .ki_slow   (8'd3),
        .ki_fast   (8'd27),
        .fi_preset (fi_preset),
        .fi        (fi),
        .fp        (fp),
        .nsu       (nsu),
        .nsd       (nsd),
        .sat       (sat)
    );

    assign outputs = rst_n ? {fi, fp, nsu, nsd} : {fi_preset, 3'd4, 8'd0};

endmodule
