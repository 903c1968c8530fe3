* Stand-in cmp_ctrl stuck on the channel path, with trip and valid held low
.subckt cmp_ctrl clk rst_n test_en q sel_chan sel_bus trip valid vdd vss
bchan sel_chan_drive vss v = v(vdd)
rchan sel_chan_drive sel_chan 100
rbus sel_bus vss 100
rtrip trip vss 100
rvalid valid vss 100
cdecision q vss 2f
.ends cmp_ctrl
