// Band search and frequency lock. A 5-bit Gray counter runs on div2's output
// and is brought into the CLKREF domain by two flops, so each REF cycle yields
// the div2 edges of the cycle two before it (step, shared with lock_det).
// Band search is a binary search on 64-cycle counts against 64 M followed by
// the neighbour's count, and keeps the band whose count is nearest. Frequency
// lock then counts 128 cycles against 128 M and moves FI by the error times
// the slope of the last two counts (at first the nominal FREQ_GAIN), until a
// count is within one; that last error is corrected too, so the count's own
// quantisation is the residue.
module band_search #(
    parameter int SETTLE    = 40,
    parameter int LATENCY   = 3,
    parameter int MAX_COUNT = 6
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clk_count,
    input  logic        rst_count_n,
    input  logic        start,
    input  logic        quick,
    input  logic [3:0]  m,
    input  logic [7:0]  freq_gain,
    input  logic        ovr_en,
    input  logic [3:0]  ovr,
    output logic [3:0]  band,
    output logic        fbyp,
    output logic        fi_load,
    output logic [11:0] fi_value,
    output logic        done,
    output logic [3:0]  counts,
    output logic [4:0]  step
);

    // Gray counter on div2's output
    logic [4:0] count_bin;
    logic [4:0] count_gray;
    logic [4:0] count_inc;

    assign count_inc = count_bin + 5'd1;

    always_ff @(posedge clk_count or negedge rst_count_n) begin
        if (!rst_count_n) begin
            count_bin  <= '0;
            count_gray <= '0;
        end else begin
            count_bin  <= count_inc;
            count_gray <= count_inc ^ (count_inc >> 1);
        end
    end

    // synchroniser and edges a REF cycle
    logic [4:0] sync_first;
    logic [4:0] sync_second;
    logic [4:0] sampled;
    logic [4:0] sampled_last;

    for (genvar i = 0; i < 5; i++) begin : gray_to_binary
        assign sampled[i] = ^(sync_second >> i);
    end

    assign step = sampled - sampled_last;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync_first   <= '0;
            sync_second  <= '0;
            sampled_last <= '0;
        end else begin
            sync_first   <= count_gray;
            sync_second  <= sync_first;
            sampled_last <= sampled;
        end
    end

    // search state
    typedef enum logic [3:0] {
        IDLE,
        SETTLE_BAND,
        COUNT_BAND,
        SETTLE_FREQ,
        COUNT_FREQ,
        DIVIDE_LOAD,
        DIVIDE_CHECK,
        DIVIDE_RUN,
        STEP_FI
    } state_t;

    state_t      state;
    logic [7:0]  timer;
    logic [11:0] total;
    logic [1:0]  search_bit;
    logic        neighbour;
    logic [3:0]  best_band;
    logic [12:0] best_error;

    logic [11:0] total_next;
    logic [11:0] target;
    logic [12:0] error;
    logic [12:0] error_abs;
    logic        below;
    logic        nearer;

    assign total_next = total + {7'd0, step};
    assign target     = state == COUNT_BAND ? {2'd0, m, 6'd0} : {1'd0, m, 7'd0};
    assign error      = {1'b0, target} - {1'b0, total_next};
    assign error_abs  = error[12] ? -error : error;
    assign below      = !error[12] && error != '0;
    assign nearer     = error_abs < best_error;

    // frequency lock: last count and FI, slope of the last two counts
    logic [11:0]        fi_last;
    logic [11:0]        total_last;
    logic [11:0]        freq_error;
    logic               error_negative;
    logic signed [12:0] slope_fi;
    logic signed [12:0] slope_count;
    logic               moved_up;
    logic               moved_down;

    assign moved_up   = fi_value > fi_last && total_next >= total_last + 12'd2;
    assign moved_down = fi_value < fi_last && total_next + 12'd2 <= total_last;

    // FI step = error x slope_fi / slope_count, rounded, by restoring division
    logic [11:0] slope_fi_abs;
    logic [11:0] slope_count_abs;
    logic [23:0] dividend;
    logic [11:0] divisor;
    logic [11:0] remainder;
    logic [11:0] dividend_low;
    logic [11:0] quotient;
    logic [3:0]  divide_left;
    logic        quotient_negative;
    logic [12:0] trial;

    assign slope_fi_abs    = slope_fi[12] ? 12'(-slope_fi) : 12'(slope_fi);
    assign slope_count_abs = slope_count[12] ? 12'(-slope_count) : 12'(slope_count);
    assign trial           = {remainder, dividend_low[11]} - {1'b0, divisor};

    // next FI, clamped to the bank
    logic [13:0] fi_moved;
    logic [11:0] fi_clamped;

    assign fi_moved   = quotient_negative ? {2'b00, fi_value} - {2'b00, quotient}
                                          : {2'b00, fi_value} + {2'b00, quotient};
    assign fi_clamped = fi_moved[13] ? 12'd0 : (fi_moved[12] ? 12'hfff : fi_moved[11:0]);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state             <= IDLE;
            band              <= 4'd8;
            fbyp              <= 1'b1;
            fi_load           <= 1'b0;
            fi_value          <= 12'd2048;
            done              <= 1'b0;
            counts            <= '0;
            timer             <= '0;
            total             <= '0;
            search_bit        <= '0;
            neighbour         <= 1'b0;
            best_band         <= 4'd8;
            best_error        <= '1;
            fi_last           <= 12'd2048;
            total_last        <= '0;
            freq_error        <= '0;
            error_negative    <= 1'b0;
            slope_fi          <= '0;
            slope_count       <= '0;
            dividend          <= '0;
            divisor           <= '0;
            remainder         <= '0;
            dividend_low      <= '0;
            quotient          <= '0;
            divide_left       <= '0;
            quotient_negative <= 1'b0;
        end else begin
            fi_load <= 1'b0;
            done    <= 1'b0;
            case (state)
                IDLE: begin
                    if (start) begin
                        fbyp       <= 1'b1;
                        fi_value   <= 12'd2048;
                        fi_load    <= 1'b1;
                        counts     <= '0;
                        best_error <= '1;
                        neighbour  <= 1'b0;
                        search_bit <= 2'd3;
                        if (ovr_en) begin
                            band      <= ovr;
                            best_band <= ovr;
                            state     <= SETTLE_FREQ;
                            timer     <= 8'(SETTLE);
                        end else begin
                            band  <= 4'd8;
                            state <= SETTLE_BAND;
                            timer <= quick ? 8'(LATENCY) : 8'(SETTLE);
                        end
                    end
                end

                SETTLE_BAND: begin
                    timer <= timer - 8'd1;
                    if (timer == 8'd1) begin
                        state <= COUNT_BAND;
                        timer <= 8'd64;
                        total <= '0;
                    end
                end

                COUNT_BAND: begin
                    total <= total_next;
                    timer <= timer - 8'd1;
                    if (timer == 8'd1) begin
                        if (nearer) begin
                            best_error <= error_abs;
                            best_band  <= band;
                        end
                        if (neighbour || (search_bit == 2'd0 && below && band == 4'd15)) begin
                            // the nearer of the last two, settled again only if it is not this band
                            band  <= nearer ? band : best_band;
                            state <= SETTLE_FREQ;
                            timer <= (nearer || band == best_band) ? 8'(LATENCY) : 8'(SETTLE);
                        end else begin
                            state <= SETTLE_BAND;
                            timer <= 8'(SETTLE);
                            if (search_bit != 2'd0) begin
                                band[search_bit]     <= below;
                                band[search_bit - 1] <= 1'b1;
                                search_bit           <= search_bit - 2'd1;
                            end else begin
                                neighbour <= 1'b1;
                                band      <= below ? band + 4'd1 : band - 4'd1;
                            end
                        end
                    end
                end

                // the VREF filter goes in once the band has settled, before the first count
                SETTLE_FREQ: begin
                    timer <= timer - 8'd1;
                    if (timer == 8'd1) begin
                        fbyp  <= 1'b0;
                        state <= COUNT_FREQ;
                        timer <= 8'd128;
                        total <= '0;
                    end
                end

                COUNT_FREQ: begin
                    total <= total_next;
                    timer <= timer - 8'd1;
                    if (timer == 8'd1) begin
                        counts <= counts + 4'd1;
                        if (counts == 4'd0) begin
                            slope_fi    <= $signed({5'd0, freq_gain});
                            slope_count <= 13'sd8;
                        end else if (moved_up || moved_down) begin
                            slope_fi    <= $signed({1'b0, fi_value}) - $signed({1'b0, fi_last});
                            slope_count <= $signed({1'b0, total_next}) - $signed({1'b0, total_last});
                        end
                        total_last     <= total_next;
                        fi_last        <= fi_value;
                        freq_error     <= error_abs[11:0];
                        error_negative <= error[12];
                        state          <= DIVIDE_LOAD;
                    end
                end

                DIVIDE_LOAD: begin
                    dividend          <= freq_error * slope_fi_abs + {13'd0, slope_count_abs[11:1]};
                    divisor           <= slope_count_abs;
                    quotient_negative <= error_negative ^ slope_fi[12] ^ slope_count[12];
                    state             <= DIVIDE_CHECK;
                end

                // a quotient past 12 bits saturates
                DIVIDE_CHECK: begin
                    remainder    <= dividend[23:12];
                    dividend_low <= dividend[11:0];
                    quotient     <= '0;
                    divide_left  <= 4'd12;
                    if (divisor == '0 || dividend[23:12] >= divisor) begin
                        quotient <= 12'hfff;
                        state    <= STEP_FI;
                    end else begin
                        state <= DIVIDE_RUN;
                    end
                end

                DIVIDE_RUN: begin
                    if (!trial[12]) begin
                        remainder <= trial[11:0];
                        quotient  <= {quotient[10:0], 1'b1};
                    end else begin
                        remainder <= {remainder[10:0], dividend_low[11]};
                        quotient  <= {quotient[10:0], 1'b0};
                    end
                    dividend_low <= {dividend_low[10:0], 1'b0};
                    divide_left  <= divide_left - 4'd1;
                    if (divide_left == 4'd1)
                        state <= STEP_FI;
                end

                // the last error is corrected as well, so the residue is the count's quantisation
                STEP_FI: begin
                    fi_value <= fi_clamped;
                    fi_load  <= 1'b1;
                    if (freq_error <= 12'd1 || counts == 4'(MAX_COUNT)) begin
                        done  <= 1'b1;
                        state <= IDLE;
                    end else begin
                        state <= SETTLE_FREQ;
                        timer <= 8'(LATENCY);
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
