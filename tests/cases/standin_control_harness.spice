* Pins and instance of a stand-in cmp_ctrl, in place of benches/control.spice
vtest_en test_en 0 pwl(0 0)
vreset rst_n 0 pwl(0 0)
vcal_req cal_req 0 pwl(0 0)
vtrim_load trim_load 0 pwl(0 {vdd})
vtrim_in0 trim_in0 0 0
vtrim_in1 trim_in1 0 0
vtrim_in2 trim_in2 0 0
vtrim_in3 trim_in3 0 0
vtrim_in4 trim_in4 0 0
vtrim_in5 trim_in5 0 0
vtrim_in6 trim_in6 0 pwl(0 {vdd})
xcontrol clk rst_n test_en cal_req trim_load trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 trim_in6 q
+ sel_chan sel_bus sel_cal trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim_half cal_done trip valid vdd 0 cmp_ctrl
