// Behavioural closed loop: reference, detector, pi_filter, DCO and dividers, all in one Icarus run
`timescale 1ps/1fs

module loop_behavioural;

    reg         rst_n;
    reg         gear;
    reg         div_rstn;
    reg  [6:0]  trim;
    reg  [11:0] fi_preset;
    wire        ref_clk;
    wire        dec;
    wire [11:0] fi;
    wire [2:0]  fp;
    wire [3:0]  nsu;
    wire [3:0]  nsd;
    wire        div;
    wire        dco;

    real    release_time;
    real    logic_time;
    real    gear_time;
    real    stop_time;
    integer trim_code;
    integer preset;
    integer log_file;
    reg [1023:0] log_name;

    reference_source reference (.ref_clk(ref_clk));

    detector_model detector (
        .ref_clk (ref_clk),
        .div     (div),
        .trim    (trim),
        .nsu     (nsu),
        .nsd     (nsd),
        .dec     (dec)
    );

    // The logic clocks on REF rising and so reads the decision of the cycle before.
    // The filter loads the preset synchronously while rst_n is low, and the
    // oscillator sees the preset and FP 4 until then, as in the cosim wrapper.
    reg         power_on_n = 1'b0;
    wire [11:0] fi_filter;
    wire [2:0]  fp_filter;
    wire        sat;

    initial #1 power_on_n = 1'b1;

    pi_filter filter (
        .clk       (ref_clk),
        .rst_n     (power_on_n),
        .run       (rst_n),
        .load      (!rst_n),
        .dec       (dec),
        .gear      (gear),
        .ns_en     (1'b1),
        .ki_slow   (8'd3),
        .ki_fast   (8'd27),
        .fi_preset (fi_preset),
        .fi        (fi_filter),
        .fp        (fp_filter),
        .nsu       (nsu),
        .nsd       (nsd),
        .sat       (sat)
    );

    assign fi = rst_n ? fi_filter : fi_preset;
    assign fp = rst_n ? fp_filter : 3'd4;

    dco_div oscillator (
        .fi       (fi),
        .fp       (fp),
        .div_rstn (div_rstn),
        .div      (div),
        .dco      (dco)
    );

    // edge log
    always @(posedge ref_clk) $fwrite(log_file, "ref %.6f\n", $realtime);
    always @(posedge div)     $fwrite(log_file, "div %.6f\n", $realtime);
    always @(posedge ref_clk) $fwrite(log_file, "code %.6f %0d %0d %0d\n", $realtime, fi, fp, dec);

    initial begin
        if (!$value$plusargs("release=%g", release_time)) release_time = 5e-9;
        if (!$value$plusargs("logic=%g", logic_time))     logic_time = 10e-9;
        if (!$value$plusargs("gear_off=%g", gear_time))   gear_time = 500e-9;
        if (!$value$plusargs("stop=%g", stop_time))       stop_time = 1.3e-6;
        if (!$value$plusargs("trim=%d", trim_code))       trim_code = 64;
        if (!$value$plusargs("fi_preset=%d", preset))     preset = 2048;
        if (!$value$plusargs("log=%s", log_name))         log_name = "loop_behavioural.log";
        log_file = $fopen(log_name, "w");
        trim = trim_code;
        fi_preset = preset;
        rst_n = 1'b0;
        gear = 1'b1;
        div_rstn = 1'b0;
        // The stop must not wait for the other events, because a negative delay
        // after a late one would run without end.
        fork
            #(release_time * 1e12) div_rstn = 1'b1;
            #(logic_time * 1e12) rst_n = 1'b1;
            #(gear_time * 1e12) gear = 1'b0;
        join_none
        #(stop_time * 1e12);
        $fclose(log_file);
        $finish;
    end

endmodule
