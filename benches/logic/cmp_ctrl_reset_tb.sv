`timescale 1ns / 1ps

module cmp_ctrl_reset_tb;
    localparam real PERIOD_NS = 50.0;
    localparam int  TRIALS = 24;

    logic       clk = 1'b0, rst_n = 1'bx, test_en = 1'bx, cal_req = 1'bx, trim_load = 1'bx, q = 1'bx;
    logic [6:0] trim_in = 7'bx;
    logic       sel_chan, sel_bus, sel_cal, trim_half, cal_done, trip, valid;
    logic [6:0] trim;

    cmp_ctrl dut (.*);

    always #(PERIOD_NS / 2) clk = !clk;

    // CHECK COUNT
    int checks = 0, failures = 0, seed = 11, trial = 0;

    // Icarus 13 gives $isunknown of a concatenation as 1 even when every bit is known, so the
    // reduction XOR is used, which is X when any bit is X or Z.
    task automatic check_known(input string when);
        checks++;
        if (^{sel_chan, sel_bus, sel_cal, trim, trim_half, cal_done, trip, valid} === 1'bx) begin
            failures++;
            $display("FAIL %0.1f ns, trial %0d: selects %b%b%b, code %b half %b, cal_done %b, trip %b, valid %b %s",
                     $realtime, trial, sel_chan, sel_bus, sel_cal, trim, trim_half, cal_done, trip, valid, when);
        end
    endtask

    // POWER-UP STATE
    // Every flop of the design is written with an unknown or random level. Trial 0 keeps the
    // simulator's own X start.
    function automatic logic [31:0] start_level();
        automatic logic [31:0] level = $random(seed), unknown;

        unknown = trial % 3 == 1 ? '1 : trial % 3 == 2 ? $random(seed) : '0;
        for (int i = 0; i < 32; i++)
            if (unknown[i])
                level[i] = 1'bx;
        return level;
    endfunction

    task power_up();
        dut.reset_meta = start_level();
        dut.reset_sync_n = start_level();
        dut.test_meta = start_level();
        dut.test_sync = start_level();
        dut.load_meta = start_level();
        dut.load_sync = start_level();
        dut.request_meta = start_level();
        dut.request_sync = start_level();
        dut.request_before = start_level();
        dut.path_bus = start_level();
        dut.sel_chan = start_level();
        dut.sel_bus = start_level();
        dut.waiting = start_level();
        dut.returning = start_level();
        dut.sel_cal = start_level();
        dut.cal_done = start_level();
        dut.trim = start_level();
        dut.trim_half = start_level();
        dut.bit_mask = start_level();
        dut.discard = start_level();
        dut.decision = start_level();
        dut.ones = start_level();
        dut.trip = start_level();
        dut.valid = start_level();
        dut.selected_before = start_level();
    endtask

    task automatic drive_known_inputs();
        test_en = $random(seed);
        cal_req = $random(seed);
        trim_load = $random(seed);
        trim_in = $random(seed);
        q = $random(seed);
    endtask

    // INPUTS DURING RESET
    // Odd trials drive random levels, even trials leave the inputs unknown.
    task automatic drive_inputs_in_reset();
        if (trial % 2) begin
            drive_known_inputs();
        end else begin
            test_en = 1'bx;
            cal_req = 1'bx;
            trim_load = 1'bx;
            trim_in = 'x;
            q = 1'bx;
        end
    endtask

    // OUTPUTS AT EVERY EDGE
    logic checking = 1'b0;

    always @(clk) begin
        #1;
        if (checking)
            check_known(clk ? "after a rising edge" : "after a falling edge");
    end

    // TRIALS
    // Each runs long enough after release for the calibration after reset to finish and return.
    int edges_after_release;

    initial begin
        edges_after_release = 12 + 8 * dut.DECISIONS;
        for (trial = 0; trial < TRIALS; trial++) begin
            checking = 1'b0;
            rst_n = 1'bx;
            test_en = 1'bx;
            cal_req = 1'bx;
            trim_load = 1'bx;
            trim_in = 'x;
            q = 1'bx;
            #1;
            if (trial > 0)
                power_up();

            // Reset at a random phase, held for one to four edges
            #(1 + {$random(seed)} % 49);
            rst_n = 1'b0;
            #0.5 check_known("once reset is asserted");
            checking = 1'b1;
            repeat (1 + {$random(seed)} % 4) begin
                drive_inputs_in_reset();
                @(posedge clk);
                drive_inputs_in_reset();
                @(negedge clk);
            end

            // Release at a random phase, with known inputs from then on
            #({$random(seed)} % 50);
            drive_known_inputs();
            rst_n = 1'b1;
            repeat (edges_after_release) begin
                @(negedge clk);
                #5 q = $random(seed);
            end
        end

        $display("summary: cmp_ctrl_reset_tb checks=%0d failures=%0d", checks, failures);
        $finish;
    end

    // WATCHDOG
    initial begin
        #(TRIALS * (32 + 8 * dut.DECISIONS) * PERIOD_NS);
        failures++;
        checks++;
        $display("FAIL %0.1f ns: watchdog, the trials did not finish", $realtime);
        $display("summary: cmp_ctrl_reset_tb checks=%0d failures=%0d", checks, failures);
        $finish;
    end
endmodule
