* Stand-in cmp_ctrl stuck on the channel path, with trip and valid held low
.subckt cmp_ctrl clk rst_n test_en q sel_chan sel_bus trip valid vdd vss
xchan sel_chan vdd vss sg13g2_tiehi
xbus sel_bus vdd vss sg13g2_tielo
xtrip trip vdd vss sg13g2_tielo
xvalid valid vdd vss sg13g2_tielo
.ends cmp_ctrl
