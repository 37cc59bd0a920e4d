// Band search, run with vctrl held at mid. We try the bits MSB first and keep a bit when
// the 256-cycle count is above 256, which leaves the largest code c that still runs fast.
// Codes c and c+1 (only 31 when c is 31) are then counted over 1024 cycles each and the
// one nearer 1024 is kept; it is out of reach when it misses 1024 by more than reach.

module band_search #(
    parameter int SETTLE_CYCLES = 16
) (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        enable,
    input  logic [4:0]  reach,
    input  logic        window_done,
    input  logic [11:0] window_count,
    output logic        window_enable,
    output logic        window_long,
    output logic [4:0]  band,
    output logic        done,
    output logic        out_of_reach,
    output logic [11:0] kept_count
);

    // The band reaches the bank one cycle after this register and the monitor samples
    // fb4 two cycles late, so we open the window three cycles after the settle time.
    localparam int WAIT_CYCLES = SETTLE_CYCLES + 3;
    localparam int TIMER_BITS  = $clog2(WAIT_CYCLES);

    localparam logic [11:0] SHORT_TARGET = 12'd256;
    localparam logic [11:0] LONG_TARGET  = 12'd1024;

    typedef enum logic [1:0] {
        IDLE,
        SETTLE,
        COUNT,
        FINISHED
    } state_type;

    state_type             state;
    logic [TIMER_BITS-1:0] timer;
    logic [2:0]            bit_index;
    logic [4:0]            code;
    logic                  second;
    logic [11:0]           first_count;

    function automatic logic [11:0] distance(input logic [11:0] count);
        return (count >= LONG_TARGET) ? count - LONG_TARGET : LONG_TARGET - count;
    endfunction

    // Next code of the binary search
    logic [4:0] search_code;
    logic [4:0] next_bit;

    assign search_code = (window_count > SHORT_TARGET) ? band : code;
    assign next_bit    = (bit_index == 3'd0) ? 5'd0 : 5'd1 << (bit_index - 3'd1);

    // Nearer of two
    logic        take_second;
    logic [11:0] chosen_count;

    assign take_second  = second && (distance(window_count) < distance(first_count));
    assign chosen_count = (second && !take_second) ? first_count : window_count;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state         <= IDLE;
            timer         <= '0;
            bit_index     <= 3'd4;
            code          <= '0;
            second        <= 1'b0;
            first_count   <= '0;
            band          <= 5'd16;
            window_enable <= 1'b0;
            window_long   <= 1'b0;
            done          <= 1'b0;
            out_of_reach  <= 1'b0;
            kept_count    <= '0;
        end else if (!enable) begin
            state         <= IDLE;
            band          <= 5'd16;
            window_enable <= 1'b0;
            window_long   <= 1'b0;
            done          <= 1'b0;
        end else begin
            done <= 1'b0;

            case (state)
                IDLE: begin
                    state        <= SETTLE;
                    timer        <= '0;
                    bit_index    <= 3'd4;
                    code         <= '0;
                    second       <= 1'b0;
                    band         <= 5'd16;
                    window_long  <= 1'b0;
                    out_of_reach <= 1'b0;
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
                        window_enable <= 1'b0;
                        timer         <= '0;
                        state         <= SETTLE;

                        if (!window_long) begin
                            code <= search_code;
                            band <= search_code | next_bit;
                            if (bit_index == 3'd0) begin
                                window_long <= 1'b1;
                            end else begin
                                bit_index <= bit_index - 3'd1;
                            end
                        end else if (!second && code != 5'd31) begin
                            second      <= 1'b1;
                            first_count <= window_count;
                            band        <= code + 5'd1;
                        end else begin
                            state        <= FINISHED;
                            done         <= 1'b1;
                            band         <= take_second ? code + 5'd1 : code;
                            kept_count   <= chosen_count;
                            out_of_reach <= distance(chosen_count) > {7'd0, reach};
                        end
                    end
                end

                FINISHED: ;
            endcase
        end
    end

endmodule
