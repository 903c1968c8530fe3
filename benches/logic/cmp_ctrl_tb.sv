`timescale 1ns / 1ps

// COMPARATOR MODEL
// q is unknown from the clk fall until it settles, and stays unknown when neither or both selects
// are high, so a decision taken too early or from no path shows up as X in trip.
module comparator_model (
    input  logic clk,
    input  logic sel_chan,
    input  logic sel_bus,
    input  int   chan_mv,
    input  int   bus_mv,
    output logic q
);
    localparam real SETTLE_NS = 5.0;

    logic decision;

    initial q = 1'bx;

    always @(negedge clk) begin
        if (sel_chan === 1'b1 && sel_bus === 1'b0)
            decision = chan_mv > 0;
        else if (sel_bus === 1'b1 && sel_chan === 1'b0)
            decision = bus_mv > 0;
        else
            decision = 1'bx;
        q = 1'bx;
        #(SETTLE_NS) q = decision;
    end
endmodule

module cmp_ctrl_tb;
    localparam real PERIOD_NS = 50.0;
    localparam int  WATCHDOG_EDGES = 300;

    logic clk = 1'b0, rst_n = 1'b0, test_en = 1'b0;
    logic q, sel_chan, sel_bus, trip, valid;
    int   chan_mv = 10, bus_mv = -10;

    cmp_ctrl dut (.*);
    comparator_model comparator (.*);

    always #(PERIOD_NS / 2) clk = !clk;

    // RECORD OF EVERY PERIOD
    // Character k of paths is the path selected through the period that rising edge k begins (C, B,
    // N for none, X otherwise), read at the fall. Character k of valids is valid just after edge k.
    string paths = "N", valids = "0";
    logic  trip_at [0:WATCHDOG_EDGES];
    logic  decision_at [0:WATCHDOG_EDGES];
    int    edge_count = 0;
    realtime last_rise = 0;

    // CHECK COUNT
    int checks = 0, failures = 0;

    task automatic check(input bit good, input string message);
        checks++;
        if (!good) begin
            failures++;
            $display("FAIL %0.1f ns, edge %0d: %s", $realtime, edge_count, message);
        end
    endtask

    // INPUTS
    // The two paths always carry opposite signs, so a decision from the wrong path is a wrong trip.
    int seed = 5;

    always @(posedge clk) begin
        #10;
        chan_mv = 1 + {$random(seed)} % 40;
        if ($random(seed) & 1)
            chan_mv = -chan_mv;
        bus_mv = chan_mv > 0 ? -(1 + {$random(seed)} % 40) : 1 + {$random(seed)} % 40;
    end

    // PATH CODES
    function automatic string path_code();
        if (sel_chan === 1'b1 && sel_bus === 1'b0) return "C";
        if (sel_bus === 1'b1 && sel_chan === 1'b0) return "B";
        if (sel_chan === 1'b0 && sel_bus === 1'b0) return "N";
        return "X";
    endfunction

    function automatic bit selected(int k);
        return paths[k] == "C" || paths[k] == "B";
    endfunction

    always @(posedge clk) begin
        edge_count++;
        last_rise = $realtime;
        #1;
        valids = {valids, valid === 1'b1 ? "1" : valid === 1'b0 ? "0" : "x"};
        trip_at[edge_count] = trip;
        if (rst_n !== 1'b1)
            check({sel_chan, sel_bus, trip, valid} === 4'b0000,
                  $sformatf("outputs %b%b%b%b in reset, expected 0000", sel_chan, sel_bus, trip, valid));
    end

    // RULES AT EVERY EDGE
    // Run at the fall after edge k, once the path of period k is known.
    task automatic judge_edge(input int k);
        automatic bit expected_valid;

        paths = {paths, path_code()};
        case (paths[k])
            "C": decision_at[k] = chan_mv > 0;
            "B": decision_at[k] = bus_mv > 0;
            default: decision_at[k] = 1'bx;
        endcase
        if (k < 2)
            return;

        check(paths[k] != "X", $sformatf("selects %b%b", sel_chan, sel_bus));
        check(!(selected(k - 1) && selected(k) && paths[k - 1] != paths[k]),
              $sformatf("path %s to %s with no period of both selects low", paths[k - 1], paths[k]));

        expected_valid = selected(k - 1) && selected(k - 2);
        check(valids[k] == (expected_valid ? "1" : "0"),
              $sformatf("valid %s after periods %s, expected %0d", valids[k], paths.substr(k - 2, k - 1),
                        expected_valid));
        if (valids[k] == "1")
            check(decision_at[k - 1] !== 1'bx && trip_at[k] === decision_at[k - 1],
                  $sformatf("trip %b on path %s, expected %b", trip_at[k], paths[k - 1], decision_at[k - 1]));
    endtask

    always @(negedge clk)
        judge_edge(edge_count);

    // SELECTS NEVER BOTH HIGH
    // A select may move only at a rising clk edge, or at once when reset is asserted.
    always @(sel_chan or sel_bus) begin
        check(!(sel_chan === 1'b1 && sel_bus === 1'b1), "both selects high");
        check($realtime - last_rise < 1.0 || rst_n !== 1'b1,
              $sformatf("selects moved %0.1f ns after the rising edge", $realtime - last_rise));
    end

    // TRACE AGAINST EXPECTED
    // Compares the paths and valids recorded from edge first on, after waiting for them.
    task automatic expect_trace(input string label, input int first, input string expected_paths,
                                input string expected_valids);
        automatic int last = first + expected_paths.len() - 1;
        automatic string seen_paths, seen_valids;

        while (paths.len() <= last || valids.len() <= last)
            @(negedge clk);
        #1;
        seen_paths = paths.substr(first, last);
        seen_valids = valids.substr(first, last);
        check(seen_paths == expected_paths,
              $sformatf("%s: paths %s from edge %0d, expected %s", label, seen_paths, first, expected_paths));
        check(seen_valids == expected_valids,
              $sformatf("%s: valids %s from edge %0d, expected %s", label, seen_valids, first, expected_valids));
    endtask

    // Moves test_en at delay_ns after the next rising edge and returns that edge.
    task automatic move_test_pin(input logic level, input real delay_ns, output int request_edge);
        @(posedge clk);
        #(delay_ns) test_en = level;
        request_edge = edge_count;
    endtask

    function automatic string repeated(input string code, input int count);
        automatic string text = "";
        repeat (count) text = {text, code};
        return text;
    endfunction

    // SCENARIOS
    initial begin
        int edge_mark;

        // Reset from power-up, released 12 ns after an edge
        repeat (4) @(posedge clk);
        #12 rst_n = 1'b1;
        expect_trace("reset release", edge_count + 1, "NNCCC", "00001");

        // Channel path
        expect_trace("channel path", edge_count + 1, repeated("C", 16), repeated("1", 16));

        // Change-over to the bus and back
        move_test_pin(1'b1, 7, edge_mark);
        expect_trace("change to bus", edge_mark + 1, "CCNBBB", "111001");
        expect_trace("bus path", edge_count + 1, repeated("B", 16), repeated("1", 16));
        move_test_pin(1'b0, 7, edge_mark);
        expect_trace("change to channel", edge_mark + 1, "BBNCCC", "111001");

        // Change-over requested during reset
        // The test pin is sampled while reset is asserted, so the bus is the first path selected.
        @(posedge clk);
        #10 rst_n = 1'b0;
        #1 check({sel_chan, sel_bus, trip, valid} === 4'b0000, "outputs not cleared at once by reset");
        move_test_pin(1'b1, 7, edge_mark);
        repeat (2) @(posedge clk);
        #12 rst_n = 1'b1;
        expect_trace("change requested in reset", edge_count + 1, "NNNBBB", "000001");
        move_test_pin(1'b0, 7, edge_mark);
        expect_trace("back to channel after reset", edge_mark + 1, "BBNCCC", "111001");

        // Test pin back while both selects are low
        // The synchroniser still passes the request, so the bus comes up for two periods.
        repeat (2) @(posedge clk);
        move_test_pin(1'b1, 7, edge_mark);
        repeat (3) @(posedge clk);
        #7 test_en = 1'b0;
        expect_trace("pin back in the both-low period", edge_mark + 1, "CCNBBNCCC", "111001001");

        // Request back while both selects are low
        // The synchronised request moves inside the both-low period, which restarts it.
        repeat (2) @(posedge clk);
        move_test_pin(1'b1, 7, edge_mark);
        @(posedge clk);
        #7 test_en = 1'b0;
        expect_trace("request back in the both-low period", edge_mark + 1, "CCNNCCC", "1110001");

        // Pulses shorter than a period
        // The pin is not filtered. A 20 ns pulse across a rising edge is a request for one period
        // and drops both selects for two, while one between two rising edges is missed.
        repeat (2) @(posedge clk);
        move_test_pin(1'b1, 40, edge_mark);
        #20 test_en = 1'b0;
        expect_trace("short pulse across an edge", edge_mark + 1, "CCNNCCC", "1110001");
        repeat (2) @(posedge clk);
        move_test_pin(1'b1, 20, edge_mark);
        #20 test_en = 1'b0;
        expect_trace("short pulse between edges", edge_mark + 1, "CCCCC", "11111");

        repeat (2) @(posedge clk);
        $display("summary: cmp_ctrl_tb checks=%0d failures=%0d", checks, failures);
        $finish;
    end

    // WATCHDOG
    initial begin
        #(WATCHDOG_EDGES * PERIOD_NS);
        check(0, "watchdog, the scenarios did not finish");
        $display("summary: cmp_ctrl_tb checks=%0d failures=%0d", checks, failures);
        $finish;
    end
endmodule
