// The sequencer runs calibration, lock and self-test. A calibration waits 128 cycles with
// vctrl held at mid, runs the band search, holds vctrl at the tap beyond the lock point for
// 16 cycles and then closes the loop and waits for lock. When it fails we leave the pump
// off and vctrl at mid. A self-test runs only on request and is followed by a new calibration,
// also when a lost reference aborts it.

module sequencer #(
    parameter int BIAS_CYCLES  = 128,
    parameter int CLOSE_CYCLES = 16
) (
    input  logic        clk,
    input  logic        reset_n,

    input  logic        recal,
    input  logic        auto_recal,
    input  logic        selftest,
    input  logic        clear_lol,

    output logic        heartbeat,
    input  logic        alarm,
    output logic        acknowledge,
    input  logic        reference_gap,

    output logic        search_enable,
    input  logic        search_done,
    input  logic        search_out_of_reach,
    input  logic [4:0]  search_band,
    input  logic [11:0] search_count,

    output logic        lock_enable,
    output logic        lock_restart,
    input  logic        lock_lost,
    input  logic        lock_timeout,
    input  logic        lock,

    output logic        test_enable,
    input  logic        test_done,
    input  logic [4:0]  test_band,
    input  logic        test_tap_high,

    output logic [4:0]  band,
    output logic        vc_hold,
    output logic        vc_lo,
    output logic        vc_hi,
    output logic        cp_en,
    output logic        bias_en,
    output logic        fb4_rst_n,
    output logic        lol,

    output logic        cal_busy,
    output logic        cal_done,
    output logic        cal_fail,
    output logic [1:0]  fail_reason,
    output logic        st_busy,
    output logic        st_done,
    output logic        st_abort,
    output logic        ref_lost
);

    localparam logic [11:0] LONG_TARGET = 12'd1024;
    localparam logic [1:0]  OUT_OF_REACH = 2'd1;
    localparam logic [1:0]  NO_LOCK      = 2'd2;

    typedef enum logic [2:0] {
        SETTLE,
        SEARCH,
        CLOSE,
        LOCK_WAIT,
        TRACK,
        FAILED,
        SELF_TEST
    } state_type;

    localparam int TIMER_BITS = $clog2(BIAS_CYCLES > CLOSE_CYCLES ? BIAS_CYCLES : CLOSE_CYCLES);

    state_type             state;
    logic [TIMER_BITS-1:0] timer;
    logic [4:0]            kept_band;
    logic                  close_low;

    // Watchdog, clk side
    logic [1:0] alarm_sync;
    logic       ref_event;

    assign ref_event = alarm_sync[1] != acknowledge;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            heartbeat   <= 1'b0;
            alarm_sync  <= '0;
            acknowledge <= 1'b0;
        end else begin
            heartbeat   <= ~heartbeat;
            alarm_sync  <= {alarm_sync[0], alarm};
            acknowledge <= alarm_sync[1];
        end
    end

    // Requests
    logic test_allowed;
    logic start_calibration;
    logic start_test;
    logic test_abort;

    assign test_allowed      = state == TRACK || state == FAILED;
    assign start_calibration = state != SELF_TEST
                               && (recal
                                   || (ref_event && auto_recal)
                                   || (state == TRACK && lock_lost && auto_recal));
    assign start_test        = selftest && test_allowed && !start_calibration;

    // A lost reference ends the self-test, whether the watchdog reports it or the monitor's
    // count jumps over a stop too short for the watchdog. Both come through two flops as the
    // monitor's samples do, and a count takes one register more, so the test has stopped
    // before a count that spans the stop can reach it.
    assign test_abort        = state == SELF_TEST && (ref_event || reference_gap);

    assign search_enable = state == SEARCH;
    assign lock_enable   = state == LOCK_WAIT || state == TRACK;
    assign lock_restart  = ref_event;
    assign test_enable   = state == SELF_TEST;
    assign cal_busy      = state == SETTLE || state == SEARCH || state == CLOSE || state == LOCK_WAIT;
    assign st_busy       = state == SELF_TEST;

    // State
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state       <= SETTLE;
            timer       <= '0;
            kept_band   <= 5'd16;
            close_low   <= 1'b0;
            cal_done    <= 1'b0;
            cal_fail    <= 1'b0;
            fail_reason <= '0;
            st_done     <= 1'b0;
            st_abort    <= 1'b0;
        end else if (start_calibration || test_abort || (state == SELF_TEST && test_done)) begin
            state       <= SETTLE;
            timer       <= '0;
            cal_done    <= 1'b0;
            cal_fail    <= 1'b0;
            fail_reason <= '0;

            // The last window can close just after the reference returns, so done and the
            // abort may come together. The abort wins.
            if (state == SELF_TEST) begin
                st_done  <= !test_abort;
                st_abort <= test_abort;
            end
        end else if (start_test) begin
            state    <= SELF_TEST;
            st_done  <= 1'b0;
            st_abort <= 1'b0;
        end else begin
            case (state)
                SETTLE: begin
                    timer <= timer + TIMER_BITS'(1);
                    if (int'(timer) == BIAS_CYCLES - 1) state <= SEARCH;
                end

                SEARCH: begin
                    if (search_done) begin
                        kept_band <= search_band;
                        close_low <= search_count > LONG_TARGET;
                        timer     <= '0;
                        if (search_out_of_reach) begin
                            state       <= FAILED;
                            cal_done    <= 1'b1;
                            cal_fail    <= 1'b1;
                            fail_reason <= OUT_OF_REACH;
                        end else begin
                            state <= CLOSE;
                        end
                    end
                end

                CLOSE: begin
                    timer <= timer + TIMER_BITS'(1);
                    if (int'(timer) == CLOSE_CYCLES - 1) state <= LOCK_WAIT;
                end

                LOCK_WAIT: begin
                    if (lock) begin
                        state    <= TRACK;
                        cal_done <= 1'b1;
                    end else if (lock_timeout) begin
                        state       <= FAILED;
                        cal_done    <= 1'b1;
                        cal_fail    <= 1'b1;
                        fail_reason <= NO_LOCK;
                    end
                end

                TRACK, FAILED, SELF_TEST: ;

                default: state <= FAILED;
            endcase
        end
    end

    // Sticky flags
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            lol      <= 1'b0;
            ref_lost <= 1'b0;
        end else begin
            if (clear_lol) begin
                lol      <= 1'b0;
                ref_lost <= 1'b0;
            end
            if (ref_event || (state == TRACK && lock_lost)) lol <= 1'b1;
            if (ref_event) ref_lost <= 1'b1;
        end
    end

    // Analog controls
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            band      <= 5'd16;
            vc_hold   <= 1'b1;
            vc_lo     <= 1'b0;
            vc_hi     <= 1'b0;
            cp_en     <= 1'b0;
            bias_en   <= 1'b0;
            fb4_rst_n <= 1'b0;
        end else begin
            bias_en <= 1'b1;
            if (state == SEARCH) fb4_rst_n <= 1'b1;

            case (state)
                SETTLE:    band <= 5'd16;
                SEARCH:    band <= search_band;
                SELF_TEST: band <= test_band;
                default:   band <= kept_band;
            endcase

            vc_hold <= state == SETTLE || state == SEARCH || state == FAILED;
            vc_lo   <= (state == CLOSE && close_low) || (state == SELF_TEST && !test_tap_high);
            vc_hi   <= (state == CLOSE && !close_low) || (state == SELF_TEST && test_tap_high);
            cp_en   <= state == LOCK_WAIT || state == TRACK;
        end
    end

endmodule
