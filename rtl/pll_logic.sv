// PLL control logic on clk (ref/4), with the monitor's counter and the watchdog on fb4.
// The watchdog gates lock, lol, cp_en and the vctrl taps directly at the pins, because when
// the reference stops nothing on clk can move them.

module pll_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        fb4,
    input  logic        pulse_long,
    output logic        window_clear,
    output logic [4:0]  band,
    output logic        vc_hold,
    output logic        vc_lo,
    output logic        vc_hi,
    output logic        cp_en,
    output logic        bias_en,
    output logic        fb4_rst_n,
    output logic        lock,
    output logic        lol,
    input  logic        reg_en,
    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata
);

    // Resets
    logic reset_n;
    logic fb4_reset_n;

    reset_sync clk_reset (
        .clock         (clk),
        .async_reset_n (rst_n),
        .reset_n       (reset_n)
    );

    reset_sync fb4_reset (
        .clock         (fb4),
        .async_reset_n (rst_n),
        .reset_n       (fb4_reset_n)
    );

    // Monitor and its users
    logic        window_enable;
    logic        window_long;
    logic        window_start;
    logic        window_done;
    logic [11:0] window_count;
    logic [11:0] monitor_count;
    logic        reference_gap;

    logic        search_enable;
    logic        search_window_enable;
    logic        search_window_long;
    logic        search_done;
    logic        search_out_of_reach;
    logic [4:0]  search_band;
    logic [11:0] search_count;

    logic        lock_enable;
    logic        lock_restart;
    logic        lock_window_enable;
    logic        lock_lost;
    logic        lock_timeout;
    logic        lock_flag;
    logic [15:0] lock_sum;

    logic        test_enable;
    logic        test_window_enable;
    logic        test_done;
    logic [4:0]  test_band;
    logic        test_tap_high;
    logic        test_gap;
    logic        test_nonmonotonic;
    logic [11:0] test_count;

    // Only one user runs at a time
    assign window_enable = search_window_enable || lock_window_enable || test_window_enable;
    assign window_long   = search_window_long || test_window_enable;

    freq_monitor monitor (
        .clk           (clk),
        .reset_n       (reset_n),
        .fb4           (fb4),
        .fb4_reset_n   (fb4_reset_n),
        .window_enable (window_enable),
        .window_long   (window_long),
        .window_start  (window_start),
        .window_done   (window_done),
        .window_count  (window_count),
        .monitor_count (monitor_count),
        .reference_gap (reference_gap)
    );

    logic [4:0] reach;

    band_search search (
        .clk           (clk),
        .reset_n       (reset_n),
        .enable        (search_enable),
        .reach         (reach),
        .window_done   (window_done),
        .window_count  (window_count),
        .window_enable (search_window_enable),
        .window_long   (search_window_long),
        .band          (search_band),
        .done          (search_done),
        .out_of_reach  (search_out_of_reach),
        .kept_count    (search_count)
    );

    lock_detect detector (
        .clk           (clk),
        .reset_n       (reset_n),
        .enable        (lock_enable),
        .restart       (lock_restart),
        .pulse_long    (pulse_long),
        .window_start  (window_start),
        .window_done   (window_done),
        .window_count  (window_count),
        .window_enable (lock_window_enable),
        .window_clear  (window_clear),
        .lock          (lock_flag),
        .lost          (lock_lost),
        .timeout       (lock_timeout),
        .phase_sum     (lock_sum)
    );

    logic [5:0] st_index;

    self_test test (
        .clk           (clk),
        .reset_n       (reset_n),
        .enable        (test_enable),
        .window_done   (window_done),
        .window_count  (window_count),
        .window_enable (test_window_enable),
        .band          (test_band),
        .tap_high      (test_tap_high),
        .done          (test_done),
        .gap           (test_gap),
        .nonmonotonic  (test_nonmonotonic),
        .read_index    (st_index),
        .read_count    (test_count)
    );

    // Watchdog
    logic heartbeat;
    logic acknowledge;
    logic alarm;
    logic stopped;

    watchdog guard (
        .fb4         (fb4),
        .fb4_reset_n (fb4_reset_n),
        .heartbeat   (heartbeat),
        .acknowledge (acknowledge),
        .stopped     (stopped),
        .alarm       (alarm)
    );

    // Sequencer
    logic       recal;
    logic       auto_recal;
    logic       selftest;
    logic       clear_lol;
    logic       cp_enable;
    logic       lol_flag;
    logic       cal_busy;
    logic       cal_done;
    logic       cal_fail;
    logic [1:0] fail_reason;
    logic       st_busy;
    logic       st_done;
    logic       st_abort;
    logic       ref_lost;
    logic       vc_hold_request;
    logic       vc_lo_request;
    logic       vc_hi_request;

    sequencer control (
        .clk                 (clk),
        .reset_n             (reset_n),
        .recal               (recal),
        .auto_recal          (auto_recal),
        .selftest            (selftest),
        .clear_lol           (clear_lol),
        .heartbeat           (heartbeat),
        .alarm               (alarm),
        .acknowledge         (acknowledge),
        .reference_gap       (reference_gap),
        .search_enable       (search_enable),
        .search_done         (search_done),
        .search_out_of_reach (search_out_of_reach),
        .search_band         (search_band),
        .search_count        (search_count),
        .lock_enable         (lock_enable),
        .lock_restart        (lock_restart),
        .lock_lost           (lock_lost),
        .lock_timeout        (lock_timeout),
        .lock                (lock_flag),
        .test_enable         (test_enable),
        .test_done           (test_done),
        .test_band           (test_band),
        .test_tap_high       (test_tap_high),
        .band                (band),
        .vc_hold             (vc_hold_request),
        .vc_lo               (vc_lo_request),
        .vc_hi               (vc_hi_request),
        .cp_en               (cp_enable),
        .bias_en             (bias_en),
        .fb4_rst_n           (fb4_rst_n),
        .lol                 (lol_flag),
        .cal_busy            (cal_busy),
        .cal_done            (cal_done),
        .cal_fail            (cal_fail),
        .fail_reason         (fail_reason),
        .st_busy             (st_busy),
        .st_done             (st_done),
        .st_abort            (st_abort),
        .ref_lost            (ref_lost)
    );

    // Pins forced by the watchdog
    // With the reference gone the detector's dn stays high after the next fb edge and the
    // pump lifts vctrl to the rail within tens of ns, so the taps take vctrl back to mid.
    assign lock    = lock_flag && !stopped;
    assign lol     = lol_flag || stopped;
    assign cp_en   = cp_enable && !stopped;
    assign vc_hold = vc_hold_request || stopped;
    assign vc_lo   = vc_lo_request && !stopped;
    assign vc_hi   = vc_hi_request && !stopped;

    // Registers
    logic [12:0] status;

    assign status = {st_abort, ref_lost, test_nonmonotonic, test_gap, st_done, st_busy,
                     fail_reason, cal_fail, cal_done, cal_busy, lol_flag, lock_flag};

    registers register_file (
        .clk           (clk),
        .reset_n       (reset_n),
        .reg_en        (reg_en),
        .reg_we        (reg_we),
        .reg_addr      (reg_addr),
        .reg_wdata     (reg_wdata),
        .reg_rdata     (reg_rdata),
        .recal         (recal),
        .auto_recal    (auto_recal),
        .selftest      (selftest),
        .clear_lol     (clear_lol),
        .reach         (reach),
        .st_index      (st_index),
        .status        (status),
        .band          (band),
        .monitor_count (monitor_count),
        .st_count      (test_count),
        .lock_sum      (lock_sum)
    );

endmodule
