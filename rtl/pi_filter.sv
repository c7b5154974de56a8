// Loop filter of the bang-bang PLL. Every CLKREF edge takes one detector
// decision and steps a saturating 12.6 fixed-point integrator by +-ki. The
// proportional section switches FP between a fast and a slow code whose mean
// is 3.5 in both gears, so a gear change never moves the mean frequency. A
// first-order sigma-delta dithers the integrator fraction onto FI, and the
// NSU/NSD bits return the decision just taken to the detector DAC.
module pi_filter #(
    parameter logic [2:0]  fast1   = 3'd4,
    parameter logic [2:0]  slow1   = 3'd3,
    parameter logic [2:0]  fast4   = 3'd7,
    parameter logic [2:0]  slow4   = 3'd0,
    parameter logic [17:0] ki1     = 18'd4,
    parameter logic [17:0] ki4     = 18'd16,
    parameter logic [3:0]  ns_code = 4'b1100
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        dec,
    input  logic        gear,
    input  logic        ns_en,
    input  logic [11:0] fi_preset,
    output logic [11:0] fi,
    output logic [2:0]  fp,
    output logic [3:0]  nsu,
    output logic [3:0]  nsd
);

    localparam logic [17:0] ACC_MAX = '1;

    logic        loaded;
    logic [17:0] acc_q;
    logic [17:0] acc;
    logic [5:0]  frac_acc;
    logic [11:0] fi_q;

    logic [2:0]  fast;
    logic [2:0]  slow;
    logic [17:0] ki;
    logic [18:0] acc_up;
    logic [18:0] acc_down;
    logic [17:0] acc_next;
    logic [6:0]  frac_sum;
    logic [12:0] fi_sum;
    logic [11:0] fi_next;

    // gear select
    assign fast = gear ? fast4 : fast1;
    assign slow = gear ? slow4 : slow1;
    assign ki = gear ? ki4 : ki1;

    // The integrator reads as the preset until the first edge after reset, so
    // every flop has a constant reset value and FI sits at fi_preset in reset.
    assign acc = loaded ? acc_q : {fi_preset, 6'd0};
    assign fi  = loaded ? fi_q : fi_preset;

    // saturating integrator
    assign acc_up   = {1'b0, acc} + {1'b0, ki};
    assign acc_down = {1'b0, acc} - {1'b0, ki};

    assign acc_next = dec ? (acc_up[18] ? ACC_MAX : acc_up[17:0])
                          : (acc_down[18] ? '0 : acc_down[17:0]);

    // sigma-delta on the fraction
    assign frac_sum = {1'b0, frac_acc} + {1'b0, acc_next[5:0]};
    assign fi_sum   = {1'b0, acc_next[17:6]} + {12'd0, frac_sum[6]};
    assign fi_next  = fi_sum[12] ? 12'hfff : fi_sum[11:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            loaded   <= 1'b0;
            acc_q    <= '0;
            frac_acc <= '0;
            fi_q     <= '0;
            fp       <= fast1;
            nsu      <= '0;
            nsd      <= '0;
        end else begin
            loaded   <= 1'b1;
            acc_q    <= acc_next;
            frac_acc <= frac_sum[5:0];
            fi_q     <= fi_next;
            fp       <= dec ? fast : slow;
            nsu      <= (ns_en && !dec) ? ns_code : 4'd0;
            nsd      <= (ns_en && dec) ? ns_code : 4'd0;
        end
    end

endmodule
