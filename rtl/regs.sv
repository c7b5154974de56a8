// Register block on a synchronous 8-bit port. Writes land on the CLKREF edge
// that samples reg_we, and reads are combinational from the registers.
//
// | Address | Name      | Access | Reset | Contents |
// |---------|-----------|--------|-------|----------|
// | 0x0     | N         | RW     | 20    | division ratio, 16, 18 or 20, read when band search starts |
// | 0x1     | KI_SLOW   | RW     | 3     | integral step of the 1x gear, in 1/64 FI LSB |
// | 0x2     | KI_FAST   | RW     | 27    | integral step of the fast gear, in 1/64 FI LSB |
// | 0x3     | FREQ_GAIN | RW     | 116   | FI codes a 128-cycle count, in 1/8, for the first frequency step |
// | 0x4     | CTRL      | RW     | 0x01  | bit 0 NS enable, bit 1 band override, bit 2 trim override |
// | 0x5     | BAND_OVR  | RW     | 8     | band used when the band override is set |
// | 0x6     | TRIM_OVR  | RW     | 64    | trim used when the trim override is set |
// | 0x8     | STATUS    | RO     |       | bit 0 locked, 1 cal_fail, 2 integrator at an end, 3 cal, bits 7:4 sequencer step |
// | 0x9     | BAND      | RO     |       | bits 3:0 band, bits 5:4 sel |
// | 0xA     | TRIM      | RO     |       | bits 6:0 trim |
// | 0xB     | FI_HIGH   | RO     |       | FI bits 11:4 |
// | 0xC     | FI_LOW    | RO     |       | FI bits 3:0 |
// | 0xD     | COUNTS    | RO     |       | bits 3:0 counts of the last frequency lock, bits 7:4 losses of lock (stops at 15) |
//
// Other addresses read 0.
module regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [7:0]  wdata,
    output logic [7:0]  rdata,

    input  logic        locked,
    input  logic        cal_fail,
    input  logic        sat,
    input  logic        cal,
    input  logic [3:0]  state,
    input  logic [3:0]  band,
    input  logic [1:0]  sel,
    input  logic [6:0]  trim,
    input  logic [11:0] fi,
    input  logic [3:0]  freq_counts,
    input  logic [3:0]  losses,

    output logic [7:0]  n_value,
    output logic [7:0]  ki_slow,
    output logic [7:0]  ki_fast,
    output logic [7:0]  freq_gain,
    output logic        ns_en,
    output logic        band_ovr_en,
    output logic        trim_ovr_en,
    output logic [3:0]  band_ovr,
    output logic [6:0]  trim_ovr
);

    logic [2:0] ctrl;
    logic [7:0] fi_high;
    logic [7:0] fi_low;

    assign fi_high = fi[11:4];
    assign fi_low  = {4'd0, fi[3:0]};

    assign ns_en       = ctrl[0];
    assign band_ovr_en = ctrl[1];
    assign trim_ovr_en = ctrl[2];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            n_value   <= 8'd20;
            ki_slow   <= 8'd3;
            ki_fast   <= 8'd27;
            freq_gain <= 8'd116;
            ctrl      <= 3'b001;
            band_ovr  <= 4'd8;
            trim_ovr  <= 7'd64;
        end else if (we) begin
            case (addr)
                4'h0: n_value   <= wdata;
                4'h1: ki_slow   <= wdata;
                4'h2: ki_fast   <= wdata;
                4'h3: freq_gain <= wdata;
                4'h4: ctrl      <= wdata[2:0];
                4'h5: band_ovr  <= wdata[3:0];
                4'h6: trim_ovr  <= wdata[6:0];
                default: ;
            endcase
        end
    end

    always_comb begin
        case (addr)
            4'h0: rdata = n_value;
            4'h1: rdata = ki_slow;
            4'h2: rdata = ki_fast;
            4'h3: rdata = freq_gain;
            4'h4: rdata = {5'd0, ctrl};
            4'h5: rdata = {4'd0, band_ovr};
            4'h6: rdata = {1'b0, trim_ovr};
            4'h8: rdata = {state, cal, sat, cal_fail, locked};
            4'h9: rdata = {2'd0, sel, band};
            4'hA: rdata = {1'b0, trim};
            4'hB: rdata = fi_high;
            4'hC: rdata = fi_low;
            4'hD: rdata = {losses, freq_counts};
            default: rdata = 8'd0;
        endcase
    end

endmodule
