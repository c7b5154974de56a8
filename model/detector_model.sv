// Behavioural voltage-domain detector: window charge, C-2C shift, charge sharing, comparator
`timescale 1ps/1fs

module detector_model (
    input  wire       ref_clk,
    input  wire       div,
    input  wire [6:0] trim,
    input  wire [3:0] nsu,
    input  wire [3:0] nsd,
    output reg        dec
);

    real k_spd;       // V/s
    real t_mid;       // s
    real t_cut;       // s, window end when DIV is missing
    real v_top;       // V, source headroom
    real trim_lsb;    // V
    real ns_lsb;      // V, weight of NS bit 0
    real alpha;
    real vdd;
    real offset;      // V, comparator offset
    real period;      // s, reference period

    real t_ref;
    real t_div;
    real vs1;
    real vs2;
    real window;
    integer code;

    initial begin
        if (!$value$plusargs("k_spd=%g", k_spd))       k_spd = 2.0e9;
        if (!$value$plusargs("t_mid=%g", t_mid))       t_mid = 180e-12;
        if (!$value$plusargs("t_cut=%g", t_cut))       t_cut = 450e-12;
        if (!$value$plusargs("v_top=%g", v_top))       v_top = 0.47;
        if (!$value$plusargs("trim_lsb=%g", trim_lsb)) trim_lsb = 5.5e-3;
        if (!$value$plusargs("ns_lsb=%g", ns_lsb))     ns_lsb = 0.34e-3;
        if (!$value$plusargs("alpha=%g", alpha))       alpha = 0.8;
        if (!$value$plusargs("vdd=%g", vdd))           vdd = 0.70;
        if (!$value$plusargs("offset=%g", offset))     offset = 0.0;
        if (!$value$plusargs("ref_period=%g", period)) period = 4.0e-9;
        t_ref = -1.0;
        t_div = -1.0;
        vs2   = vdd / 2;
        dec   = 1'b0;
    end

    always @(posedge ref_clk) t_ref = $realtime * 1.0e-12;
    always @(posedge div)     t_div = $realtime * 1.0e-12;

    // The comparator fires on REF falling, well after the window, the DAC
    // switching and the charge sharing have ended.
    always @(negedge ref_clk) begin
        if (t_ref >= 0.0) begin
            // An edge older than half a period belongs to the cycle before,
            // so this cycle's DIV is late and the window runs to its cut.
            if (t_div < t_ref - period / 2)
                window = t_cut;
            else if (t_div < t_ref - t_mid)
                window = 0.0;
            else
                window = t_div - t_ref + t_mid;
            if (window > t_cut)
                window = t_cut;
            vs1 = k_spd * window;
            if (vs1 > v_top)
                vs1 = v_top;

            code = trim;
            vs1 = vs1 + (code - 64) * trim_lsb;
            code = nsu;
            vs1 = vs1 + code * ns_lsb;
            code = nsd;
            vs1 = vs1 - code * ns_lsb;

            vs2 = (1.0 - alpha) * vs1 + alpha * vs2;
            dec = (vs2 > vdd / 2 + offset);
        end
    end

endmodule
