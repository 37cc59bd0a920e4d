// Watchdog on fb4 for a lost reference. clk drives a heartbeat that toggles every cycle,
// and when we see no change of it for 32 fb4 cycles we raise stopped and toggle alarm.
// stopped forces the pump off and lock low at the top, since the clk logic itself is
// frozen. It falls once the heartbeat is back and the clk side has acknowledged this
// alarm, so the clk side has already taken lock down and set lol by then.

module watchdog (
    input  logic fb4,
    input  logic fb4_reset_n,
    input  logic heartbeat,
    input  logic acknowledge,
    output logic stopped,
    output logic alarm
);

    localparam logic [5:0] TIMEOUT = 6'd32;

    // The heartbeat toggles at clk/2, so fb4 within about 2% of clk/2 would alias it.
    // The bank keeps fb4 between roughly 0.9 and 1.2 times clk.
    logic [2:0] beat;
    logic [1:0] acknowledge_sync;
    logic [5:0] idle_cycles;
    logic       beating;

    assign beating = beat[2] != beat[1];

    always_ff @(posedge fb4 or negedge fb4_reset_n) begin
        if (!fb4_reset_n) begin
            beat             <= '0;
            acknowledge_sync <= '0;
            idle_cycles      <= '0;
            stopped          <= 1'b0;
            alarm            <= 1'b0;
        end else begin
            beat             <= {beat[1:0], heartbeat};
            acknowledge_sync <= {acknowledge_sync[0], acknowledge};

            if (beating) begin
                idle_cycles <= '0;
            end else if (idle_cycles != TIMEOUT) begin
                idle_cycles <= idle_cycles + 6'd1;
            end

            if (!stopped && !beating && idle_cycles == TIMEOUT - 6'd1) begin
                stopped <= 1'b1;
                alarm   <= ~alarm;
            end else if (stopped && beating && acknowledge_sync[1] == alarm) begin
                stopped <= 1'b0;
            end
        end
    end

endmodule
