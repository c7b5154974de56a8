// Unit testbench for pi_filter
`timescale 1ns/1ps

module pi_filter_tb;

    localparam int ACC_MAX = (1 << 18) - 1;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        dec = 1'b0;
    logic        gear = 1'b0;
    logic        ns_en = 1'b0;
    logic        run = 1'b1;
    logic        load = 1'b0;
    logic        sat;
    logic [11:0] fi_preset = 12'd0;
    logic [11:0] fi;
    logic [2:0]  fp;
    logic [3:0]  nsu;
    logic [3:0]  nsd;

    int passed = 0;
    int failed = 0;
    int seed = 7;

    pi_filter dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .run       (run),
        .load      (load),
        .dec       (dec),
        .gear      (gear),
        .ns_en     (ns_en),
        .ki_slow   (8'd3),
        .ki_fast   (8'd9),
        .fi_preset (fi_preset),
        .fi        (fi),
        .fp        (fp),
        .nsu       (nsu),
        .nsd       (nsd),
        .sat       (sat)
    );

    always #2 clk = ~clk;

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0.1f ns: %s (fi=%0d fp=%0d nsu=%b nsd=%b acc=%0d)",
                     $realtime, what, fi, fp, nsu, nsd, dut.acc);
        end
    endtask

    // Both tasks return within about 1 ns of a rising edge, so inputs change well
    // away from the next sampling edge and no edge passes unaccounted.
    task automatic step(input bit decision);
        dec = decision;
        @(posedge clk);
        #0.1;
    endtask

    // synchronous load on one edge
    task automatic restart(input int preset);
        fi_preset = 12'(preset);
        load = 1'b1;
        @(posedge clk);
        #0.1;
        load = 1'b0;
    endtask

    task automatic integrator_steps(input bit fast, input int ki);
        int previous;
        gear = fast;
        restart(2000);
        previous = dut.acc;
        step(1'b1);
        check(dut.acc == previous + ki, $sformatf("gear %0d: step up by %0d", fast, ki));
        previous = dut.acc;
        step(1'b1);
        check(dut.acc == previous + ki, $sformatf("gear %0d: second step up by %0d", fast, ki));
        previous = dut.acc;
        step(1'b0);
        check(dut.acc == previous - ki, $sformatf("gear %0d: step down by %0d", fast, ki));
    endtask

    task automatic proportional(input bit fast, input int fast_code, input int slow_code);
        gear = fast;
        step(1'b1);
        check(fp == fast_code, $sformatf("gear %0d: fp = %0d after a late DIV", fast, fast_code));
        step(1'b0);
        check(fp == slow_code, $sformatf("gear %0d: fp = %0d after an early DIV", fast, slow_code));
    endtask

    // Over any window the first-order sigma-delta output differs from the
    // integrator by less than one LSB in total, so the means agree within 1/64.
    task automatic sigma_delta_mean(input bit fast, input int preset, input int pattern);
        int fi_sum;
        int acc_sum;
        bit decision;
        gear = fast;
        restart(preset);
        repeat (5) step(1'b1);
        fi_sum = 0;
        acc_sum = 0;
        for (int cycle = 0; cycle < 64; cycle++) begin
            case (pattern)
                0: decision = cycle[0];
                1: decision = (cycle % 3) != 0;
                default: decision = 1'($urandom(seed) & 1);
            endcase
            step(decision);
            fi_sum += fi;
            acc_sum += dut.acc;
        end
        check((fi_sum * 64 - acc_sum) < 64 && (acc_sum - fi_sum * 64) < 64,
              $sformatf("sigma-delta mean, gear %0d pattern %0d: fi %0.4f, accumulator %0.4f",
                        fast, pattern, fi_sum / 64.0, acc_sum / 4096.0));
    endtask

    initial begin
        // reset and load
        rst_n = 1'b0;
        fi_preset = 12'd1234;
        #1;
        check(fi == 12'd2048 && dut.acc == 2048 * 64, "reset holds FI at mid-scale, whatever the preset");
        check(fp == 4 && nsu == 0 && nsd == 0 && !sat, "FP at 4 and NS bits cleared in reset");
        check(!$isunknown({fi, fp, nsu, nsd, sat}), "no unknown output in reset");
        repeat (3) @(posedge clk);
        #0.1;
        check(fi == 12'd2048, "reset ignores clock edges");
        rst_n = 1'b1;
        #0.5;
        fi_preset = 12'd3000;
        load = 1'b1;
        #1;
        check(fi == 12'd2048, "load waits for the clock edge");
        @(posedge clk);
        #0.1;
        check(fi == 12'd3000 && dut.acc == 3000 * 64 && fp == 4, "load takes the preset on the edge");
        dec = 1'b1;
        repeat (2) @(posedge clk);
        #0.1;
        check(fi == 12'd3000 && dut.acc == 3000 * 64, "load holds against decisions");
        load = 1'b0;

        // run low holds
        restart(2000);
        run = 1'b0;
        repeat (4) step(1'b1);
        check(dut.acc == 2000 * 64 && fi == 12'd2000 && fp == 4, "integrator holds and FP rests at 4 with run low");
        ns_en = 1'b1;
        step(1'b0);
        check(nsu == 0 && nsd == 0, "no NS bits with run low");
        ns_en = 1'b0;
        run = 1'b1;

        restart(2047);
        step(1'b0);
        check(!$isunknown({fi, fp, nsu, nsd, sat}), "no unknown output after load");

        // integrator steps
        integrator_steps(1'b0, 3);
        integrator_steps(1'b1, 9);

        // proportional path
        proportional(1'b0, 5, 4);
        proportional(1'b1, 7, 2);

        // saturation at the top
        gear = 1'b1;
        restart(4094);
        repeat (15) step(1'b1);
        check(dut.acc == ACC_MAX && fi == 12'd4095 && sat, "integrator stops at the top and flags it");
        repeat (2) step(1'b1);
        check(dut.acc == ACC_MAX && fi == 12'd4095, "no wrap past the top");
        step(1'b0);
        check(dut.acc == ACC_MAX - 9 && !sat, "leaves the top by one step and clears the flag");

        gear = 1'b0;
        restart(4095);
        repeat (25) begin
            step(1'b1);
            check(fi == 12'd4095, "fi stays at 4095 while the fraction saturates");
        end
        check(dut.acc == ACC_MAX, "1x gear reaches the top");

        // saturation at the bottom
        gear = 1'b1;
        restart(1);
        repeat (8) step(1'b0);
        check(dut.acc == 0 && fi == 0 && sat, "integrator stops at zero and flags it");
        step(1'b0);
        check(dut.acc == 0 && fi == 0, "no wrap below zero");
        step(1'b1);
        check(dut.acc == 9 && !sat, "leaves zero by one step");

        gear = 1'b0;
        restart(0);
        step(1'b0);
        check(dut.acc == 0 && fi == 0, "1x gear stops at zero");

        // sigma-delta
        for (int pattern = 0; pattern < 3; pattern++) begin
            sigma_delta_mean(1'b0, 1000, pattern);
            sigma_delta_mean(1'b1, 2047, pattern);
        end
        sigma_delta_mean(1'b0, 4094, 2);

        // noise-shaping bits
        gear = 1'b0;
        ns_en = 1'b1;
        restart(2048);
        step(1'b1);
        check(nsd == 4'b1110 && nsu == 4'b0000, "late DIV asserts nsd");
        step(1'b0);
        check(nsu == 4'b1110 && nsd == 4'b0000, "early DIV asserts nsu");
        @(negedge clk);
        dec = 1'b1;
        #1;
        check(nsu == 4'b1110 && fp == 4, "outputs hold until the next clock edge");
        @(posedge clk);
        #0.1;
        check(nsd == 4'b1110 && fp == 5, "outputs update on the clock edge");
        ns_en = 1'b0;
        step(1'b1);
        check(nsu == 0 && nsd == 0, "NS bits off with ns_en low (late DIV)");
        step(1'b0);
        check(nsu == 0 && nsd == 0, "NS bits off with ns_en low (early DIV)");

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "pi_filter_tb failed");
        $finish;
    end

endmodule
