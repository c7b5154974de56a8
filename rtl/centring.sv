// Lock-point centring. With CAL high both detector inputs come from REF, and a
// successive approximation sets the 7 trim bits from the top. C2 keeps 0.8^k
// of its earlier level, so after every trim change the first 26 decisions are
// dropped and the next 32 are voted. A late majority means VS1 sits above the
// comparator's threshold, so the trial bit is cleared. A result at either
// trim end means the offset is outside the trim range, and cal_fail is raised.
module centring #(
    parameter int DISCARD = 26,
    parameter int VOTES   = 32
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       dec,
    input  logic       ovr_en,
    input  logic [6:0] ovr,
    output logic [6:0] trim,
    output logic       cal,
    output logic       done,
    output logic       cal_fail
);

    localparam int STEP = DISCARD + VOTES;

    logic [2:0] bit_index;
    logic [5:0] cycle;
    logic [5:0] late;
    logic [6:0] trial_bit;
    logic [6:0] next_bit;
    logic [6:0] kept;
    logic       last_cycle;
    logic       clear_bit;
    logic       voting;

    assign trial_bit  = 7'd1 << bit_index;
    assign next_bit   = trial_bit >> 1;
    assign last_cycle = cycle == 6'(STEP - 1);
    assign voting     = cycle >= 6'(DISCARD);
    // the vote of this edge counts too
    assign clear_bit  = ({1'b0, late} + {6'd0, dec}) > 7'(VOTES / 2);
    assign kept       = clear_bit ? (trim & ~trial_bit) : trim;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim      <= 7'd64;
            cal       <= 1'b0;
            done      <= 1'b0;
            cal_fail  <= 1'b0;
            bit_index <= 3'd6;
            cycle     <= '0;
            late      <= '0;
        end else if (start) begin
            done      <= ovr_en;
            cal       <= !ovr_en;
            cal_fail  <= 1'b0;
            trim      <= ovr_en ? ovr : 7'd64;
            bit_index <= 3'd6;
            cycle     <= '0;
            late      <= '0;
        end else if (cal) begin
            if (last_cycle) begin
                cycle <= '0;
                late  <= '0;
                if (bit_index == 3'd0) begin
                    trim     <= kept;
                    cal      <= 1'b0;
                    done     <= 1'b1;
                    cal_fail <= (kept == 7'd0) || (kept == 7'd127);
                end else begin
                    trim      <= kept | next_bit;
                    bit_index <= bit_index - 3'd1;
                end
            end else begin
                cycle <= cycle + 6'd1;
                if (voting && dec)
                    late <= late + 6'd1;
            end
        end
    end

endmodule
