// Loop filter of the bang-bang PLL. Every CLKREF edge takes one detector
// decision, steps a saturating 12.6 fixed-point integrator by +-ki and sets FP
// to one of the gear's two codes. A first-order sigma-delta dithers the
// integrator fraction onto FI, and the NS bits return the decision just taken
// to the detector DAC. With run low the integrator holds and FP rests at 4.
//
// Gains, from the fine bank at the 5 GHz presets (FI 0.21 to 0.29 MHz a code,
// FP 0.54 to 0.81 MHz a code). At 1x FP toggles 4 and 5, one FP0 plate, so KP
// is half an FP code, 0.27 to 0.4 MHz a decision (0.25 ps a cycle). With NS code
// 1110 (tau_fb 2.2 to 3.2 ps) that puts the loop's bandwidth near 5 MHz at
// every corner. ki = 3 (3/64 FI LSB, 10 to 14 kHz a cycle) puts the zero near
// 1.5 MHz.
//
// The fast gear acquires from up to a few hundred ps after the divider restart,
// far outside the detector's linear range, so it works as a bang-bang loop. C2
// keeps 0.8 of its charge, so a decision trails the window by about 4 cycles
// and, with the logic's cycle, a slewing loop overshoots by KI x 5 at every
// reversal. The phase converges when KP is several times that. Codes 2 and 7
// (same mean 4.5, so a gear change does not move the mean frequency) with
// ki = 9 give KP = 1.65 MHz against KI x 5 = 0.19 MHz, a margin of 8.7.
module pi_filter #(
    parameter logic [2:0] FAST_HIGH = 3'd7,
    parameter logic [2:0] FAST_LOW  = 3'd2,
    parameter logic [2:0] SLOW_HIGH = 3'd5,
    parameter logic [2:0] SLOW_LOW  = 3'd4,
    parameter logic [2:0] REST      = 3'd4,
    parameter logic [3:0] NS_CODE   = 4'b1110
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        load,
    input  logic        dec,
    input  logic        gear,
    input  logic        ns_en,
    input  logic [7:0]  ki_slow,
    input  logic [7:0]  ki_fast,
    input  logic [11:0] fi_preset,
    output logic [11:0] fi,
    output logic [2:0]  fp,
    output logic [3:0]  nsu,
    output logic [3:0]  nsd,
    output logic        sat
);

    localparam logic [17:0] ACC_MAX = '1;
    localparam logic [17:0] ACC_MID = 18'h20000;

    logic [17:0] acc;
    logic [5:0]  frac_acc;

    logic [17:0] ki;
    logic [18:0] acc_up;
    logic [18:0] acc_down;
    logic [17:0] acc_next;
    logic [6:0]  frac_sum;
    logic [12:0] fi_sum;
    logic [11:0] fi_next;

    // gear select
    assign ki = {10'd0, gear ? ki_fast : ki_slow};

    // saturating integrator
    assign acc_up   = {1'b0, acc} + {1'b0, ki};
    assign acc_down = {1'b0, acc} - {1'b0, ki};

    assign acc_next = dec ? (acc_up[18] ? ACC_MAX : acc_up[17:0])
                          : (acc_down[18] ? '0 : acc_down[17:0]);

    // sigma-delta on the fraction
    assign frac_sum = {1'b0, frac_acc} + {1'b0, acc_next[5:0]};
    assign fi_sum   = {1'b0, acc_next[17:6]} + {12'd0, frac_sum[6]};
    assign fi_next  = fi_sum[12] ? 12'hfff : fi_sum[11:0];

    assign sat = (acc == '0) || (acc == ACC_MAX);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc      <= ACC_MID;
            frac_acc <= '0;
            fi       <= 12'd2048;
            fp       <= REST;
            nsu      <= '0;
            nsd      <= '0;
        end else if (load) begin
            acc      <= {fi_preset, 6'd0};
            frac_acc <= '0;
            fi       <= fi_preset;
            fp       <= REST;
            nsu      <= '0;
            nsd      <= '0;
        end else if (run) begin
            acc      <= acc_next;
            frac_acc <= frac_sum[5:0];
            fi       <= fi_next;
            if (gear)
                fp <= dec ? FAST_HIGH : FAST_LOW;
            else
                fp <= dec ? SLOW_HIGH : SLOW_LOW;
            nsu      <= (ns_en && !dec) ? NS_CODE : 4'd0;
            nsd      <= (ns_en && dec) ? NS_CODE : 4'd0;
        end else begin
            fp       <= REST;
            nsu      <= '0;
            nsd      <= '0;
        end
    end

endmodule
