// Self-test of the bank with the pump off. We step every code from 0 to 31, each with
// vctrl at the low tap and then the high tap, settle, count 1024 cycles and store the
// count at 2*code + tap. A gap is flagged when code k+1 at the low tap counts below code
// k at the high tap, and a non-monotonic step when code k+1 does not count below code k
// at the same tap. Entries the test has not reached read 0.

module self_test #(
    parameter int SETTLE_CYCLES = 16
) (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        enable,
    input  logic        window_done,
    input  logic [11:0] window_count,
    output logic        window_enable,
    output logic [4:0]  band,
    output logic        tap_high,
    output logic        done,
    output logic        gap,
    output logic        nonmonotonic,
    input  logic [5:0]  read_index,
    output logic [11:0] read_count
);

    // Same allowance as the band search for the output register and monitor pipeline
    localparam int WAIT_CYCLES = SETTLE_CYCLES + 3;
    localparam int TIMER_BITS  = $clog2(WAIT_CYCLES);

    typedef enum logic [1:0] {
        IDLE,
        SETTLE,
        COUNT,
        FINISHED
    } state_type;

    state_type             state;
    logic [TIMER_BITS-1:0] timer;
    logic [5:0]            index;
    logic [11:0]           last_low;
    logic [11:0]           last_high;
    logic [11:0]           results [64];

    assign band       = index[5:1];
    assign tap_high   = index[0];
    assign read_count = results[read_index];

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state         <= IDLE;
            timer         <= '0;
            index         <= '0;
            last_low      <= '0;
            last_high     <= '0;
            window_enable <= 1'b0;
            done          <= 1'b0;
            gap           <= 1'b0;
            nonmonotonic  <= 1'b0;
            for (int i = 0; i < 64; i++) begin
                results[i] <= '0;
            end
        end else if (!enable) begin
            state         <= IDLE;
            index         <= '0;
            window_enable <= 1'b0;
            done          <= 1'b0;
        end else begin
            done <= 1'b0;

            case (state)
                IDLE: begin
                    state        <= SETTLE;
                    timer        <= '0;
                    index        <= '0;
                    gap          <= 1'b0;
                    nonmonotonic <= 1'b0;
                    for (int i = 0; i < 64; i++) begin
                        results[i] <= '0;
                    end
                end

                SETTLE: begin
                    timer <= timer + TIMER_BITS'(1);
                    if (int'(timer) == WAIT_CYCLES - 1) begin
                        state         <= COUNT;
                        window_enable <= 1'b1;
                    end
                end

                COUNT: begin
                    if (window_done) begin
                        window_enable  <= 1'b0;
                        results[index] <= window_count;

                        // Compare with the code below
                        if (!tap_high) begin
                            last_low <= window_count;
                            if (index != 6'd0) begin
                                if (window_count < last_high) gap <= 1'b1;
                                if (window_count >= last_low) nonmonotonic <= 1'b1;
                            end
                        end else begin
                            last_high <= window_count;
                            if (index != 6'd1 && window_count >= last_high) nonmonotonic <= 1'b1;
                        end

                        if (index == 6'd63) begin
                            state <= FINISHED;
                            done  <= 1'b1;
                        end else begin
                            index <= index + 6'd1;
                            timer <= '0;
                            state <= SETTLE;
                        end
                    end
                end

                FINISHED: ;
            endcase
        end
    end

endmodule
