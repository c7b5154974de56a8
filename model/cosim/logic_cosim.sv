// d_cosim wrapper of pi_filter for the transistor loop (Icarus, ivlng)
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

    pi_filter filter (
        .clk       (clk),
        .rst_n     (rst_n),
        .dec       (dec),
        .gear      (gear),
        .ns_en     (ns_en),
        .fi_preset (fi_preset),
        .fi        (fi),
        .fp        (fp),
        .nsu       (nsu),
        .nsd       (nsd)
    );

    assign outputs = {fi, fp, nsu, nsd};

endmodule
