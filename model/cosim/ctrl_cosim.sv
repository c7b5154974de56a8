// d_cosim wrapper of cupvane_ctrl for the ngspice loop model (Icarus, ivlng).
// The first node of each d_cosim vector is its most significant bit.
//
// inputs[16:0]
//   16 clk_ref, 15 clk_count, 14 rst_n, 13 dec, 12 reg_we,
//   11:8 reg_addr[3:0], 7:0 reg_wdata[7:0]
//
// outputs[49:0], as the ports outputs_high[49:25] and outputs_low[24:0]
//   49 en, 48:45 band[3:0], 44 fbyp, 43:32 fi[11:0], 31:29 fp[2:0],
//   28:25 nsu[3:0], 24:21 nsd[3:0], 20:14 trim[6:0], 13 cal, 12:11 sel[1:0],
//   10 div_rstn, 9 locked, 8 cal_fail, 7:0 reg_rdata[7:0]
`timescale 1ps/1fs

module ctrl_cosim (
    input  wire [16:0] inputs,
    output wire [49:25] outputs_high,
    output wire [24:0]  outputs_low
);

    wire        en;
    wire [3:0]  band;
    wire        fbyp;
    wire [11:0] fi;
    wire [2:0]  fp;
    wire [3:0]  nsu;
    wire [3:0]  nsd;
    wire [6:0]  trim;
    wire        cal;
    wire [1:0]  sel;
    wire        div_rstn;
    wire        locked;
    wire        cal_fail;
    wire [7:0]  reg_rdata;

    cupvane_ctrl ctrl (
        .clk_ref   (inputs[16]),
        .clk_count (inputs[15]),
        .rst_n     (inputs[14]),
        .dec       (inputs[13]),
        .reg_we    (inputs[12]),
        .reg_addr  (inputs[11:8]),
        .reg_wdata (inputs[7:0]),
        .reg_rdata (reg_rdata),
        .en        (en),
        .band      (band),
        .fbyp      (fbyp),
        .fi        (fi),
        .fp        (fp),
        .nsu       (nsu),
        .nsd       (nsd),
        .trim      (trim),
        .cal       (cal),
        .sel       (sel),
        .div_rstn  (div_rstn),
        .locked    (locked),
        .cal_fail  (cal_fail)
    );

    // The Icarus shim of d_cosim stalls ngspice at the first time step when one port is wider than
    // 32 bits, so the output vector is split in two ports. The deck's node list is the same, because
    // d_cosim takes the ports in order, each from its most significant bit.
    assign {outputs_high, outputs_low} = {en, band, fbyp, fi, fp, nsu, nsd, trim, cal, sel, div_rstn, locked,
                                          cal_fail, reg_rdata};

endmodule
