// Replays a settling run's CLKREF edges through logic_cosim, the wrapper that d_cosim runs there. Each line
// of +edges gives rst_n, gear and dec as the run had them at one CLKREF rising edge, and the outputs after
// that edge are printed as "fi fp nsu nsd".
`timescale 1ps/1fs

module filter_replay;

    reg         clk = 1'b0;
    reg         rst_n = 1'b0;
    reg         dec = 1'b0;
    reg         gear = 1'b0;
    reg  [11:0] preset;
    wire [22:0] outputs;

    integer file;
    integer found;
    integer reset_level;
    integer gear_level;
    integer dec_level;
    reg [8*512-1:0] path;

    logic_cosim dut (
        .inputs  ({clk, rst_n, dec, gear, 1'b1, preset}),
        .outputs (outputs)
    );

    initial begin
        if (!$value$plusargs("preset=%d", preset))
            $fatal(1, "no +preset=FI");
        if (!$value$plusargs("edges=%s", path))
            $fatal(1, "no +edges=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %0s", path);

        // past the wrapper's power-on reset
        #100;
        while (!$feof(file)) begin
            found = $fscanf(file, "%d %d %d\n", reset_level, gear_level, dec_level);
            if (found != 3)
                $fatal(1, "garbled line in %0s", path);
            rst_n = reset_level[0];
            gear = gear_level[0];
            dec = dec_level[0];
            #1000 clk = 1'b1;
            #1000 $display("%0d %0d %0d %0d", outputs[22:11], outputs[10:8], outputs[7:4], outputs[3:0]);
            clk = 1'b0;
            #1000;
        end
        $fclose(file);
        $finish;
    end

endmodule
