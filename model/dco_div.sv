// Behavioural DCO and divide-by-N for the settling run (not synthesisable)
`timescale 1ps/1fs

module dco_div (
    input  wire [11:0] fi,
    input  wire [2:0]  fp,
    input  wire        div_rstn,
    output reg         div,
    output reg         dco
);

    // run-time settings
    real    f_c;
    real    k_fi;
    real    k_fp;
    real    fi_c;
    real    t_div;
    integer n_div;
    integer dco_clock;
    integer trace;

    // oscillator state
    real    freq;
    real    phase;
    real    t_anchor;
    integer counting;
    real    div_next;
    real    div_rise;
    integer div_high;
    real    dco_next;
    real    fire_phase;
    real    wait_ps;
    integer fired;
    integer ready = 0;
    event   retime;

    function real now_s();
        now_s = $realtime * 1.0e-12;
    endfunction

    function real phase_now();
        phase_now = phase + freq * (now_s() - t_anchor);
    endfunction

    // An unknown code (before reset reaches the filter) runs at f_c.
    function real code_freq();
        real f;
        if ((^fi === 1'bx) || (^fp === 1'bx))
            f = f_c;
        else
            f = f_c + k_fi * ($itor(fi) - fi_c) + k_fp * $itor(fp);
        if (f < 1.0e6)
            f = 1.0e6;
        code_freq = f;
    endfunction

    // A SPICE suffix such as 50p would read as 50 through %g, so every
    // setting must be a plain number and anything else stops the run.
    function automatic real real_arg(input string name, input real default_value);
        string text;
        real   value;
        value = default_value;
        if ($value$plusargs({name, "=%s"}, text)) begin
            for (int index = 0; index < text.len(); index++) begin
                byte character;
                character = text[index];
                if (!((character >= "0" && character <= "9") || character == "." ||
                      character == "e" || character == "E" || character == "+" || character == "-"))
                    $fatal(1, "dco_div: +%s=%s is not a plain number", name, text);
            end
            void'($sscanf(text, "%g", value));
        end
        return value;
    endfunction

    initial begin
        f_c       = real_arg("f_c", 5.0e9);
        k_fi      = real_arg("k_fi", 0.17e6);
        k_fp      = real_arg("k_fp", 0.16e6);
        fi_c      = real_arg("fi_c", 2048.0);
        n_div     = int'(real_arg("n_div", 20.0));
        t_div     = real_arg("t_div", 0.0);
        dco_clock = int'(real_arg("dco_clock", 0.0));
        trace = $test$plusargs("dco_trace");
        $display("dco_div: f_c=%g k_fi=%g k_fp=%g fi_c=%g n_div=%0d t_div=%g",
                 f_c, k_fi, k_fp, fi_c, n_div, t_div);

        div      = 1'b0;
        dco      = 1'b0;
        phase    = 0.0;
        t_anchor = 0.0;
        freq     = code_freq();
        counting = 0;
        div_high = 0;
        dco_next = 1.0;
        fired    = 0;
        ready    = 1;
        -> retime;
    end

    // Every code change closes the phase at the old frequency before the new
    // one applies, so the oscillator stays phase-continuous.
    always @(fi or fp) begin
        phase    = phase_now();
        t_anchor = now_s();
        freq     = code_freq();
        if (trace != 0)
            $display("dco_div: code %0.4f %0d %0d %0.6f", $realtime, fi, fp, freq);
        -> retime;
    end

    // DCO rising edges fall on whole cycles of phase. The divider counts them
    // from the first one after release, so DIV rises on the N-th edge and
    // falls N/2 edges later, each delayed by t_div.
    always @(div_rstn) begin
        if (div_rstn === 1'b1) begin
            div_rise = $floor(phase_now()) + n_div;
            div_next = div_rise;
            div_high = 0;
            counting = 1;
            if (trace != 0)
                $display("dco_div: release %0.4f %0.9f", $realtime, phase_now());
        end else begin
            counting = 0;
            if (div_high != 0)
                div <= #(t_div * 1.0e12) 1'b0;
            div_high = 0;
        end
        -> retime;
    end

    // next-event timer
    always begin : timer
        wait (ready == 1);

        if ((counting == 0) && (dco_clock == 0)) begin
            @(retime);
        end else begin
            if ((counting != 0) && ((dco_clock == 0) || (div_next <= dco_next)))
                fire_phase = div_next;
            else
                fire_phase = dco_next;
            wait_ps = (t_anchor + (fire_phase - phase) / freq) * 1.0e12 - $realtime;
            if (wait_ps < 0.0)
                wait_ps = 0.0;

            fired = 0;
            fork : pending
                begin
                    #(wait_ps) fired = 1;
                    disable pending;
                end
                begin
                    @(retime);
                    disable pending;
                end
            join

            if (fired != 0) begin
                if ((dco_clock != 0) && (fire_phase == dco_next)) begin
                    dco      = ~dco;
                    dco_next = dco_next + 0.5;
                end
                if ((counting != 0) && (fire_phase == div_next)) begin
                    if (div_high == 0) begin
                        div <= #(t_div * 1.0e12) 1'b1;
                        div_high = 1;
                        div_next = div_rise + $floor(n_div / 2.0);
                    end else begin
                        div <= #(t_div * 1.0e12) 1'b0;
                        div_high = 0;
                        div_rise = div_rise + n_div;
                        div_next = div_rise;
                    end
                end
            end
        end
    end

endmodule
