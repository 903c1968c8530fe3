* Stand-in cmp_ctrl stuck on the channel path, with trip and valid held low
.subckt cmp_ctrl clk rst_n test_en cal_req trim_load trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5
+ trim_in6 q sel_chan sel_bus sel_cal trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim_half cal_done trip
+ valid vdd vss
bchan sel_chan_drive vss v = v(vdd)
rchan sel_chan_drive sel_chan 100
rbus sel_bus vss 100
rtrip trip vss 100
rvalid valid vss 100
cdecision q vss 2f
* TESTER CODE
* The stand-in never calibrates: the trim pins follow trim_in, and cal_done follows trim_load
btrim0 trim0 vss v = v(trim_in0)
btrim1 trim1 vss v = v(trim_in1)
btrim2 trim2 vss v = v(trim_in2)
btrim3 trim3 vss v = v(trim_in3)
btrim4 trim4 vss v = v(trim_in4)
btrim5 trim5 vss v = v(trim_in5)
btrim6 trim6 vss v = v(trim_in6)
rsel_cal sel_cal vss 100
rtrim_half trim_half vss 100
bcal_done cal_done vss v = v(trim_load)
.ends cmp_ctrl
