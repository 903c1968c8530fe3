* CONTROL LOGIC
* cmp_ctrl's RTL co-simulated in Icarus, compiled by make cosim. It takes the comparator's own q.
* Its reset input falls at 0.5 ns, because a reset that is low from the start gives the logic
* simulator no edge to act on.
vtest_en test_en 0 pwl(0 0)
vreset rst_n 0 pwl(0 0)
vcal_req cal_req 0 pwl(0 0)
breset_logic reset_logic 0 v = time < 0.5n ? {vdd} : v(rst_n)
.model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2}
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.model control_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/cmp_ctrl.vvp"]
alogic_in [clk reset_logic test_en cal_req trim_load trim_in6 trim_in5 trim_in4 trim_in3 trim_in2 trim_in1
+ trim_in0 q] [d_clk d_reset d_test d_request d_load d_in6 d_in5 d_in4 d_in3 d_in2 d_in1 d_in0 d_q] to_logic
alogic [d_clk d_reset d_test d_request d_load d_in6 d_in5 d_in4 d_in3 d_in2 d_in1 d_in0 d_q]
+ [d_chan d_bus d_cal d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_half d_done d_trip d_valid]
+ control_logic
alogic_out [d_chan d_bus d_cal d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_half d_done d_trip
+ d_valid] [sel_chan sel_bus sel_cal trim6 trim5 trim4 trim3 trim2 trim1 trim0 trim_half cal_done trip valid]
+ from_logic

* TESTER CODE
* Held through reset, so the logic keeps the middle code and skips the calibration
vtrim_load trim_load 0 pwl(0 {vdd})
vtrim_in0 trim_in0 0 0
vtrim_in1 trim_in1 0 0
vtrim_in2 trim_in2 0 0
vtrim_in3 trim_in3 0 0
vtrim_in4 trim_in4 0 0
vtrim_in5 trim_in5 0 0
vtrim_in6 trim_in6 0 pwl(0 {vdd})
