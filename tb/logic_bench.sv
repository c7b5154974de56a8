// Self-checking bench of cupvane_ctrl, closed around a discrete-time plant of the loop
`timescale 1ps/1fs

module logic_bench;

    localparam real T_REF = 4000.0;   // ps
    localparam real F_REF = 250.0;    // MHz
    localparam real VDD_HALF = 350.0; // mV
    localparam real SETTLE_LIMIT = 150.0e3;

    // ports
    logic        clk_ref = 1'b0;
    logic        clk_count = 1'b0;
    logic        rst_n = 1'b0;
    logic        dec = 1'b0;
    logic        reg_we = 1'b0;
    logic [3:0]  reg_addr = 4'h8;
    logic [7:0]  reg_wdata = 8'd0;
    logic [7:0]  reg_rdata;
    logic        en;
    logic [3:0]  band;
    logic        fbyp;
    logic [11:0] fi;
    logic [2:0]  fp;
    logic [3:0]  nsu;
    logic [3:0]  nsd;
    logic [6:0]  trim;
    logic        cal;
    logic [1:0]  sel;
    logic        div_rstn;
    logic        locked;
    logic        cal_fail;

    cupvane_ctrl dut (
        .clk_ref   (clk_ref),
        .clk_count (clk_count),
        .rst_n     (rst_n),
        .dec       (dec),
        .reg_we    (reg_we),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_rdata (reg_rdata),
        .en        (en),
        .band      (band),
        .fbyp      (fbyp),
        .fi        (fi),
        .fp        (fp),
        .nsu       (nsu),
        .nsd       (nsd),
        .trim      (trim),
        .cal       (cal),
        .sel       (sel),
        .div_rstn  (div_rstn),
        .locked    (locked),
        .cal_fail  (cal_fail)
    );

    // plant, from the case file
    string case_name = "";
    int    n_ratio = 20;
    real   stop_us = 10.0;
    real   band_mhz [16];
    real   k_fi = 0.27;          // MHz a code
    real   k_fp = 0.67;          // MHz a code
    real   tau_band = 30.0e3;    // ps, band step with the VREF filter bypassed
    real   tau_filter = 1.0e6;   // ps, band step through the VREF filter
    real   tau_start = 60.0e3;   // ps, regulator start
    real   bias_ps = 500.0e3;    // bias settling after en
    int    pre_bias_dec = 1;
    real   k_spd = 2.0;          // mV/ps
    real   t_mid = 180.0;        // ps
    real   headroom = 55.0;      // ps
    real   pedestal = 44.0;      // mV
    real   trim_lsb = 5.5;       // mV
    real   offset = 5.0;         // mV
    real   noise = 0.7;          // mV rms
    real   alpha = 0.8;
    real   div_delay = 60.0;     // ps, DIV late after the divider's release
    int    seed = 1;

    // faults: phase kicks (slips) and a drift
    int    kicks = 0;
    real   kick_at_us [8];
    real   kick_cycles [8];
    real   drift_from_us = 0.0;
    real   drift_to_us = 0.0;
    real   drift_rate = 0.0;     // MHz/us

    // register writes after reset
    int         writes = 0;
    logic [3:0] write_address [8];
    logic [7:0] write_value [8];

    // expectations
    int    expect_lock = 1;
    int    expect_cal_fail = 0;
    int    expect_band = -1;
    int    expect_losses_min = 0;
    int    expect_losses_max = 0;
    int    max_counts = 3;
    real   lock_time_max_us = 8.0;

    // checks
    int checks = 0;
    int failures = 0;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %s at %0.3f us: %s", case_name, $realtime / 1e6, what);
        end
    endtask

    // case file
    task automatic read_case(input string path);
        int    fd;
        int    count;
        int    number;
        int    index;
        string line;
        string key;
        real   value;
        real   second;
        real   first_mhz;
        real   last_mhz;
        first_mhz = 3350.0;
        last_mhz = 6250.0;
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "cannot open case file %s", path);
        number = 0;
        for (int b = 0; b < 16; b++)
            band_mhz[b] = -1.0;
        while (!$feof(fd)) begin
            line = "";
            count = $fgets(line, fd);
            number++;
            if (count == 0 || line.len() == 0 || line.substr(0, 0) == "#" || line == "\n")
                continue;
            key = "";
            // the closing token keeps the count right where a scanner stops at the end of the line
            count = $sscanf({line, " ;"}, "%s %f %f", key, value, second);
            if (key == "name") begin
                count = $sscanf(line, "%s %s", key, case_name);
                continue;
            end
            if (count < 2 && key != "")
                $fatal(1, "%s:%0d: no value in '%s'", path, number, line);
            index = int'(value);
            case (key)
                "n":                n_ratio = int'(value);
                "stop_us":          stop_us = value;
                "band_first_ghz":   first_mhz = value * 1e3;
                "band_last_ghz":    last_mhz = value * 1e3;
                "band": begin
                    if (count != 3 || index < 0 || index > 15)
                        $fatal(1, "%s:%0d: band needs a number 0 to 15 and a frequency", path, number);
                    band_mhz[index] = second * 1e3;
                end
                "k_fi_mhz":         k_fi = value;
                "k_fp_mhz":         k_fp = value;
                "tau_band_ns":      tau_band = value * 1e3;
                "tau_filter_ns":    tau_filter = value * 1e3;
                "tau_start_ns":     tau_start = value * 1e3;
                "bias_ns":          bias_ps = value * 1e3;
                "pre_bias_dec":     pre_bias_dec = int'(value);
                "k_spd_mv_ps":      k_spd = value;
                "t_mid_ps":         t_mid = value;
                "headroom_ps":      headroom = value;
                "pedestal_mv":      pedestal = value;
                "trim_lsb_mv":      trim_lsb = value;
                "offset_mv":        offset = value;
                "noise_mv":         noise = value;
                "alpha":            alpha = value;
                "div_delay_ps":     div_delay = value;
                "seed":             seed = int'(value);
                "kick": begin
                    if (count != 3 || kicks == 8)
                        $fatal(1, "%s:%0d: kick needs a time in us and a number of DIV cycles", path, number);
                    kick_at_us[kicks] = value;
                    kick_cycles[kicks] = second;
                    kicks++;
                end
                "reg": begin
                    if (count != 3 || writes == 8)
                        $fatal(1, "%s:%0d: reg needs an address and a value", path, number);
                    write_address[writes] = 4'(index);
                    write_value[writes] = 8'(int'(second));
                    writes++;
                end
                "drift_from_us":    drift_from_us = value;
                "drift_to_us":      drift_to_us = value;
                "drift_mhz_us":     drift_rate = value;
                "expect_lock":      expect_lock = int'(value);
                "expect_cal_fail":  expect_cal_fail = int'(value);
                "expect_band":      expect_band = int'(value);
                "expect_losses": begin
                    if (count != 3)
                        $fatal(1, "%s:%0d: expect_losses needs a least and a most", path, number);
                    expect_losses_min = int'(value);
                    expect_losses_max = int'(second);
                end
                "max_counts":       max_counts = int'(value);
                "lock_time_max_us": lock_time_max_us = value;
                default:
                    $fatal(1, "%s:%0d: unknown key '%s'", path, number, key);
            endcase
        end
        $fclose(fd);
        if (case_name == "")
            $fatal(1, "%s: no name", path);
        for (int b = 0; b < 16; b++)
            if (band_mhz[b] < 0.0)
                band_mhz[b] = first_mhz * ((last_mhz / first_mhz) ** (real'(b) / 15.0));
    endtask

    // noise
    int unsigned state = 1;

    function automatic real uniform();
        state = state * 1664525 + 1013904223;
        return (real'(state >> 8) + 0.5) / 16777216.0;
    endfunction

    function automatic real gaussian();
        real u1;
        real u2;
        u1 = uniform();
        u2 = uniform();
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    // div2 edges of one REF cycle: the integer crossings of the div2 phase
    task automatic div2_edges(input real phase, input real rate);
        real first_edge;
        real half;
        int  edges;
        if (rate <= 0.0)
            return;
        edges = int'($floor(phase + rate * T_REF)) - int'($floor(phase));
        first_edge = ($floor(phase) + 1.0 - phase) / rate;
        half = 0.5 / rate;
        fork
            begin
                real now;
                now = 0.0;
                for (int e = 0; e < edges; e++) begin
                    #(first_edge + e / rate - now);
                    clk_count = 1'b1;
                    #(half);
                    clk_count = 1'b0;
                    now = first_edge + e / rate + half;
                end
            end
        join_none
    endtask

    // plant state
    real   f_band = 0.0;        // MHz, regulator and ring with FI 2048 and FP 0
    real   phase = 0.0;         // div2 cycles
    real   phase_release = 0.0;
    int    cycle = 0;
    int    cycle_release = -1;
    real   vs2 = VDD_HALF;
    real   te = 0.0;            // ps, DIV late
    real   f_now = 0.0;
    real   drift = 0.0;
    real   t_en = -1.0;
    int    m_ratio;
    logic  decision = 1'b0;

    function automatic real target_mhz();
        return n_ratio * F_REF;
    endfunction

    function automatic real frequency();
        return f_band + k_fi * (real'(fi) - 2048.0) + k_fp * real'(fp) + drift;
    endfunction

    function automatic real wrap(input real time_error);
        real turns;
        turns = $floor(time_error / T_REF + 0.5);
        return time_error - turns * T_REF;
    endfunction

    function automatic int count_slip(input real time_error);
        return -int'($floor(time_error / T_REF + 0.5));
    endfunction

    // one REF edge of the plant: detector decision, then the cycle's frequency
    task automatic plant_edge();
        real now_us;
        real window;
        real vs1;
        real ns;
        real tau;
        real goal;
        real kick;
        now_us = $realtime / 1e6;

        // detector
        if (div_rstn && cycle_release >= 0 && cycle > cycle_release)
            te = (real'(cycle - cycle_release) + 5.0 / m_ratio - (phase - phase_release) / m_ratio) * T_REF
                 + div_delay;
        else
            te = 0.49 * T_REF;
        if (cal)
            window = 0.0;
        else
            window = wrap(te);
        if (window < -t_mid)
            window = -t_mid;
        if (window > headroom)
            window = headroom;
        ns = trim_lsb * (real'(nsu) - real'(nsd)) / 16.0;
        vs1 = k_spd * (window + t_mid) + pedestal + trim_lsb * (real'(trim) - 64.0) + ns;
        vs2 = (1.0 - alpha) * vs1 + alpha * vs2;
        if (t_en < 0.0 || $realtime - t_en < bias_ps)
            decision = pre_bias_dec != 0;
        else
            decision = vs2 > VDD_HALF + offset + noise * gaussian();

        // regulator and band
        if (!en) begin
            goal = 0.0;
            tau = tau_start;
        end else if (f_band < 0.5 * band_mhz[band]) begin
            goal = band_mhz[band];
            tau = tau_start;
        end else begin
            goal = band_mhz[band];
            tau = fbyp ? tau_band : tau_filter;
        end
        f_band = goal + (f_band - goal) * $exp(-T_REF / tau);

        // drift and kicks
        if (now_us >= drift_from_us && now_us < drift_to_us)
            drift += drift_rate * T_REF / 1e6;
        kick = 0.0;
        for (int i = 0; i < kicks; i++)
            if (now_us >= kick_at_us[i] && now_us < kick_at_us[i] + 0.016)
                kick += kick_cycles[i] * m_ratio / 4.0;

        // div2 runs while the divider is out of reset; a kick is a burst of extra frequency
        f_now = frequency() + 2.0 * kick / T_REF * 1e6;
        if (div_rstn && en) begin
            div2_edges(phase, f_now / 2.0 / 1e6);
            phase += f_now / 2.0 * T_REF / 1e6;
        end
    endtask

    // register port
    task automatic write_register(input logic [3:0] address, input logic [7:0] data);
        reg_we = 1'b1;
        reg_addr = address;
        reg_wdata = data;
        @(posedge clk_ref);
        #1;
        reg_we = 1'b0;
        reg_addr = 4'h8;
    endtask

    // reads leave the port on STATUS
    task automatic read_register(input logic [3:0] address, output logic [7:0] value);
        reg_addr = address;
        #1;
        value = reg_rdata;
        reg_addr = 4'h8;
        #1;
    endtask

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // clock
    real stop_ps;
    bit  trace;
    initial begin
        forever begin
            #2000 clk_ref = 1'b1;
            #2000 clk_ref = 1'b0;
        end
    end

    always @(posedge en)
        if (t_en < 0.0)
            t_en = $realtime;

    // the comparator decides on REF falling, the logic samples on the next rising edge
    always @(negedge clk_ref)
        dec <= decision;

    // bench record
    real   t_release = -1.0;
    int    state_last = -1;
    real   cal_rise = -1.0;
    real   trim_change = -1.0;
    int    trim_last = 64;
    logic  cal_last = 1'b0;
    logic  fbyp_last = 1'b1;
    int    band_last = 8;
    real   band_change = -1.0;
    int    first_band = -1;
    int    restarts = 0;
    int    lock_rises = 0;
    real   first_lock = -1.0;
    int    losses = 0;
    int    slip_worst = 0;
    int    slip_lock = 0;
    int    loss_due = -1;
    int    lock_cycle = -1;
    int    locked_last = 0;
    int    fi_end_cycle = -1;
    int    fi_end_from = -1;
    real   te_min;
    real   te_max;
    real   te_sum;
    int    window_count = 0;
    int    window_fp_ok = 1;
    int    open_fi = -1;
    int    open_from = -1;
    int    open_changes = 0;
    int    counts_used = 0;

    task automatic watch();
        int state_now;
        state_now = int'(reg_rdata >> 4);
        if (state_now != state_last) begin
            $display("%s: cycle %0d (%0.3f us from reset release): sequencer step %0d",
                     case_name, cycle, ($realtime - t_release) / 1e6, state_now);
            state_last = state_now;
        end

        // soft start
        if (t_en >= 0.0 && $realtime - t_en < bias_ps)
            check(!cal && trim == 64, "centring waits for the bias to settle");

        // centring: 26 discarded and 32 voted after each trim change
        if (cal && cal_rise < 0.0) begin
            cal_rise = $realtime;
            trim_change = $realtime;
            check($realtime - t_en >= bias_ps, "CAL rises after the bias has settled");
        end
        if (int'(trim) != trim_last) begin
            if (cal || cal_last)
                check($rtoi(($realtime - trim_change) / T_REF + 0.5) == 58,
                      $sformatf("trim held %0.1f cycles, not 58", ($realtime - trim_change) / T_REF));
            trim_change = $realtime;
            trim_last = int'(trim);
        end
        cal_last = cal;

        if (!fbyp && fbyp_last)
            $display("%s: cycle %0d (%0.3f us from reset release): VREF filter in, band %0d, frequency lock starts",
                     case_name, cycle, ($realtime - t_release) / 1e6, band);
        fbyp_last = fbyp;

        // band steps only with the VREF filter bypassed, 150 ns apart at least
        if (int'(band) != band_last) begin
            check(fbyp, $sformatf("band %0d to %0d with the VREF filter in", band_last, band));
            if (band_change >= 0.0)
                check($realtime - band_change >= SETTLE_LIMIT,
                      $sformatf("band held only %0.1f ns", ($realtime - band_change) / 1e3));
            band_change = $realtime;
            band_last = int'(band);
        end
    endtask

    task automatic on_release();
        real error;
        real nearest;
        int  best;
        logic [7:0] counts;
        restarts++;
        error = (f_now - target_mhz()) / target_mhz();
        read_register(4'hD, counts);
        counts_used = int'(counts & 8'h0f);
        $display("%s: divider restart %0d at %0.3f us: band %0d, FI %0d, %0.1f MHz, error %0.4f%%, %0d counts",
                 case_name, restarts, ($realtime - t_release) / 1e6, band, fi, f_now, error * 100.0, counts_used);
        check(error < 0.001 && error > -0.001,
              $sformatf("frequency lock ends %0.4f%% from N x 250 MHz", error * 100.0));
        check(counts_used >= 1 && counts_used <= max_counts,
              $sformatf("frequency lock took %0d counts", counts_used));
        // the nearest band at FI 2048 and FP 4, within two 64-cycle counts
        best = 0;
        for (int b = 1; b < 16; b++)
            if (magnitude(band_mhz[b] + drift - target_mhz()) < magnitude(band_mhz[best] + drift - target_mhz()))
                best = b;
        nearest = magnitude(band_mhz[best] + drift - target_mhz());
        check(magnitude(band_mhz[band] + drift - target_mhz()) <= nearest + 2.0 * 1e6 / (64.0 * T_REF) * 2.0,
              $sformatf("band %0d kept where band %0d is nearer", band, best));
        if (first_band < 0)
            first_band = int'(band);
        check(int'(sel) == m_ratio - 8, $sformatf("sel %0d at N = %0d", sel, n_ratio));
        // The divider left reset on CLKREF's falling edge, so div2 has run half a cycle already, and
        // DIV's first edge comes five div2 cycles after the release whatever M is.
        cycle_release = cycle;
        phase_release = phase;
        phase += f_now / 2.0 * (T_REF / 2.0) / 1e6;
        slip_worst = 0;
    endtask

    task automatic lock_watch();
        int slip;
        int at_end;
        if (cycle_release < 0 || !div_rstn)
            return;
        slip = count_slip(te);
        at_end = (fi == 12'd0 || fi == 12'hfff) ? 1 : 0;
        if (at_end != 0)
            fi_end_cycle = cycle;

        if (!locked) begin
            if (cycle > cycle_release && (slip > slip_worst || -slip > slip_worst))
                slip_worst = slip > 0 ? slip : -slip;
        end

        // lock needs the count within 1 for 256 cycles from the restart
        if (locked && !locked_last) begin
            lock_rises++;
            lock_cycle = cycle;
            slip_lock = slip;
            loss_due = -1;
            window_count = 0;
            window_fp_ok = 1;
            $display("%s: locked at %0.3f us from reset release (%0d cycles after the restart), te %0.1f ps",
                     case_name, ($realtime - t_release) / 1e6, cycle - cycle_release, te);
            check(cycle - cycle_release >= 256, $sformatf("lock after %0d cycles", cycle - cycle_release));
            check(slip_worst <= 1, $sformatf("lock with the count %0d off", slip_worst));
            if (first_lock < 0.0) begin
                first_lock = $realtime - t_release;
                check(first_lock <= lock_time_max_us * 1e6,
                      $sformatf("lock %0.3f us after reset", first_lock / 1e6));
            end
        end

        if (locked && locked_last) begin
            // a change of 2 or more must end lock within 8 cycles, and FI at an end too
            if ((slip - slip_lock >= 2 || slip_lock - slip >= 2) && loss_due < 0)
                loss_due = cycle + 8;
            if (at_end != 0 && fi_end_from < 0)
                fi_end_from = cycle;
            if (at_end == 0)
                fi_end_from = -1;
            check(fi_end_from < 0 || cycle - fi_end_from < 64, "FI held at an end in lock");
            if (loss_due >= 0)
                check(cycle <= loss_due, "loss of lock not flagged");

            // lock quality in the 1x gear, 300 cycles after lock
            if (cycle - lock_cycle >= 300 && window_count < 64) begin
                if (window_count == 0) begin
                    te_min = te;
                    te_max = te;
                    te_sum = 0.0;
                end
                te_min = te < te_min ? te : te_min;
                te_max = te > te_max ? te : te_max;
                te_sum += te;
                if (fp != 3'd4 && fp != 3'd5)
                    window_fp_ok = 0;
                window_count++;
                if (window_count == 64 && loss_due < 0 && !fault_near()) begin
                    $display("%s: in lock: te %0.2f to %0.2f ps, mean %0.2f ps", case_name, te_min, te_max,
                             te_sum / 64.0);
                    check(te_max - te_min <= 20.0, $sformatf("te %0.1f ps pp in lock", te_max - te_min));
                    check(te_sum / 64.0 < 4.0 && te_sum / 64.0 > -4.0,
                          $sformatf("te mean %0.2f ps in lock", te_sum / 64.0));
                    check(window_fp_ok != 0, "FP outside 4 and 5 in the 1x gear");
                end
            end
        end

        if (!locked && locked_last) begin
            losses++;
            $display("%s: loss of lock at %0.3f us, count moved %0d, FI %0d", case_name,
                     ($realtime - t_release) / 1e6, slip - slip_lock, fi);
            check(loss_due >= 0 || slip - slip_lock >= 2 || slip_lock - slip >= 2 || cycle - fi_end_cycle <= 3,
                  "loss of lock without a slip or FI at an end");
        end
        locked_last = locked;
    endtask

    function automatic bit fault_near();
        real now_us;
        now_us = $realtime / 1e6;
        for (int i = 0; i < kicks; i++)
            if (now_us > kick_at_us[i] - 0.3 && now_us < kick_at_us[i] + 2.0)
                return 1'b1;
        return now_us > drift_from_us - 0.3 && now_us < drift_to_us + 2.0 && drift_rate != 0.0;
    endfunction

    // loop held open after cal_fail: no divider restart, FI and FP still
    task automatic open_watch();
        if (!cal_fail)
            return;
        if (open_from < 0) begin
            open_from = cycle;
            open_fi = -1;
        end
        if (cycle - open_from > 600) begin
            if (open_fi >= 0 && int'(fi) != open_fi)
                open_changes++;
            open_fi = int'(fi);
            check(!locked && fp == 3'd4 && nsu == 0 && nsd == 0, "loop runs after cal_fail");
        end
    endtask

    initial begin
        string path;
        real ideal;
        int  final_trim;
        if (!$value$plusargs("case=%s", path))
            $fatal(1, "no +case=FILE");
        read_case(path);
        trace = $test$plusargs("trace");
        state = seed;
        m_ratio = n_ratio / 2;
        stop_ps = stop_us * 1e6;

        // reset, then N in the first cycles
        rst_n = 1'b0;
        repeat (3) @(posedge clk_ref);
        #1000;
        rst_n = 1'b1;
        t_release = $realtime;

        // N and other registers in the first cycles; the register block leaves reset two edges after rst_n
        fork
            begin
                logic [7:0] value;
                repeat (3) @(posedge clk_ref);
                #500;
                if (n_ratio != 20) begin
                    write_register(4'h0, 8'(n_ratio));
                    read_register(4'h0, value);
                    check(value == 8'(n_ratio), $sformatf("N reads %0d", value));
                end
                for (int i = 0; i < writes; i++) begin
                    write_register(write_address[i], write_value[i]);
                    read_register(write_address[i], value);
                    check(value == write_value[i], $sformatf("register %0d reads %0d", write_address[i], value));
                end
            end
        join_none

        while ($realtime < stop_ps) begin
            @(posedge clk_ref);
            #10;
            cycle++;
            if (release_seen()) on_release();
            watch();
            lock_watch();
            open_watch();
            plant_edge();
            if (trace)
                $display("trace %0d te %0.2f fi %0d fp %0d dec %0d vs2 %0.2f f %0.3f band %0d trim %0d locked %0d",
                         cycle, te, fi, fp, decision, vs2, f_now, band, trim, locked);
        end

        // end of case
        final_trim = int'(trim);
        ideal = 64.0 + (VDD_HALF + offset - k_spd * t_mid - pedestal) / trim_lsb;
        $display("%s: trim %0d (ideal %0.2f), cal_fail %0d, first band %0d, %0d restarts, %0d losses",
                 case_name, final_trim, ideal, cal_fail, first_band, restarts, losses);
        check(cal_fail == expect_cal_fail[0], $sformatf("cal_fail %0d", cal_fail));
        if (expect_cal_fail == 0)
            // half an LSB of residue and a little for comparator noise at the decision
            check(final_trim >= ideal - 0.75 && final_trim <= ideal + 0.75,
                  $sformatf("trim %0d against an ideal %0.2f", final_trim, ideal));
        else
            check(restarts == 0 && lock_rises == 0 && open_changes == 0, "loop closed after cal_fail");
        if (expect_band >= 0)
            check(first_band == expect_band, $sformatf("first band %0d, not %0d", first_band, expect_band));
        check(locked == expect_lock[0], $sformatf("locked %0d at the end", locked));
        check(losses >= expect_losses_min && losses <= expect_losses_max, $sformatf("%0d losses of lock", losses));
        if (expect_lock != 0)
            check(first_lock >= 0.0, "never locked");
        $display("case %s: complete, checks %0d, failures %0d, lock_us %s", case_name, checks, failures,
                 first_lock < 0.0 ? "none" : $sformatf("%0.3f", first_lock / 1e6));
        $finish;
    end

    // release of the divider after a low pulse
    logic div_rstn_last = 1'b0;
    logic seen_low = 1'b0;

    function automatic bit release_seen();
        bit seen;
        seen = div_rstn && !div_rstn_last && seen_low;
        if (!div_rstn && div_rstn_last)
            seen_low = 1'b1;
        if (seen)
            seen_low = 1'b0;
        div_rstn_last = div_rstn;
        return seen;
    endfunction

endmodule
