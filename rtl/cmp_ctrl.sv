// Control of one comparator channel: path selects, offset calibration, trip register and valid flag.
module cmp_ctrl #(
    parameter int DECISIONS = 7  // 0.14 mV rms residual at 0.32 mV noise; 9 gains under 0.01 mV for 16 periods more
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,    // static test pin, asynchronous
    input  logic       cal_req,    // calibration request, asynchronous, taken on its rising edge
    input  logic       trim_load,  // tester pin, asynchronous
    input  logic [6:0] trim_in,    // tester code, static while trim_load is high
    input  logic       q,          // comparator output, settled before the rising clk edge
    output logic       sel_chan,
    output logic       sel_bus,
    output logic       sel_cal,
    output logic [6:0] trim,
    output logic       trim_half,
    output logic       cal_done,
    output logic       trip,
    output logic       valid
);

    // RESET SYNCHRONISER
    // Reset asserts at once and releases on a clock edge, so the selects never rise
    // less than a full period after rst_n.
    logic reset_meta, reset_sync_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta   <= 1'b0;
            reset_sync_n <= 1'b0;
        end else begin
            reset_meta   <= 1'b1;
            reset_sync_n <= reset_meta;
        end
    end

    // PIN SYNCHRONISERS
    // Not reset, so they sample the pins while reset is asserted: the path that test_en asks for
    // is the first one selected after release, and a code held on trim_load replaces the
    // calibration after reset. Two edges pass between release and the first select, so they hold
    // sampled pins by then even from an unknown power-up state.
    logic test_meta, test_sync;
    logic load_meta, load_sync;
    logic request_meta, request_sync;

    always_ff @(posedge clk) begin
        test_meta    <= test_en;
        test_sync    <= test_meta;
        load_meta    <= trim_load;
        load_sync    <= load_meta;
        request_meta <= cal_req;
        request_sync <= request_meta;
    end

    // CALIBRATION REQUEST
    // A request while a calibration runs is ignored. The running one already measures at the
    // present supply and temperature, and a restart would keep the channel off for as long as
    // the request pin kept toggling.
    logic request_before, waiting, returning, calibrating, start;

    assign start = request_sync && !request_before && !load_sync && !waiting && !sel_cal && !returning;

    // Holds the channel and bus selects low from the edge where a calibration starts, so sel_cal
    // rises at the next edge after one idle period. sel_cal itself counts too, so the path returns
    // after an idle period also when trim_load abandons the search.
    assign calibrating = sel_cal || (!load_sync && (start || waiting));

    // A request held high through reset is no new edge, and reset calibrates anyway.
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n)
            request_before <= 1'b1;
        else
            request_before <= request_sync;
    end

    // PATH SELECTS
    // A change drops both selects for one full period before the new one rises.
    // A request that moves again inside that period restarts it.
    logic path_bus;

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            path_bus <= 1'b0;
            sel_chan <= 1'b0;
            sel_bus  <= 1'b0;
        end else if (calibrating) begin
            // The path follows the pin with both selects low, so the return after a calibration
            // takes a single idle period whatever the pin did meanwhile.
            path_bus <= test_sync;
            sel_chan <= 1'b0;
            sel_bus  <= 1'b0;
        end else if (test_sync != path_bus) begin
            path_bus <= test_sync;
            sel_chan <= 1'b0;
            sel_bus  <= 1'b0;
        end else if (!sel_chan && !sel_bus) begin
            sel_chan <= !path_bus;
            sel_bus  <= path_bus;
        end
    end

    // MAJORITY OF A BIT'S DECISIONS
    // q = 1 at zero input means the threshold is still below zero, so the code must rise. An even
    // count breaks a tie with the group's last decision, which is as likely 1 as 0 at a tie and
    // so adds no bias.
    localparam int COUNT_BITS = $clog2(DECISIONS + 1);

    logic [COUNT_BITS-1:0] decision, ones;
    logic [COUNT_BITS:0]   ones_now;
    logic                  last_decision, rise;

    assign ones_now      = ones + q;
    assign last_decision = decision == COUNT_BITS'(DECISIONS - 1);
    assign rise          = 2 * ones_now > DECISIONS || (2 * ones_now == DECISIONS && q);

    // SEARCH
    // The code changes only at a rising edge, so every decision sees one code. The first
    // decision on the zero-input path is discarded like the first on any new path. The bits are
    // tried from the MSB with the lower bits at 0, then the code c found is tried with trim_half
    // high, halfway to c + 1, to pick the nearer of the two.
    logic [6:0] bit_mask;
    logic       discard;

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            waiting   <= 1'b1;
            returning <= 1'b0;
            sel_cal   <= 1'b0;
            cal_done  <= 1'b0;
            trim      <= 7'd64;
            trim_half <= 1'b0;
            bit_mask  <= '0;
            discard   <= 1'b0;
            decision  <= '0;
            ones      <= '0;
        end else if (load_sync) begin
            waiting   <= 1'b0;
            returning <= 1'b0;
            sel_cal   <= 1'b0;
            cal_done  <= 1'b1;
            trim      <= trim_in;
            trim_half <= 1'b0;
        end else if (start) begin
            waiting  <= 1'b1;
            cal_done <= 1'b0;
        end else if (waiting) begin
            waiting  <= 1'b0;
            sel_cal  <= 1'b1;
            trim     <= 7'b1000000;
            bit_mask <= 7'b1000000;
            discard  <= 1'b1;
            decision <= '0;
            ones     <= '0;
        end else if (sel_cal) begin
            if (discard) begin
                discard <= 1'b0;
            end else if (!last_decision) begin
                decision <= decision + 1'b1;
                ones     <= ones_now[COUNT_BITS-1:0];
            end else begin
                decision <= '0;
                ones     <= '0;
                if (bit_mask != '0) begin
                    trim      <= (rise ? trim : trim & ~bit_mask) | (bit_mask >> 1);
                    trim_half <= bit_mask[0];
                    bit_mask  <= bit_mask >> 1;
                end else begin
                    if (rise && trim != 7'd127)
                        trim <= trim + 1'b1;
                    trim_half <= 1'b0;
                    sel_cal   <= 1'b0;
                    returning <= 1'b1;
                end
            end
        end else if (returning) begin
            returning <= 1'b0;
            cal_done  <= 1'b1;
        end
    end

    // TRIP AND VALID
    // trip at an edge holds the decision of the period that the previous edge began. It is
    // valid when a select was up through that period and the one before it, which leaves out
    // the period with both selects low and the first decision on the new path.
    logic selected_before;

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            trip            <= 1'b0;
            valid           <= 1'b0;
            selected_before <= 1'b0;
        end else begin
            trip            <= q;
            valid           <= (sel_chan || sel_bus) && selected_before;
            selected_before <= sel_chan || sel_bus;
        end
    end

endmodule
