// Lock detection on the DIV-minus-REF count. From the divider restart we add
// the div2 edges of every REF cycle and take M away, so the sum d is the time
// error in div2 periods (M of them to a DIV cycle). Lock needs |d| under 1.5 M
// (the count in_window one DIV cycle) for 256 cycles with the integrator off its
// ends. start comes an edge after the divider's release, and the first LATENCY
// edges after it still carry the synchroniser's older samples. After that a move of d by 1.5 M or more from its value at lock (a count
// change of 2 or more) or the integrator at either end is loss of lock.
module lock_det #(
    parameter int QUALIFY = 256,
    parameter int LATENCY = 1
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [4:0] step,
    input  logic [3:0] m,
    input  logic       sat,
    output logic       locked,
    output logic       fail,
    output logic       loss,
    output logic [3:0] losses
);

    logic        active;
    logic [1:0]  wait_count;
    logic [8:0]  qualified;
    logic [11:0] diff;
    logic [11:0] diff_lock;
    logic [11:0] diff_next;
    logic [11:0] moved;
    logic [11:0] diff_abs;
    logic [11:0] moved_abs;
    logic [11:0] limit;
    logic        in_window;
    logic        stayed;

    assign diff_next = diff + {7'd0, step} - {8'd0, m};
    assign moved     = diff_next - diff_lock;
    assign diff_abs  = diff_next[11] ? -diff_next : diff_next;
    assign moved_abs = moved[11] ? -moved : moved;
    // twice the count against 3 M, so no rounding is needed
    assign limit     = 12'd3 * {8'd0, m};
    assign in_window = {diff_abs, 1'b0} < {1'b0, limit};
    assign stayed    = {moved_abs, 1'b0} < {1'b0, limit};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            active     <= 1'b0;
            wait_count <= '0;
            qualified  <= '0;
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
                diff       <= '0;
                locked     <= 1'b0;
            end else if (active && wait_count != 2'd0) begin
                wait_count <= wait_count - 2'd1;
            end else if (active) begin
                diff <= diff_next;
                if (!locked) begin
                    if (!in_window || sat) begin
                        active <= 1'b0;
                        fail   <= 1'b1;
                    end else if (qualified == 9'(QUALIFY - 1)) begin
                        locked    <= 1'b1;
                        diff_lock <= diff_next;
                    end else begin
                        qualified <= qualified + 9'd1;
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
