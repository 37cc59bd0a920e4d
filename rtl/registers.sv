// Register block on the clk-synchronous port

module registers (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        reg_en,
    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    // No writable field reaches above bit 5, so the upper write bits are never read
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [15:0] reg_wdata,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [15:0] reg_rdata,
    output logic        recal,
    output logic        auto_recal,
    output logic        selftest,
    output logic        clear_lol,
    output logic [4:0]  reach,
    output logic [5:0]  st_index,
    input  logic [12:0] status,
    input  logic [4:0]  band,
    input  logic [11:0] monitor_count,
    input  logic [11:0] st_count,
    input  logic [15:0] lock_sum
);

    localparam logic [3:0] CTRL     = 4'd0;
    localparam logic [3:0] STATUS   = 4'd1;
    localparam logic [3:0] BAND     = 4'd2;
    localparam logic [3:0] COUNT    = 4'd3;
    localparam logic [3:0] REACH    = 4'd4;
    localparam logic [3:0] ST_INDEX = 4'd5;
    localparam logic [3:0] ST_COUNT = 4'd6;
    localparam logic [3:0] LOCK_SUM = 4'd7;

    logic write;
    logic [15:0] read_value;

    assign write = reg_en && reg_we;

    always_comb begin
        case (reg_addr)
            CTRL:     read_value = {14'd0, auto_recal, 1'b0};
            STATUS:   read_value = {3'd0, status};
            BAND:     read_value = {11'd0, band};
            COUNT:    read_value = {4'd0, monitor_count};
            REACH:    read_value = {11'd0, reach};
            ST_INDEX: read_value = {10'd0, st_index};
            ST_COUNT: read_value = {4'd0, st_count};
            LOCK_SUM: read_value = lock_sum;
            default:  read_value = '0;
        endcase
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            reg_rdata  <= '0;
            recal      <= 1'b0;
            auto_recal <= 1'b0;
            selftest   <= 1'b0;
            clear_lol  <= 1'b0;
            reach      <= 5'd6;
            st_index   <= '0;
        end else begin
            recal     <= write && reg_addr == CTRL && reg_wdata[0];
            selftest  <= write && reg_addr == CTRL && reg_wdata[2];
            clear_lol <= write && reg_addr == CTRL && reg_wdata[3];

            if (reg_en) begin
                reg_rdata <= read_value;
            end

            if (write) begin
                case (reg_addr)
                    CTRL:     auto_recal <= reg_wdata[1];
                    REACH:    reach      <= reg_wdata[4:0];
                    ST_INDEX: st_index   <= reg_wdata[5:0];
                    default: ;
                endcase
            end
        end
    end

endmodule
