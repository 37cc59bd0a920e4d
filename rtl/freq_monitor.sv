// The monitor counts fb4 edges over windows of logic cycles. We run a Gray counter on
// fb4 and sample it into clk through two flops, so each sample is within one edge of the
// truth. A window's count is the difference of the samples at its ends, and back-to-back
// windows share their boundary sample, so a sum of window counts stays an exact edge
// count. Requested windows are 256 or 1024 cycles, and a free-running 1024-cycle window
// feeds the COUNT register.

module freq_monitor (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        fb4,
    input  logic        fb4_reset_n,
    input  logic        window_enable,
    input  logic        window_long,
    output logic        window_start,
    output logic        window_done,
    output logic [11:0] window_count,
    output logic [11:0] monitor_count,
    output logic        reference_gap
);

    localparam logic [10:0] SHORT_WINDOW = 11'd256;
    localparam logic [10:0] LONG_WINDOW  = 11'd1024;

    // Gray counter on fb4
    logic [11:0] fb4_binary;
    logic [11:0] fb4_gray;
    logic [11:0] fb4_next;

    assign fb4_next = fb4_binary + 12'd1;

    always_ff @(posedge fb4 or negedge fb4_reset_n) begin
        if (!fb4_reset_n) begin
            fb4_binary <= '0;
            fb4_gray   <= '0;
        end else begin
            fb4_binary <= fb4_next;
            fb4_gray   <= fb4_next ^ (fb4_next >> 1);
        end
    end

    // Crossing into clk
    logic [11:0] gray_meta;
    logic [11:0] gray_sync;
    logic [11:0] sync_binary;
    logic [11:0] edges;
    logic [11:0] step;

    always_comb begin
        for (int i = 0; i < 12; i++) begin
            sync_binary[i] = ^(gray_sync >> i);
        end
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
            edges     <= '0;
        end else begin
            gray_meta <= fb4_gray;
            gray_sync <= gray_meta;
            edges     <= sync_binary;
        end
    end

    // fb4 stays below 1.2 times clk over the bank, so the count moves by 0 to 2 a cycle,
    // and a step of 4 or more means clk stood still while fb4 ran on. We leave the flag
    // unregistered, so it comes with the watchdog's alarm and a cycle ahead of the count
    // that spans the gap.
    assign step          = sync_binary - edges;
    assign reference_gap = step > 12'd3;

    // Requested windows
    logic        active;
    logic [10:0] cycles;
    logic [10:0] length;
    logic [11:0] boundary;

    assign length = window_long ? LONG_WINDOW : SHORT_WINDOW;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            active       <= 1'b0;
            cycles       <= '0;
            boundary     <= '0;
            window_start <= 1'b0;
            window_done  <= 1'b0;
            window_count <= '0;
        end else begin
            window_start <= 1'b0;
            window_done  <= 1'b0;

            if (!window_enable) begin
                active <= 1'b0;
                cycles <= '0;
            end else if (!active || cycles == length) begin
                if (active) begin
                    window_count <= edges - boundary;
                    window_done  <= 1'b1;
                end
                active       <= 1'b1;
                cycles       <= 11'd1;
                boundary     <= edges;
                window_start <= 1'b1;
            end else begin
                cycles <= cycles + 11'd1;
            end
        end
    end

    // Free-running window for the register
    logic [9:0]  monitor_cycles;
    logic [11:0] monitor_boundary;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            monitor_cycles   <= '0;
            monitor_boundary <= '0;
            monitor_count    <= '0;
        end else begin
            monitor_cycles <= monitor_cycles + 10'd1;
            if (monitor_cycles == 10'd1023) begin
                monitor_count    <= edges - monitor_boundary;
                monitor_boundary <= edges;
            end
        end
    end

endmodule
