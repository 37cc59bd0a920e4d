// Behavioural loop around pll_logic in Icarus, one case a run (+case=NAME)

`timescale 1ns / 1ps

module loop_tb;

    localparam real STEP       = 0.1;     // ns
    localparam real REF_GHZ    = 0.25;
    localparam real DIVIDE     = 32.0;
    localparam real KVCO_GHZ   = 0.335;   // per V, frequency falls as vctrl rises
    localparam real ICP        = 235e-6;
    localparam real R_FILTER   = 11e3;
    localparam real C_FILTER   = 36e-12;
    localparam real TAU_PRESET = 200.0;   // ns

    string case_name;

    // Bank: frequency at mid vctrl of code 0 and each bit's step
    real code0_ghz = 8.98;
    real bit_ghz [5] = '{0.054, 0.108, 0.216, 0.432, 0.864};
    bit  pump_dead = 1'b0;
    real parked_mhz = 0.0;                // nonzero: the oscillator ignores band and vctrl
    real long_ns = 1.0;                   // lock_window threshold
    bit  ref_on = 1'b1;
    bit  force_long = 1'b0;
    bit  window_off = 1'b0;
    real leak = 0.0;                      // V per ns on vctrl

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

    pll_logic dut (.*);

    function automatic real vco_ghz(input logic [4:0] code, input real vctrl);
        real f = code0_ghz - KVCO_GHZ * (vctrl - 0.6);
        if (parked_mhz != 0.0) return REF_GHZ * DIVIDE + parked_mhz * 1e-3;
        for (int k = 0; k < 5; k++) if (code[k]) f -= bit_ghz[k];
        return f;
    endfunction

    // Loop state
    real vc_int = 0.0;
    real vctrl = 0.0;
    real fb_phase = 0.0;
    real ref_phase = 0.3;
    int  ref_edges = 0;
    int  fb_edges = 0;
    bit  up = 0;
    bit  dn = 0;
    real up_start = 0.0;
    real dn_start = 0.0;

    always #(STEP) begin
        real now;
        real current;
        real tap;
        bit  preset;

        now = $realtime;

        // Reference and clk = ref/4
        if (ref_on) ref_phase += REF_GHZ * STEP;
        if (ref_phase >= 1.0) begin
            ref_phase -= 1.0;
            ref_edges++;
            if (ref_edges % 2 == 0) clk = ~clk;
            if (dn) dn = 0;
            else if (!up) begin up = 1; up_start = now; end
        end

        // Oscillator, divider by 32 and fb4 = fb/4
        fb_phase += vco_ghz(band, vctrl) / DIVIDE * STEP;
        if (fb_phase >= 1.0) begin
            fb_phase -= 1.0;
            fb_edges++;
            if (fb4_rst_n !== 1'b1) begin
                fb4 = 1'b0;
                fb_edges = 0;
            end else if (fb_edges % 2 == 0) begin
                fb4 = ~fb4;
            end
            if (up) up = 0;
            else if (!dn) begin dn = 1; dn_start = now; end
        end

        // Lock window
        if (window_clear === 1'b1) pulse_long = 1'b0;
        else if (force_long) pulse_long = 1'b1;
        else if (window_off) pulse_long = 1'b0;
        else if ((up && now - up_start > long_ns) || (dn && now - dn_start > long_ns)) pulse_long = 1'b1;

        // Pump, filter and preset
        current = (cp_en === 1'b1 && !pump_dead) ? ICP * ((dn ? 1.0 : 0.0) - (up ? 1.0 : 0.0)) : 0.0;
        vc_int += current * STEP * 1e-9 / C_FILTER + leak * STEP;
        preset = 1'b1;
        if (vc_hold === 1'b1) tap = 0.6;
        else if (vc_lo === 1'b1) tap = 0.35;
        else if (vc_hi === 1'b1) tap = 0.85;
        else preset = 1'b0;
        if (preset) vc_int += (tap - vc_int) * STEP / TAU_PRESET;
        if (vc_int < 0.0) vc_int = 0.0;
        if (vc_int > 1.2) vc_int = 1.2;
        vctrl = vc_int + current * R_FILTER;
    end

    // Register port
    task automatic reg_write(input logic [3:0] address, input logic [15:0] data);
        @(negedge clk);
        reg_en = 1; reg_we = 1; reg_addr = address; reg_wdata = data;
        @(negedge clk);
        reg_en = 0; reg_we = 0;
    endtask

    task automatic reg_read(input logic [3:0] address, output logic [15:0] data);
        @(negedge clk);
        reg_en = 1; reg_we = 0; reg_addr = address;
        @(negedge clk);
        reg_en = 0;
        data = reg_rdata;
    endtask

    int errors = 0;

    task automatic expect_true(input bit condition, input string what);
        if (!condition) begin
            errors++;
            $display("FAIL %s", what);
        end else begin
            $display("ok   %s", what);
        end
    endtask

    // Waits up to a number of clk cycles for a status bit
    task automatic wait_status(input int bit_index, input int limit, output int waited);
        logic [15:0] status;
        waited = 0;
        do begin
            repeat (64) @(posedge clk);
            waited += 64;
            reg_read(4'd1, status);
        end while (!status[bit_index] && waited < limit);
    endtask

    // Phase times
    longint cycle = 0;
    longint search_done_cycle = -1;
    longint lock_cycle = -1;
    bit     lock_seen = 0;

    always @(posedge clk) begin
        cycle++;
        if (dut.search_done && search_done_cycle < 0) search_done_cycle = cycle;
        if (lock === 1'b1 && lock_cycle < 0) lock_cycle = cycle;
        if (lock === 1'b1) lock_seen = 1;
    end

    logic [15:0] value;
    logic [15:0] status;
    int waited;

    initial begin
        if (!$value$plusargs("case=%s", case_name)) case_name = "nominal";
        if (case_name == "slow_bank") code0_ghz = 7.9;
        if (case_name == "fast_bank") code0_ghz = 10.8;
        if (case_name == "dead_pump") pump_dead = 1'b1;
        if (case_name == "parked") begin
            parked_mhz = 0.5;
            long_ns    = 1.5;
        end
        if (case_name == "bad_bank") begin
            bit_ghz[0] = 0.0;
            bit_ghz[3] = 0.60;
        end

        #1 rst_n = 1'b0;
        #200 rst_n = 1'b1;

        wait_status(3, 20000, waited);
        reg_read(4'd1, status);
        $display("case %s: status %04h after %0d cycles, search done at cycle %0d, lock at cycle %0d (%0.1f us)",
                 case_name, status, cycle, search_done_cycle, lock_cycle, lock_cycle * 16.0e-3);
        reg_read(4'd2, value);
        $display("band %0d, vctrl %0.3f V, fb4/clk %0.5f", value, vctrl, vco_ghz(band, vctrl) / DIVIDE / REF_GHZ);

        if (case_name == "slow_bank" || case_name == "fast_bank") begin
            expect_true(status[4] && status[6:5] == 2'd1 && !status[0], "calibration fails out of reach");
            expect_true(vc_hold === 1'b1 && cp_en === 1'b0, "pump off and vctrl at mid");
            expect_true(value[4:0] == (case_name == "slow_bank" ? 5'd0 : 5'd31), "kept band at the end");
            repeat (3000) @(posedge clk);
            reg_read(4'd3, value);
            $display("COUNT %0d, expected %0.2f", value, 1024.0 * vco_ghz(band, vctrl) / DIVIDE / REF_GHZ);
            expect_true($abs(real'(value) - 1024.0 * vco_ghz(band, vctrl) / DIVIDE / REF_GHZ) <= 1.0,
                        "COUNT within 1 of the true count");
        end else if (case_name == "dead_pump" || case_name == "parked") begin
            expect_true(status[4] && status[6:5] == 2'd2, "calibration fails with no lock");
            expect_true(!lock_seen, "lock never seen");
            expect_true(vc_hold === 1'b1 && cp_en === 1'b0, "pump off and vctrl at mid");
        end else begin
            expect_true(status[0] && status[3] && !status[4], "calibration locks");
            expect_true(value[4:0] == 5'd18, "kept band is 18");
            repeat (2100) @(posedge clk);
            reg_read(4'd3, value);
            $display("COUNT %0d", value);
            expect_true(value >= 1023 && value <= 1025, "COUNT in lock within 1 of 1024");
            reg_read(4'd7, value);
            $display("LOCK_SUM %0d", $signed(value));
        end

        if (case_name == "self_test" || case_name == "bad_bank") begin
            reg_write(4'd0, 16'h0004);
            wait_status(8, 80000, waited);
            reg_read(4'd1, status);
            $display("self-test status %04h after %0d cycles", status, waited);
            for (int index = 0; index < 64; index += 9) begin
                reg_write(4'd5, 16'(index));
                reg_read(4'd6, value);
                $display("ST_COUNT[%0d] = %0d, about %0.1f expected", index, value,
                         1024.0 * vco_ghz(5'(index / 2), index % 2 ? 0.85 : 0.35) / DIVIDE / REF_GHZ);
            end
            if (case_name == "self_test") begin
                expect_true(!status[9] && !status[10], "no gap and no non-monotonic step");
            end else begin
                expect_true(status[9] && status[10], "gap and non-monotonic step flagged");
            end
            wait_status(0, 20000, waited);
            reg_read(4'd1, status);
            expect_true(status[0] && status[3], "locked again after the self-test");
        end

        if (case_name == "ref_stop") begin
            reg_write(4'd0, 16'h0002);
            ref_on = 1'b0;
            #1000;
            expect_true(lock === 1'b0 && lol === 1'b1 && cp_en === 1'b0, "reference stopped: lock low, lol high, pump off");
            #19000;
            ref_on = 1'b1;
            repeat (20) @(posedge clk);
            reg_read(4'd1, status);
            expect_true(status[11] && status[1] && status[2], "ref_lost and lol set, calibration restarted");
            wait_status(0, 20000, waited);
            reg_read(4'd1, status);
            expect_true(status[0], "locked again");
            reg_write(4'd0, 16'h000a);
            reg_read(4'd1, status);
            expect_true(!status[11] && !status[1], "clear_lol clears lol and ref_lost");
        end

        if (case_name == "long_pulse") begin
            force_long = 1'b1;
            repeat (800) @(posedge clk);
            reg_read(4'd1, status);
            expect_true(!status[0] && status[1] && lock === 1'b0 && lol === 1'b1, "pulse_long in two windows sets lol");
        end

        // The sum alone must catch a slow drift when no pulse is flagged
        if (case_name == "drift") begin
            window_off = 1'b1;
            pump_dead  = 1'b1;
            leak       = 2e-6;
            repeat (6000) @(posedge clk);
            reg_read(4'd1, status);
            reg_read(4'd7, value);
            $display("LOCK_SUM %0d, vctrl %0.3f V", $signed(value), vctrl);
            expect_true(!status[0] && status[1] && lol === 1'b1, "a drift of the sum by 3 sets lol");
        end

        $display("errors = %0d", errors);
        $finish;
    end

endmodule
