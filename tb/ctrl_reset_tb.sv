// Reset test of cupvane_ctrl (Icarus): every output must be 0 or 1 after reset
`timescale 1ps/1fs

module ctrl_reset_tb;

    reg        clk_ref = 1'b0;
    reg        clk_count = 1'b0;
    reg        rst_n;
    reg        dec = 1'bx;
    reg        reg_we = 1'b0;
    reg  [3:0] reg_addr = 4'h0;
    reg  [7:0] reg_wdata = 8'd0;

    wire [7:0]  reg_rdata;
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

    cupvane_ctrl dut (
        .clk_ref   (clk_ref),
        .clk_count (clk_count),
        .rst_n     (rst_n),
        .dec       (dec),
        .reg_we    (reg_we),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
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

    wire [49:0] outputs = {en, band, fbyp, fi, fp, nsu, nsd, trim, cal, sel, div_rstn, locked, cal_fail, reg_rdata};

    // outputs of the expected reset state: en 0, band 8, fbyp 1, FI 2048, FP 4, trim 64, sel 2
    localparam [49:0] RESET_STATE = {1'b0, 4'd8, 1'b1, 12'd2048, 3'd4, 4'd0, 4'd0, 7'd64, 1'b0, 2'd2,
                                     1'b0, 1'b0, 1'b0, 8'd20};

    integer unknowns = 0;
    integer wrong = 0;

    task count_unknowns(input [255:0] when);
        integer bit_index;
        begin
            for (bit_index = 0; bit_index < 50; bit_index = bit_index + 1)
                if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                    unknowns = unknowns + 1;
                    $display("unknown output bit %0d %0s: %b", bit_index, when, outputs);
                end
        end
    endtask

    integer address;

    initial begin
        // rst_n starts unknown, as at power-up; reset asserted with no clock at all must set every output
        #100;
        rst_n = 1'b0;
        #100;
        count_unknowns("in reset before any clock");
        if (outputs !== RESET_STATE) begin
            wrong = wrong + 1;
            $display("reset state %b, expected %b", outputs, RESET_STATE);
        end

        // both clocks running in reset, the decision still unknown
        fork
            repeat (20) begin
                #2000 clk_ref = 1'b1;
                #2000 clk_ref = 1'b0;
            end
            repeat (200) begin
                #200 clk_count = 1'b1;
                #200 clk_count = 1'b0;
            end
        join
        count_unknowns("in reset with clocks");

        // release, with a known decision, and run through soft start into band search
        dec = 1'b0;
        rst_n = 1'b1;
        fork
            repeat (200) begin
                #2000 clk_ref = 1'b1;
                #2000 clk_ref = 1'b0;
            end
            repeat (2000) begin
                #200 clk_count = 1'b1;
                #200 clk_count = 1'b0;
            end
        join
        for (address = 0; address < 16; address = address + 1) begin
            reg_addr = address;
            #1;
            count_unknowns("after reset");
        end

        $display("reset_unknowns = %0d", unknowns);
        $display("reset_state_mismatches = %0d", wrong);
        $finish;
    end

endmodule
