`timescale 1ns / 1ps

module cmp_ctrl_reset_tb;
    localparam real PERIOD_NS = 50.0;
    localparam int  TRIALS = 24;
    localparam int  EDGES_AFTER_RELEASE = 12;

    logic clk = 1'b0, rst_n = 1'bx, test_en = 1'bx, q = 1'bx;
    logic sel_chan, sel_bus, trip, valid;

    cmp_ctrl dut (.*);

    always #(PERIOD_NS / 2) clk = !clk;

    // CHECK COUNT
    int checks = 0, failures = 0, seed = 11, trial = 0;

    // Icarus 13 gives $isunknown of a concatenation as 1 even when every bit is known, so the
    // reduction XOR is used, which is X when any bit is X or Z.
    task automatic check_known(input string when);
        checks++;
        if (^{sel_chan, sel_bus, trip, valid} === 1'bx) begin
            failures++;
            $display("FAIL %0.1f ns, trial %0d: outputs %b%b%b%b %s", $realtime, trial, sel_chan, sel_bus,
                     trip, valid, when);
        end
    endtask

    // POWER-UP STATE
    // Every flop of the design is written with an unknown or random level. Trial 0 keeps the
    // simulator's own X start.
    logic [9:0] start, unknown;

    task power_up();
        start = $random(seed);
        unknown = trial % 3 == 1 ? '1 : trial % 3 == 2 ? $random(seed) : '0;
        for (int i = 0; i < 10; i++)
            if (unknown[i])
                start[i] = 1'bx;

        dut.reset_meta = start[0];
        dut.reset_sync_n = start[1];
        dut.test_meta = start[2];
        dut.test_sync = start[3];
        dut.path_bus = start[4];
        dut.sel_chan = start[5];
        dut.sel_bus = start[6];
        dut.trip = start[7];
        dut.valid = start[8];
        dut.selected_before = start[9];
    endtask

    // INPUTS DURING RESET
    // Odd trials drive random levels, even trials leave the inputs unknown.
    task automatic drive_inputs_in_reset();
        if (trial % 2) begin
            test_en = $random(seed);
            q = $random(seed);
        end else begin
            test_en = 1'bx;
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
    initial begin
        for (trial = 0; trial < TRIALS; trial++) begin
            checking = 1'b0;
            rst_n = 1'bx;
            test_en = 1'bx;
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
            test_en = $random(seed);
            q = $random(seed);
            rst_n = 1'b1;
            repeat (EDGES_AFTER_RELEASE) begin
                @(negedge clk);
                #5 q = $random(seed);
            end
        end

        $display("summary: cmp_ctrl_reset_tb checks=%0d failures=%0d", checks, failures);
        $finish;
    end

    // WATCHDOG
    initial begin
        #(TRIALS * 30 * PERIOD_NS);
        failures++;
        checks++;
        $display("FAIL %0.1f ns: watchdog, the trials did not finish", $realtime);
        $display("summary: cmp_ctrl_reset_tb checks=%0d failures=%0d", checks, failures);
        $finish;
    end
endmodule
