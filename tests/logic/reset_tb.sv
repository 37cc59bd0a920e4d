// Reset test of pll_logic: counts output bits that are X or Z after reset

`timescale 1ns / 1ps

module reset_tb;

    localparam real CLK_HALF = 8.0;
    localparam real FB4_HALF = 7.65;

    logic        clk = 1'b0;
    logic        fb4 = 1'b0;
    logic        rst_n;
    logic        pulse_long = 1'b0;
    logic        reg_en = 1'b0;
    logic        reg_we = 1'b0;
    logic [3:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;

    logic        window_clear;
    logic [4:0]  band;
    logic        vc_hold;
    logic        vc_lo;
    logic        vc_hi;
    logic        cp_en;
    logic        bias_en;
    logic        fb4_rst_n;
    logic        lock;
    logic        lol;
    logic [15:0] reg_rdata;

    pll_logic dut (
        .clk          (clk),
        .rst_n        (rst_n),
        .fb4          (fb4),
        .pulse_long   (pulse_long),
        .window_clear (window_clear),
        .band         (band),
        .vc_hold      (vc_hold),
        .vc_lo        (vc_lo),
        .vc_hi        (vc_hi),
        .cp_en        (cp_en),
        .bias_en      (bias_en),
        .fb4_rst_n    (fb4_rst_n),
        .lock         (lock),
        .lol          (lol),
        .reg_en       (reg_en),
        .reg_we       (reg_we),
        .reg_addr     (reg_addr),
        .reg_wdata    (reg_wdata),
        .reg_rdata    (reg_rdata)
    );

    // Clocks; fb4 runs only while the feedback divider is out of reset
    logic clocks_on = 1'b0;

    always #(CLK_HALF) if (clocks_on) clk = ~clk;

    always #(FB4_HALF) fb4 = clocks_on && fb4_rst_n === 1'b1 ? ~fb4 : 1'b0;

    // Output check
    localparam int WIDTH = 30;

    logic [WIDTH-1:0] outputs;
    logic [WIDTH-1:0] unknown;
    int               checks = 0;

    assign outputs = {window_clear, band, vc_hold, vc_lo, vc_hi, cp_en, bias_en,
                      fb4_rst_n, lock, lol, reg_rdata};

    task automatic check(input string where);
        for (int i = 0; i < WIDTH; i++) begin
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                if (!unknown[i]) $display("unknown output bit %0d at %s", i, where);
                unknown[i] = 1'b1;
            end
        end
        checks++;
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
        #1;
    endtask

    initial begin
        unknown = '0;

        // Asynchronous assertion with no clock running
        #1 rst_n = 1'b0;
        #1 check("reset before any clock");

        clocks_on = 1'b1;
        cycles(10);
        check("reset with clocks running");

        // Release away from a clock edge
        #3.3 rst_n = 1'b1;
        for (int n = 1; n <= 300; n++) begin
            cycles(1);
            check($sformatf("cycle %0d after release", n));
        end

        // Read every address
        for (int address = 0; address < 16; address++) begin
            @(negedge clk);
            reg_en   = 1'b1;
            reg_addr = 4'(address);
            @(negedge clk);
            reg_en = 1'b0;
            check($sformatf("read of address %0d", address));
        end

        if (fb4_rst_n !== 1'b1) $fatal(1, "the feedback divider was never released");

        $display("checks = %0d", checks);
        $display("reset_unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
