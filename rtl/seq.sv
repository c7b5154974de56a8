// Start-up sequencer. After reset it enables bias and regulator at band 8 with
// the VREF filter bypassed, and 125 cycles (0.5 us) later, once bias has
// settled, starts centring and band search side by side. Band search ends in
// frequency lock. If centring has not failed, the divider is restarted on a
// REF edge and the PI loop closes in the fast gear while lock_det qualifies,
// then the 1x gear takes over. A failed qualification or a loss of lock goes
// back to band search; cal_fail leaves the loop open until reset.
module seq #(
    parameter int SOFT_START = 125,
    parameter int DIV_HOLD   = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] n_value,
    input  logic       search_done,
    input  logic       centring_done,
    input  logic       cal_fail,
    input  logic       locked,
    input  logic       lock_fail,
    input  logic       loss,
    output logic       en,
    output logic [1:0] sel,
    output logic [3:0] m,
    output logic       search_start,
    output logic       search_quick,
    output logic       centring_start,
    output logic       div_rstn,
    output logic       lock_start,
    output logic       pi_run,
    output logic       gear,
    output logic [3:0] state
);

    localparam logic [3:0] SOFT     = 4'd0;
    localparam logic [3:0] SEARCH   = 4'd1;
    localparam logic [3:0] WAIT_CAL = 4'd2;
    localparam logic [3:0] RESTART  = 4'd3;
    localparam logic [3:0] ACQUIRE  = 4'd4;
    localparam logic [3:0] LOCK     = 4'd5;
    localparam logic [3:0] OPEN     = 4'd6;

    logic [6:0] timer;
    logic [1:0] sel_next;

    // N 16, 18 or 20; other values round to the nearest of them
    assign sel_next = n_value <= 8'd16 ? 2'd0 : (n_value <= 8'd18 ? 2'd1 : 2'd2);
    assign m        = 4'd8 + {2'd0, sel};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= SOFT;
            en             <= 1'b0;
            sel            <= 2'd2;
            timer          <= '0;
            search_start   <= 1'b0;
            search_quick   <= 1'b0;
            centring_start <= 1'b0;
            div_rstn       <= 1'b0;
            lock_start     <= 1'b0;
            pi_run         <= 1'b0;
            gear           <= 1'b1;
        end else begin
            en             <= 1'b1;
            search_start   <= 1'b0;
            centring_start <= 1'b0;
            lock_start     <= 1'b0;
            case (state)
                SOFT: begin
                    timer <= timer + 7'd1;
                    if (timer == 7'(SOFT_START - 1)) begin
                        sel            <= sel_next;
                        div_rstn       <= 1'b1;
                        search_start   <= 1'b1;
                        search_quick   <= 1'b1;
                        centring_start <= 1'b1;
                        state          <= SEARCH;
                    end
                end

                SEARCH: begin
                    if (search_done)
                        state <= WAIT_CAL;
                end

                WAIT_CAL: begin
                    if (centring_done) begin
                        timer <= '0;
                        if (cal_fail) begin
                            state <= OPEN;
                        end else begin
                            div_rstn <= 1'b0;
                            state    <= RESTART;
                        end
                    end
                end

                RESTART: begin
                    timer <= timer + 7'd1;
                    if (timer == 7'(DIV_HOLD - 1)) begin
                        div_rstn   <= 1'b1;
                        lock_start <= 1'b1;
                        gear       <= 1'b1;
                        state      <= ACQUIRE;
                    end
                end

                // the first decision after the release saw no DIV edge, so the loop closes an edge later
                ACQUIRE: begin
                    pi_run <= 1'b1;
                    if (lock_fail) begin
                        pi_run       <= 1'b0;
                        search_start <= 1'b1;
                        search_quick <= 1'b0;
                        state        <= SEARCH;
                    end else if (locked) begin
                        gear  <= 1'b0;
                        state <= LOCK;
                    end
                end

                LOCK: begin
                    if (loss) begin
                        pi_run       <= 1'b0;
                        gear         <= 1'b1;
                        search_start <= 1'b1;
                        search_quick <= 1'b0;
                        state        <= SEARCH;
                    end
                end

                OPEN: ;

                default: state <= SOFT;
            endcase
        end
    end

endmodule
