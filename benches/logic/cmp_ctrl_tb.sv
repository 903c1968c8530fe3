`timescale 1ns / 1ps

// COMPARATOR MODEL
// q is unknown from the clk fall until it settles, and stays unknown when no select or more than
// one is high, so a decision taken too early or from no path shows up as X in trip. The
// zero-input path compares 0 V with the threshold.
module comparator_model (
    input  logic clk,
    input  logic sel_chan,
    input  logic sel_bus,
    input  logic sel_cal,
    input  real  threshold_mv,
    input  real  chan_mv,
    input  real  bus_mv,
    output logic q
);
    localparam real SETTLE_NS = 5.0;

    logic decision;

    initial q = 1'bx;

    always @(negedge clk) begin
        case ({sel_chan, sel_bus, sel_cal})
            3'b100: decision = chan_mv - threshold_mv > 0;
            3'b010: decision = bus_mv - threshold_mv > 0;
            3'b001: decision = -threshold_mv > 0;
            default: decision = 1'bx;
        endcase
        q = 1'bx;
        #(SETTLE_NS) q = decision;
    end
endmodule

module cmp_ctrl_tb;
    localparam real PERIOD_NS = 50.0;
    localparam int  WATCHDOG_EDGES = 1400;

    logic       clk = 1'b0, rst_n = 1'b0, test_en = 1'b0, cal_req = 1'b0, trim_load = 1'b1;
    logic [6:0] trim_in = 7'd64;
    logic       q, sel_chan, sel_bus, sel_cal, trim_half, cal_done, trip, valid;
    logic [6:0] trim;
    real        chan_mv = 10.0, bus_mv = -10.0, offset_mv = 2.0, step_mv = 0.3, threshold_mv;

    cmp_ctrl dut (.*);
    comparator_model comparator (.*);

    // The discarded decision, seven bits and the half step, at the design's own decisions a bit
    int decisions, search_periods;

    initial begin
        decisions = dut.DECISIONS;
        search_periods = 1 + 8 * decisions;
    end

    always #(PERIOD_NS / 2) clk = !clk;

    // THRESHOLD
    // One step a code above 64 raises it, and trim_half adds half a step.
    function automatic real threshold_at(input logic [6:0] code, input logic half);
        return offset_mv + (code + (half ? 0.5 : 0.0) - 64) * step_mv;
    endfunction

    // The function's own reads are outside the sensitivity of @*, so the list is written out.
    always @(trim or trim_half or offset_mv or step_mv)
        threshold_mv = threshold_at(trim, trim_half);

    // RECORD OF EVERY PERIOD
    // Character k of paths is the path selected through the period that rising edge k begins (C, B,
    // Z for the zero-input path, N for none, X otherwise), read at the fall. Character k of valids
    // and dones is valid and cal_done just after edge k, and code_at and half_at hold the code
    // through period k.
    string      paths = "N", valids = "0", dones = "0";
    logic       trip_at [0:WATCHDOG_EDGES];
    logic       decision_at [0:WATCHDOG_EDGES];
    logic [6:0] code_at [0:WATCHDOG_EDGES];
    logic       half_at [0:WATCHDOG_EDGES];
    int         edge_count = 0;
    realtime    last_rise = 0;

    // CHECK COUNT
    int checks = 0, failures = 0;

    task automatic check(input bit good, input string message);
        checks++;
        if (!good) begin
            failures++;
            $display("FAIL %0.1f ns, edge %0d: %s", $realtime, edge_count, message);
        end
    endtask

    task automatic check_cleared(input string when);
        check({sel_chan, sel_bus, sel_cal, trim_half, cal_done, trip, valid} === 7'b0 && trim === 7'd64,
              $sformatf("outputs %b%b%b %b%b %b%b code %0d %s, expected 000 00 00 code 64", sel_chan, sel_bus,
                        sel_cal, trim_half, cal_done, trip, valid, trim, when));
    endtask

    // INPUTS
    // The two paths always sit on opposite sides of the threshold, so a decision from the wrong
    // path is a wrong trip.
    int  seed = 5;
    real overdrive;

    always @(posedge clk) begin
        #10;
        overdrive = 1 + {$random(seed)} % 40;
        if ($random(seed) & 1)
            overdrive = -overdrive;
        chan_mv = threshold_mv + overdrive;
        bus_mv = threshold_mv - (overdrive > 0 ? 1 : -1) * (1 + {$random(seed)} % 40);
    end

    // PATH CODES
    function automatic string path_code();
        case ({sel_chan, sel_bus, sel_cal})
            3'b100: return "C";
            3'b010: return "B";
            3'b001: return "Z";
            3'b000: return "N";
            default: return "X";
        endcase
    endfunction

    function automatic bit selected(int k);
        return paths[k] == "C" || paths[k] == "B";
    endfunction

    function automatic bit any_path(int k);
        return selected(k) || paths[k] == "Z";
    endfunction

    // Edges since reset or trim_load last acted, when the code may move outside a calibration
    int quiet_edges = 0;

    always @(posedge clk) begin
        edge_count++;
        last_rise = $realtime;
        quiet_edges = rst_n !== 1'b1 || trim_load !== 1'b0 ? 0 : quiet_edges + 1;
        #1;
        valids = {valids, valid === 1'b1 ? "1" : valid === 1'b0 ? "0" : "x"};
        dones = {dones, cal_done === 1'b1 ? "1" : cal_done === 1'b0 ? "0" : "x"};
        trip_at[edge_count] = trip;
        code_at[edge_count] = trim;
        half_at[edge_count] = trim_half;
        if (rst_n !== 1'b1)
            check_cleared("in reset");
    end

    // RULES AT EVERY EDGE
    // Run at the fall after edge k, once the path of period k is known.
    task automatic judge_edge(input int k);
        automatic bit expected_valid;

        paths = {paths, path_code()};
        case (paths[k])
            "C": decision_at[k] = chan_mv - threshold_mv > 0;
            "B": decision_at[k] = bus_mv - threshold_mv > 0;
            "Z": decision_at[k] = -threshold_mv > 0;
            default: decision_at[k] = 1'bx;
        endcase
        if (k < 2)
            return;

        check(paths[k] != "X", $sformatf("selects %b%b%b", sel_chan, sel_bus, sel_cal));
        check(!(any_path(k - 1) && any_path(k) && paths[k - 1] != paths[k]),
              $sformatf("path %s to %s with no period of every select low", paths[k - 1], paths[k]));

        expected_valid = selected(k - 1) && selected(k - 2);
        check(valids[k] == (expected_valid ? "1" : "0"),
              $sformatf("valid %s after periods %s, expected %0d", valids[k], paths.substr(k - 2, k - 1),
                        expected_valid));
        if (valids[k] == "1")
            check(decision_at[k - 1] !== 1'bx && trip_at[k] === decision_at[k - 1],
                  $sformatf("trip %b on path %s, expected %b", trip_at[k], paths[k - 1], decision_at[k - 1]));

        check(^{code_at[k], half_at[k]} !== 1'bx && dones[k] != "x",
              $sformatf("code %b, half %b, cal_done %s", code_at[k], half_at[k], dones[k]));
        check(half_at[k] === 1'b0 || paths[k] == "Z", $sformatf("trim_half high on path %s", paths[k]));
        if (quiet_edges > 3 && paths[k] != "Z" && paths[k - 1] != "Z")
            check(code_at[k] === code_at[k - 1],
                  $sformatf("code %0d to %0d outside a calibration", code_at[k - 1], code_at[k]));
    endtask

    always @(negedge clk)
        judge_edge(edge_count);

    // SELECTS AND CODE MOVE ONLY AT A RISING EDGE
    // They may also move at once when reset is asserted. Never more than one select is high.
    always @(sel_chan or sel_bus or sel_cal) begin
        check((sel_chan === 1'b1) + (sel_bus === 1'b1) + (sel_cal === 1'b1) < 2,
              $sformatf("selects %b%b%b", sel_chan, sel_bus, sel_cal));
        check($realtime - last_rise < 1.0 || rst_n !== 1'b1,
              $sformatf("selects moved %0.1f ns after the rising edge", $realtime - last_rise));
    end

    always @(trim or trim_half or cal_done)
        check($realtime - last_rise < 1.0 || rst_n !== 1'b1,
              $sformatf("code or cal_done moved %0.1f ns after the rising edge", $realtime - last_rise));

    // TRACE AGAINST EXPECTED
    // Compares the paths, valids and (unless empty) dones recorded from edge first on, after
    // waiting for them.
    task automatic expect_trace(input string label, input int first, input string expected_paths,
                                input string expected_valids, input string expected_dones = "");
        automatic int last = first + expected_paths.len() - 1;
        automatic string seen_paths, seen_valids, seen_dones;

        while (paths.len() <= last || valids.len() <= last)
            @(negedge clk);
        #1;
        seen_paths = paths.substr(first, last);
        seen_valids = valids.substr(first, last);
        seen_dones = dones.substr(first, last);
        check(seen_paths == expected_paths,
              $sformatf("%s: paths %s from edge %0d, expected %s", label, seen_paths, first, expected_paths));
        check(seen_valids == expected_valids,
              $sformatf("%s: valids %s from edge %0d, expected %s", label, seen_valids, first, expected_valids));
        if (expected_dones != "")
            check(seen_dones == expected_dones,
                  $sformatf("%s: cal_done %s from edge %0d, expected %s", label, seen_dones, first,
                            expected_dones));
    endtask

    // SEARCH AGAINST EXPECTED
    // Replays the search from the edge where sel_cal rose with the recorded decisions: the first is
    // discarded, then every bit from the MSB is tried over as many periods as the design's decisions on the kept bits with
    // the lower bits at 0, and the code found is tried with trim_half. The code kept must leave
    // the threshold within half a step of zero.
    task automatic expect_search(input string label, input int first);
        automatic int k = first + 1;
        automatic logic [6:0] kept = '0, trial, result;
        automatic int ones;
        automatic bit rise;
        automatic real residual_mv;

        while (paths.len() <= first + search_periods + 1)
            @(negedge clk);
        #1;
        for (int group = 0; group < 8; group++) begin
            trial = group < 7 ? kept | 7'b1000000 >> group : kept;
            ones = 0;
            repeat (decisions) begin
                check(paths[k] == "Z" && code_at[k] === trial && half_at[k] === (group == 7),
                      $sformatf("%s: period %0d on path %s with code %0d half %b, expected Z %0d %0d", label, k,
                                paths[k], code_at[k], half_at[k], trial, group == 7));
                ones += decision_at[k] === 1'b1;
                rise = decision_at[k] === 1'b1;
                k++;
            end
            rise = 2 * ones > decisions || (2 * ones == decisions && rise);
            if (group < 7)
                kept = rise ? trial : kept;
            else
                result = rise && kept != 7'd127 ? kept + 1 : kept;
        end

        residual_mv = threshold_at(code_at[k], 1'b0);
        check(paths[k] == "N" && code_at[k] === result && half_at[k] === 1'b0,
              $sformatf("%s: path %s, code %0d half %b after the search, expected N %0d 0", label, paths[k],
                        code_at[k], half_at[k], result));
        check(residual_mv <= step_mv / 2 && residual_mv >= -step_mv / 2,
              $sformatf("%s: code %0d leaves %0.3f mV at %0.2f mV offset", label, code_at[k], residual_mv,
                        offset_mv));
    endtask

    // PIN MOVES
    // Each moves its pin at delay_ns after the next rising edge and returns that edge.
    task automatic move_test_pin(input logic level, input real delay_ns, output int request_edge);
        @(posedge clk);
        #(delay_ns) test_en = level;
        request_edge = edge_count;
    endtask

    task automatic move_request(input logic level, output int request_edge);
        @(posedge clk);
        #7 cal_req = level;
        request_edge = edge_count;
    endtask

    task automatic move_load(input logic level, input logic [6:0] code, output int load_edge);
        @(posedge clk);
        #7 trim_in = code;
        trim_load = level;
        load_edge = edge_count;
    endtask

    // Asserts reset 10 ns after the next rising edge, checks that every output clears at once,
    // and releases it 12 ns after the second edge after that. Returns the edge before release.
    task automatic pulse_reset(output int release_edge);
        @(posedge clk);
        #10 rst_n = 1'b0;
        #1 check_cleared("once reset is asserted");
        repeat (2) @(posedge clk);
        #12 rst_n = 1'b1;
        release_edge = edge_count;
    endtask

    function automatic string repeated(input string code, input int count);
        automatic string text = "";
        repeat (count) text = {text, code};
        return text;
    endfunction

    // SCENARIOS
    // The first scenarios hold the middle code on trim_load, which must leave the selects, trip and
    // valid edge for edge as they are without a calibration.
    initial begin
        int edge_mark, pin_mark;
        string search, quiet;

        search = repeated("Z", search_periods);
        quiet = repeated("0", search_periods);

        // Reset from power-up, released 12 ns after an edge
        repeat (4) @(posedge clk);
        #12 rst_n = 1'b1;
        expect_trace("reset release", edge_count + 1, "NNCCC", "00001", "00111");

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
        #1 check_cleared("once reset is asserted");
        move_test_pin(1'b1, 7, edge_mark);
        repeat (2) @(posedge clk);
        #12 rst_n = 1'b1;
        expect_trace("change requested in reset", edge_count + 1, "NNNBBB", "000001", "001111");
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
        check(trim === 7'd64 && cal_done === 1'b1, $sformatf("code %0d, cal_done %b with the middle code loaded",
                                                             trim, cal_done));

        // trim_load released
        // The loaded code stays and no calibration starts.
        move_load(1'b0, 7'd64, edge_mark);
        expect_trace("trim_load released", edge_mark + 1, "CCCCCC", "111111", "111111");

        // Calibration after reset
        offset_mv = 3.37;
        pulse_reset(edge_mark);
        expect_trace("calibration after reset", edge_mark + 1, {"NN", search, "NCCC"},
                     {"00", quiet, "0001"}, {"00", quiet, "0111"});
        expect_search("calibration after reset", edge_mark + 3);

        // Calibration on request
        // The request falls after three periods, and the search starts only on the next rise.
        offset_mv = -7.81;
        move_request(1'b1, edge_mark);
        repeat (3) @(posedge clk);
        #7 cal_req = 1'b0;
        expect_trace("request on the channel", edge_mark + 1, {"CCN", search, "NCCC"},
                     {"111", quiet, "0001"}, {"110", quiet, "0111"});
        expect_search("request on the channel", edge_mark + 4);

        // Request with the bus selected
        move_test_pin(1'b1, 7, edge_mark);
        expect_trace("change to bus", edge_mark + 1, "CCNBBB", "111001");
        offset_mv = 11.9;
        move_request(1'b1, edge_mark);
        expect_trace("request on the bus", edge_mark + 1, {"BBN", search, "NBBB"},
                     {"111", quiet, "0001"}, {"110", quiet, "0111"});
        expect_search("request on the bus", edge_mark + 4);
        move_request(1'b0, pin_mark);

        // Request with a change of path
        // Both are taken at the same edge, and the search returns on the new path.
        offset_mv = -11.95;
        @(posedge clk);
        #7 test_en = 1'b0;
        cal_req = 1'b1;
        edge_mark = edge_count;
        expect_trace("request with a change of path", edge_mark + 1, {"BBN", search, "NCCC"},
                     {"111", quiet, "0001"}, {"110", quiet, "0111"});
        expect_search("request with a change of path", edge_mark + 4);
        move_request(1'b0, pin_mark);

        // Request inside the idle period of a change of path
        // The new select stays low, and sel_cal rises one period later.
        offset_mv = 0.02;
        move_test_pin(1'b1, 7, edge_mark);
        move_request(1'b1, pin_mark);
        expect_trace("request in the idle period", edge_mark + 1, {"CCNN", search, "NBBB"},
                     {"1110", quiet, "0001"}, {"1110", quiet, "0111"});
        expect_search("request in the idle period", edge_mark + 5);
        move_request(1'b0, pin_mark);

        // Test pin moved during a calibration
        // The search returns on the path that the pin asks for at its end.
        offset_mv = -0.16;
        move_request(1'b1, edge_mark);
        repeat (20) @(posedge clk);
        #7 test_en = 1'b0;
        expect_trace("pin moved in a calibration", edge_mark + 1, {"BBN", search, "NCCC"},
                     {"111", quiet, "0001"}, {"110", quiet, "0111"});
        expect_search("pin moved in a calibration", edge_mark + 4);
        move_request(1'b0, pin_mark);

        // Second request during a calibration
        // It is ignored, so the search keeps its length and its result.
        offset_mv = 5.5;
        move_request(1'b1, edge_mark);
        repeat (12) @(posedge clk);
        #7 cal_req = 1'b0;
        repeat (5) @(posedge clk);
        #7 cal_req = 1'b1;
        expect_trace("second request in a calibration", edge_mark + 1, {"CCN", search, "NCCC"},
                     {"111", quiet, "0001"}, {"110", quiet, "0111"});
        expect_search("second request in a calibration", edge_mark + 4);
        expect_trace("no calibration after the second request", edge_count + 1, repeated("C", 8),
                     repeated("1", 8), repeated("1", 8));
        move_request(1'b0, pin_mark);

        // trim_load during a calibration
        // The search is abandoned three edges after the pin rises, sel_cal falls, the channel
        // returns one period later, and the code is the one loaded.
        offset_mv = 9.1;
        move_request(1'b1, edge_mark);
        repeat (20) @(posedge clk);
        move_load(1'b1, 7'd23, edge_mark);
        expect_trace("trim_load in a calibration", edge_mark + 1, "ZZNCCC", "000001", "001111");
        check(code_at[edge_mark + 3] === 7'd23 && half_at[edge_mark + 3] === 1'b0,
              $sformatf("code %0d half %b once loaded, expected 23 0", code_at[edge_mark + 3],
                        half_at[edge_mark + 3]));
        move_request(1'b0, pin_mark);

        // Request while trim_load is high, then trim_load released
        // Neither starts a calibration, and the loaded code stays.
        move_request(1'b1, edge_mark);
        expect_trace("request while loading", edge_mark + 1, repeated("C", 10), repeated("1", 10),
                     repeated("1", 10));
        move_load(1'b0, 7'd23, edge_mark);
        expect_trace("loading ends", edge_mark + 1, repeated("C", 10), repeated("1", 10), repeated("1", 10));
        check(trim === 7'd23, $sformatf("code %0d after loading, expected 23", trim));
        move_request(1'b0, pin_mark);

        // Reset during a calibration
        // The code returns to 64 at once and the calibration after release runs whole.
        offset_mv = -4.4;
        move_request(1'b1, edge_mark);
        repeat (30) @(posedge clk);
        pulse_reset(edge_mark);
        expect_trace("reset in a calibration", edge_mark + 1, {"NN", search, "NCCC"},
                     {"00", quiet, "0001"}, {"00", quiet, "0111"});
        expect_search("reset in a calibration", edge_mark + 3);
        move_request(1'b0, pin_mark);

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
