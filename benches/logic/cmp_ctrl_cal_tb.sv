`timescale 1ns / 1ps

// CALIBRATION UNIT
// One cmp_ctrl with DECISIONS a bit (0 keeps the design's own) and a behavioural comparator: the
// threshold is offset_mv + (code + trim_half/2 - 64) * step_mv, and every decision adds Gaussian
// input noise of noise_mv rms from the unit's own seed. The channel and the bus carry no input.
module calibration_unit #(
    parameter int DECISIONS = 0,
    parameter int NOISE_SEED = 1
) (
    input logic clk
);
    localparam real SETTLE_NS = 5.0;

    logic       rst_n = 1'b0, test_en = 1'b0, cal_req = 1'b0, trim_load = 1'b0;
    logic [6:0] trim_in = 7'd64;
    logic       q = 1'bx, sel_chan, sel_bus, sel_cal, trim_half, cal_done, trip, valid;
    logic [6:0] trim;
    int         decisions;

    if (DECISIONS > 0) begin : given
        cmp_ctrl #(.DECISIONS(DECISIONS)) dut (.*);
        initial decisions = DECISIONS;
    end else begin : own
        cmp_ctrl dut (.*);
        initial decisions = dut.DECISIONS;
    end

    real offset_mv = 0.0, step_mv = 0.3, noise_mv = 0.0;
    int  noise_seed = NOISE_SEED, offset_seed, checks = 0, failures = 0;

    task automatic check(input bit good, input string message);
        checks++;
        if (!good) begin
            failures++;
            $display("FAIL %0.1f ns, N=%0d: %s", $realtime, decisions, message);
        end
    endtask

    function automatic real threshold_at(input logic [6:0] code, input logic half);
        return offset_mv + (code + (half ? 0.5 : 0.0) - 64) * step_mv;
    endfunction

    // Box-Muller on two uniform draws in (0, 1)
    function real gaussian();
        real first, second;

        first = ({$random(noise_seed)} + 0.5) / 4294967296.0;
        second = ({$random(noise_seed)} + 0.5) / 4294967296.0;
        return $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
    endfunction

    // COMPARATOR
    logic decision;

    always @(negedge clk) begin
        case ({sel_chan, sel_bus, sel_cal})
            3'b100, 3'b010, 3'b001: decision = -threshold_at(trim, trim_half) + noise_mv * gaussian() > 0;
            default: decision = 1'bx;
        endcase
        q = 1'bx;
        #(SETTLE_NS) q = decision;
    end

    // ONE CALIBRATION
    // Released from reset the first time and requested after that. Returns the threshold left
    // by the code kept, or a failure when cal_done does not return in time.
    bit released = 0;

    task automatic calibrate(input real offset, output real residual_mv);
        automatic int waited = 0;

        offset_mv = offset;
        @(posedge clk);
        #7;
        if (released) begin
            cal_req = 1'b1;
            while (cal_done !== 1'b0 && waited < 5) begin
                @(posedge clk);
                waited++;
            end
        end else begin
            rst_n = 1'b1;
            released = 1;
        end
        while (cal_done !== 1'b1 && waited < 20 + 8 * decisions) begin
            @(posedge clk);
            waited++;
        end
        #7 cal_req = 1'b0;
        check(cal_done === 1'b1 && sel_cal === 1'b0 && trim_half === 1'b0,
              $sformatf("cal_done %b, sel_cal %b, trim_half %b %0d periods after the calibration began",
                        cal_done, sel_cal, trim_half, waited));
        residual_mv = threshold_at(trim, 1'b0);
    endtask

    // NOISELESS SWEEP
    // Offsets over +-12 mV in steps of 0.05 mV, each 0.013 mV away from every code and half code,
    // at steps of 0.2, 0.3 and 0.4 mV. Each must end within half a step.
    task automatic sweep();
        real residual_mv;

        noise_mv = 0.0;
        for (int i = 0; i < 3; i++) begin
            step_mv = 0.2 + 0.1 * i;
            for (int k = 0; k < 480; k++) begin
                calibrate(-11.987 + k * 0.05, residual_mv);
                check(residual_mv <= step_mv / 2 && residual_mv >= -step_mv / 2,
                      $sformatf("code %0d leaves %0.4f mV at %0.3f mV offset, step %0.2f mV", trim, residual_mv,
                                offset_mv, step_mv));
            end
        end
    endtask

    // RESIDUAL WITH NOISE
    // Offsets drawn uniform over +-12 mV from a seed shared by every unit, so all units see the
    // same offsets, at a step of 0.3 mV. The mean must stay within 0.025 mV, over four times its
    // standard error, because a tie rule that leans one way moves it by 0.04 to 0.1 mV at even counts.
    localparam int OFFSETS = 2000;

    real mean_mv, rms_mv, worst_mv, half_step_share, within_share;

    task automatic residuals(input real noise);
        automatic int half_step_count = 0, within_count = 0;
        automatic real sum = 0.0, square_sum = 0.0, residual_mv, size_mv;

        noise_mv = noise;
        step_mv = 0.3;
        offset_seed = 7;
        worst_mv = 0.0;
        repeat (OFFSETS) begin
            calibrate(-12.0 + 24.0 * ({$random(offset_seed)} / 4294967295.0), residual_mv);
            size_mv = residual_mv < 0 ? -residual_mv : residual_mv;
            sum += residual_mv;
            square_sum += residual_mv * residual_mv;
            worst_mv = size_mv > worst_mv ? size_mv : worst_mv;
            half_step_count += size_mv <= step_mv / 2;
            within_count += size_mv <= 0.3;
        end
        mean_mv = sum / OFFSETS;
        rms_mv = $sqrt(square_sum / OFFSETS);
        half_step_share = 100.0 * half_step_count / OFFSETS;
        within_share = 100.0 * within_count / OFFSETS;
        check(mean_mv < 0.025 && mean_mv > -0.025,
              $sformatf("mean residual %0.3f mV at %0.2f mV noise", mean_mv, noise_mv));
    endtask

    task report();
        $display("residual N=%0d noise=%0.2f mV step=%0.2f mV offsets=%0d: mean %0.3f mV, rms %0.3f mV, worst %0.3f mV, within half a step %0.1f%%, within 0.3 mV %0.1f%%",
                 decisions, noise_mv, step_mv, OFFSETS, mean_mv, rms_mv, worst_mv, half_step_share, within_share);
    endtask
endmodule

module cmp_ctrl_cal_tb;
    localparam real PERIOD_NS = 50.0;

    logic clk = 1'b0;

    always #(PERIOD_NS / 2) clk = !clk;

    // UNITS
    // The design's own count beside the counts that it is chosen from
    calibration_unit #(.DECISIONS(1), .NOISE_SEED(101)) one (.clk);
    calibration_unit #(.DECISIONS(4), .NOISE_SEED(102)) four (.clk);
    calibration_unit #(.DECISIONS(5), .NOISE_SEED(103)) five (.clk);
    calibration_unit #(.NOISE_SEED(104)) own (.clk);
    calibration_unit #(.DECISIONS(8), .NOISE_SEED(105)) eight (.clk);
    calibration_unit #(.DECISIONS(9), .NOISE_SEED(106)) nine (.clk);

    task automatic residuals(input real noise);
        fork
            one.residuals(noise);
            four.residuals(noise);
            five.residuals(noise);
            own.residuals(noise);
            eight.residuals(noise);
            nine.residuals(noise);
        join
        one.report();
        four.report();
        five.report();
        own.report();
        eight.report();
        nine.report();
    endtask

    initial begin
        int checks, failures;

        // The design's own count, and an even count for its tie rule
        fork
            own.sweep();
            four.sweep();
        join

        // Noise of fast_cold's estimate, the largest, and of typical's
        $display("residual reference: uniform over half a step either side, rms %0.3f mV", 0.3 / $sqrt(12.0));
        residuals(0.32);
        residuals(0.27);

        checks = one.checks + four.checks + five.checks + own.checks + eight.checks + nine.checks;
        failures = one.failures + four.failures + five.failures + own.failures + eight.failures + nine.failures;
        $display("summary: cmp_ctrl_cal_tb checks=%0d failures=%0d", checks, failures);
        $finish;
    end
endmodule
