// Control of one comparator channel: path selects, trip register and valid flag.
module cmp_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic test_en,   // static test pin, asynchronous
    input  logic q,         // comparator output, settled before the rising clk edge
    output logic sel_chan,
    output logic sel_bus,
    output logic trip,
    output logic valid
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

    // TEST PIN SYNCHRONISER
    // Not reset, so it samples the pin while reset is asserted and the path that the pin asks for
    // is the first one selected after release. Two edges pass between release and the first select,
    // so it holds a sampled pin by then even from an unknown power-up state.
    logic test_meta, test_sync;

    always_ff @(posedge clk) begin
        test_meta <= test_en;
        test_sync <= test_meta;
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
        end else if (test_sync != path_bus) begin
            path_bus <= test_sync;
            sel_chan <= 1'b0;
            sel_bus  <= 1'b0;
        end else if (!sel_chan && !sel_bus) begin
            sel_chan <= !path_bus;
            sel_bus  <= path_bus;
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
