// Logic of the PLL: start-up sequencer, band search and frequency lock,
// centring, loop filter, lock detection and registers. Everything runs on
// CLKREF except the Gray counter on div2's output. rst_n is asserted
// asynchronously and released through two flops in each domain.
module cupvane_ctrl (
    input  logic        clk_ref,
    input  logic        clk_count,
    input  logic        rst_n,
    input  logic        dec,
    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    output logic [7:0]  reg_rdata,
    output logic        en,
    output logic [3:0]  band,
    output logic        fbyp,
    output logic [11:0] fi,
    output logic [2:0]  fp,
    output logic [3:0]  nsu,
    output logic [3:0]  nsd,
    output logic [6:0]  trim,
    output logic        cal,
    output logic [1:0]  sel,
    output logic        div_rstn,
    output logic        locked,
    output logic        cal_fail
);

    // reset synchronisers
    logic [1:0] ref_sync;
    logic [1:0] count_sync;
    logic       rst_ref_n;
    logic       rst_count_n;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            ref_sync <= '0;
        else
            ref_sync <= {ref_sync[0], 1'b1};
    end

    always_ff @(posedge clk_count or negedge rst_n) begin
        if (!rst_n)
            count_sync <= '0;
        else
            count_sync <= {count_sync[0], 1'b1};
    end

    assign rst_ref_n   = ref_sync[1];
    assign rst_count_n = count_sync[1];

    // registers
    logic [7:0] n_value;
    logic [7:0] ki_slow;
    logic [7:0] ki_fast;
    logic [7:0] freq_gain;
    logic       ns_en;
    logic       band_ovr_en;
    logic       trim_ovr_en;
    logic [3:0] band_ovr;
    logic [6:0] trim_ovr;
    logic [3:0] state;
    logic [3:0] freq_counts;
    logic [3:0] losses;
    logic       sat;

    regs registers (
        .clk         (clk_ref),
        .rst_n       (rst_ref_n),
        .we          (reg_we),
        .addr        (reg_addr),
        .wdata       (reg_wdata),
        .rdata       (reg_rdata),
        .locked      (locked),
        .cal_fail    (cal_fail),
        .sat         (sat),
        .cal         (cal),
        .state       (state),
        .band        (band),
        .sel         (sel),
        .trim        (trim),
        .fi          (fi),
        .freq_counts (freq_counts),
        .losses      (losses),
        .n_value     (n_value),
        .ki_slow     (ki_slow),
        .ki_fast     (ki_fast),
        .freq_gain   (freq_gain),
        .ns_en       (ns_en),
        .band_ovr_en (band_ovr_en),
        .trim_ovr_en (trim_ovr_en),
        .band_ovr    (band_ovr),
        .trim_ovr    (trim_ovr)
    );

    // sequencer
    logic [3:0] m;
    logic       search_start;
    logic       search_quick;
    logic       search_done;
    logic       centring_start;
    logic       centring_done;
    logic       lock_start;
    logic       lock_fail;
    logic       loss;
    logic       pi_run;
    logic       gear;

    seq sequencer (
        .clk            (clk_ref),
        .rst_n          (rst_ref_n),
        .n_value        (n_value),
        .search_done    (search_done),
        .centring_done  (centring_done),
        .cal_fail       (cal_fail),
        .locked         (locked),
        .lock_fail      (lock_fail),
        .loss           (loss),
        .en             (en),
        .sel            (sel),
        .m              (m),
        .search_start   (search_start),
        .search_quick   (search_quick),
        .centring_start (centring_start),
        .div_rstn       (div_rstn),
        .lock_start     (lock_start),
        .pi_run         (pi_run),
        .gear           (gear),
        .state          (state)
    );

    // band search and frequency lock
    logic        fi_load;
    logic [11:0] fi_value;
    logic [4:0]  step;

    band_search search (
        .clk         (clk_ref),
        .rst_n       (rst_ref_n),
        .clk_count   (clk_count),
        .rst_count_n (rst_count_n),
        .start       (search_start),
        .quick       (search_quick),
        .m           (m),
        .freq_gain   (freq_gain),
        .ovr_en      (band_ovr_en),
        .ovr         (band_ovr),
        .band        (band),
        .fbyp        (fbyp),
        .fi_load     (fi_load),
        .fi_value    (fi_value),
        .done        (search_done),
        .counts      (freq_counts),
        .step        (step)
    );

    // centring
    centring centre (
        .clk      (clk_ref),
        .rst_n    (rst_ref_n),
        .start    (centring_start),
        .dec      (dec),
        .ovr_en   (trim_ovr_en),
        .ovr      (trim_ovr),
        .trim     (trim),
        .cal      (cal),
        .done     (centring_done),
        .cal_fail (cal_fail)
    );

    // loop filter
    pi_filter filter (
        .clk       (clk_ref),
        .rst_n     (rst_ref_n),
        .run       (pi_run),
        .load      (fi_load),
        .dec       (dec),
        .gear      (gear),
        .ns_en     (ns_en),
        .ki_slow   (ki_slow),
        .ki_fast   (ki_fast),
        .fi_preset (fi_value),
        .fi        (fi),
        .fp        (fp),
        .nsu       (nsu),
        .nsd       (nsd),
        .sat       (sat)
    );

    // lock detection
    lock_det lock (
        .clk    (clk_ref),
        .rst_n  (rst_ref_n),
        .start  (lock_start),
        .step   (step),
        .m      (m),
        .sat    (sat),
        .locked (locked),
        .fail   (lock_fail),
        .loss   (loss),
        .losses (losses)
    );

endmodule
