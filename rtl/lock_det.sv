// Lock detection on the DIV-minus-REF count. From the divider restart we add
// the div2 edges of every REF cycle and take M away, so the sum d is the time
// error in div2 periods (M of them to a DIV cycle). Lock needs |d| under 1.5 M
// (the count within one DIV cycle) for at least 256 cycles with the integrator
// off its ends, and the fast gear settled: in the last 64-cycle block late and
// early decisions differ by at most 12 and no run of equal decisions is longer
// than 16. Dithering decisions mean the phase sits in the detector's range, and
// their balance bounds the integrator's frequency error to a fifth of the fast
// gear's proportional step, the step of the 1x gear. A loop still slewing keeps
// qualifying until the count moves or SETTLE_LIMIT cycles pass. After lock a move of d by 1.5 M or
// more from its value at lock (a count change of 2 or more) or the integrator
// at either end is loss of lock.
module lock_det #(
    parameter int QUALIFY      = 256,
    parameter int SETTLE_LIMIT = 2048,
    parameter int BALANCE      = 12,
    parameter int RUN_LIMIT    = 16,
    // The counter's synchroniser takes one cycle, and the divider leaves reset on CLKREF's falling edge,
    // so the first cycle holds half a cycle of div2 edges. Both are skipped before d starts.
    parameter int LATENCY      = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [4:0] step,
    input  logic [3:0] m,
    input  logic       dec,
    input  logic       sat,
    output logic       locked,
    output logic       fail,
    output logic       loss,
    output logic [3:0] losses
);

    logic        active;
    logic [1:0]  wait_count;
    logic [11:0] qualified;
    logic [6:0]  late;
    logic [4:0]  run;
    logic        last_dec;
    logic        long_run;
    logic [11:0] diff;
    logic [11:0] diff_lock;
    logic [11:0] diff_next;
    logic [11:0] moved;
    logic [11:0] diff_abs;
    logic [11:0] moved_abs;
    logic [11:0] limit;
    logic [6:0]  late_next;
    logic        in_window;
    logic        stayed;
    logic        block_end;
    logic        balanced;

    assign diff_next = diff + {7'd0, step} - {8'd0, m};
    assign moved     = diff_next - diff_lock;
    assign diff_abs  = diff_next[11] ? -diff_next : diff_next;
    assign moved_abs = moved[11] ? -moved : moved;
    // twice the count against 3 M, so no rounding is needed
    assign limit     = 12'd3 * {8'd0, m};
    assign in_window = {diff_abs, 1'b0} < {1'b0, limit};
    assign stayed    = {moved_abs, 1'b0} < {1'b0, limit};

    // balance of the decisions over a 64-cycle block, this edge's included
    assign late_next = late + {6'd0, dec};
    assign block_end = qualified[5:0] == 6'd63;
    assign balanced  = late_next >= 7'(32 - BALANCE / 2) && late_next <= 7'(32 + BALANCE / 2);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            active     <= 1'b0;
            wait_count <= '0;
            qualified  <= '0;
            late       <= '0;
            run        <= '0;
            last_dec   <= 1'b0;
            long_run   <= 1'b0;
            diff       <= '0;
            diff_lock  <= '0;
            locked     <= 1'b0;
            fail       <= 1'b0;
            loss       <= 1'b0;
            losses     <= '0;
        end else begin
            fail <= 1'b0;
            loss <= 1'b0;
            if (start) begin
                active     <= 1'b1;
                wait_count <= 2'(LATENCY);
                qualified  <= '0;
                late       <= '0;
                run        <= '0;
                long_run   <= 1'b0;
                diff       <= '0;
                locked     <= 1'b0;
            end else if (active && wait_count != 2'd0) begin
                wait_count <= wait_count - 2'd1;
            end else if (active) begin
                diff <= diff_next;
                if (!locked) begin
                    qualified <= qualified + 12'd1;
                    late      <= block_end ? '0 : late_next;
                    last_dec  <= dec;
                    if (dec != last_dec)
                        run <= '0;
                    else if (run != '1)
                        run <= run + 5'd1;
                    long_run <= block_end ? 1'b0 : (long_run || run >= 5'(RUN_LIMIT));
                    if (!in_window || sat || qualified == 12'(SETTLE_LIMIT - 1)) begin
                        active <= 1'b0;
                        fail   <= 1'b1;
                    end else if (block_end && qualified >= 12'(QUALIFY - 1) && balanced && !long_run) begin
                        locked    <= 1'b1;
                        diff_lock <= diff_next;
                    end
                end else if (!stayed || sat) begin
                    active <= 1'b0;
                    locked <= 1'b0;
                    loss   <= 1'b1;
                    if (losses != 4'hf)
                        losses <= losses + 4'd1;
                end
            end
        end
    end

endmodule
