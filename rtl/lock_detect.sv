// Lock detector on back-to-back 256-cycle windows while the loop is closed. We add up
// (count - 256) over the windows, which is the phase of fb4 against clk in fb4 cycles.
// Lock is declared when the sum has stayed within 1 of its value at the start of the last
// 4 windows and pulse_long was not seen in the last 7, and lost when the sum drifts by 3
// from its value at lock or pulse_long is seen in two windows in a row.

module lock_detect (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        enable,
    input  logic        restart,
    input  logic        pulse_long,
    input  logic        window_start,
    input  logic        window_done,
    input  logic [11:0] window_count,
    output logic        window_enable,
    output logic        window_clear,
    output logic        lock,
    output logic        lost,
    output logic        timeout,
    output logic [15:0] phase_sum
);

    localparam logic [15:0] WINDOW_TARGET = 16'd256;
    localparam int          LOCK_WINDOWS  = 4;
    localparam int          WINDOW_LIMIT  = 64;

    // An oscillator stuck 0.5 MHz off walks its phase by only 1 ns in 4 windows, which a
    // 1.5 ns lock_window threshold can miss. We wait for 7 quiet windows (29 us at 250 MHz
    // against the 24 us the phase needs to cross 1.5 ns) to avoid calling that locked.
    localparam int          QUIET_WINDOWS = 7;

    // pulse_long synchroniser
    logic pulse_meta;
    logic pulse_sync;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            pulse_meta <= 1'b0;
            pulse_sync <= 1'b0;
        end else begin
            pulse_meta <= pulse_long;
            pulse_sync <= pulse_meta;
        end
    end

    // Sum and drifts
    logic [15:0] anchor;
    logic [15:0] lock_sum;
    logic [15:0] sum_next;
    logic [15:0] anchor_drift;
    logic [15:0] lock_drift;
    logic        steady;
    logic        drifted;

    assign sum_next     = phase_sum + {4'd0, window_count} - WINDOW_TARGET;
    assign anchor_drift = sum_next - anchor;
    assign lock_drift   = sum_next - lock_sum;
    assign steady       = $signed(anchor_drift) >= -16'sd1 && $signed(anchor_drift) <= 16'sd1;
    assign drifted      = $signed(lock_drift) >= 16'sd3 || $signed(lock_drift) <= -16'sd3;

    logic       done_delayed;
    logic       judge;
    logic [2:0] stable;
    logic [2:0] quiet;
    logic [6:0] windows;
    logic       previous_long;

    // Runs of steady and quiet windows
    logic [2:0] stable_next;
    logic [2:0] quiet_next;
    logic       lock_now;

    assign stable_next = !steady ? '0 : (int'(stable) < LOCK_WINDOWS ? stable + 3'd1 : stable);
    assign quiet_next  = pulse_sync ? '0 : (int'(quiet) < QUIET_WINDOWS ? quiet + 3'd1 : quiet);
    assign lock_now    = int'(stable_next) == LOCK_WINDOWS && int'(quiet_next) == QUIET_WINDOWS;

    // We judge a window three cycles after it ends. The synchroniser then holds
    // pulse_long as it was just before the next window's clear, so a pulse between
    // the end of the window and the clear is not lost.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            window_enable <= 1'b0;
            window_clear  <= 1'b0;
            done_delayed  <= 1'b0;
            judge         <= 1'b0;
            phase_sum     <= '0;
            anchor        <= '0;
            lock_sum      <= '0;
            stable        <= '0;
            quiet         <= '0;
            windows       <= '0;
            previous_long <= 1'b0;
            lock          <= 1'b0;
            lost          <= 1'b0;
            timeout       <= 1'b0;
        end else if (!enable || restart) begin
            window_enable <= 1'b0;
            window_clear  <= 1'b0;
            done_delayed  <= 1'b0;
            judge         <= 1'b0;
            phase_sum     <= '0;
            anchor        <= '0;
            stable        <= '0;
            quiet         <= '0;
            windows       <= '0;
            previous_long <= 1'b0;
            lock          <= 1'b0;
            lost          <= 1'b0;
            timeout       <= 1'b0;
        end else begin
            window_enable <= 1'b1;
            window_clear  <= window_start;
            done_delayed  <= window_done;
            judge         <= done_delayed;
            lost          <= 1'b0;
            timeout       <= 1'b0;

            if (judge) begin
                phase_sum     <= sum_next;
                previous_long <= pulse_sync;

                if (!lock) begin
                    stable <= stable_next;
                    quiet  <= quiet_next;
                    if (!steady) anchor <= sum_next;

                    if (lock_now) begin
                        lock     <= 1'b1;
                        lock_sum <= sum_next;
                    end

                    if (int'(windows) < WINDOW_LIMIT) begin
                        windows <= windows + 7'd1;
                    end
                    if (int'(windows) == WINDOW_LIMIT - 1 && !lock_now) begin
                        timeout <= 1'b1;
                    end
                end else if (drifted || (pulse_sync && previous_long)) begin
                    lock   <= 1'b0;
                    lost   <= 1'b1;
                    anchor <= sum_next;
                    stable <= '0;
                    quiet  <= '0;
                end
            end
        end
    end

endmodule
