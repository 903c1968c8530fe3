* Behavioural stand-in for cmp_ctrl, the logic of rtl/cmp_ctrl.sv, for tests of the measurement code only
.model control_switch sw vt=0.5 vh=0.2 ron=1 roff=1e9

* Rising-edge flip-flop on logic levels of 0 and 1 V. The master tracks while the clock is low and
* the slave copies it while the clock is high. The two gates never overlap, so no slave sees a
* master that the same edge has changed. clear at 1 holds both stages at 0.
.subckt standin_flop d out master_gate slave_gate clear vss
bmaster_in master_in vss v = v(d) * (1 - v(clear))
smaster master_in master master_gate vss control_switch
sclear_master master vss clear vss control_switch
cmaster master vss 1p
bslave_in slave_in vss v = v(master) * (1 - v(clear))
sslave slave_in out slave_gate vss control_switch
sclear_slave out vss clear vss control_switch
cslave out vss 1p
.ends standin_flop

.subckt cmp_ctrl clk rst_n test_en cal_req trim_load trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5
+ trim_in6 q sel_chan sel_bus sel_cal trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim_half cal_done trip
+ valid vdd vss

* INPUTS
bmaster_gate master_gate vss v = 0.5 * (1 - tanh((v(clk) - 0.35 * v(vdd)) / 0.01))
bslave_gate slave_gate vss v = 0.5 * (1 + tanh((v(clk) - 0.65 * v(vdd)) / 0.01))
breset reset vss v = 0.5 * (1 - tanh((v(rst_n) - 0.5 * v(vdd)) / 0.01))
bpin pin vss v = 0.5 * (1 + tanh((v(test_en) - 0.5 * v(vdd)) / 0.01))
bdecision decision vss v = 0.5 * (1 + tanh((v(q) - 0.5 * v(vdd)) / 0.01))
cdecision q vss 2f
vone one vss 1

* RESET SYNCHRONISER
xreset_meta one reset_meta master_gate slave_gate reset vss standin_flop
xreset_sync reset_meta reset_sync master_gate slave_gate reset vss standin_flop
bheld held vss v = 1 - v(reset_sync)

* TEST PIN SYNCHRONISER
xtest_meta pin test_meta master_gate slave_gate vss vss standin_flop
xtest_sync test_meta test_sync master_gate slave_gate vss vss standin_flop

* PATH SELECTS
* path_bus takes test_sync at every edge, and a difference between them drops both selects
bdiffer differ vss v = v(test_sync) + v(path_bus) - 2 * v(test_sync) * v(path_bus)
bnone none vss v = (1 - v(chan)) * (1 - v(bus))
bchan_next chan_next vss v = (1 - v(differ)) * (v(none) * (1 - v(path_bus)) + (1 - v(none)) * v(chan))
bbus_next bus_next vss v = (1 - v(differ)) * (v(none) * v(path_bus) + (1 - v(none)) * v(bus))
xpath_bus test_sync path_bus master_gate slave_gate held vss standin_flop
xchan chan_next chan master_gate slave_gate held vss standin_flop
xbus bus_next bus master_gate slave_gate held vss standin_flop

* TRIP AND VALID
bselected selected vss v = v(chan) + v(bus) - v(chan) * v(bus)
bvalid_next valid_next vss v = v(selected) * v(selected_before)
xtrip decision trip_state master_gate slave_gate held vss standin_flop
xvalid valid_next valid_state master_gate slave_gate held vss standin_flop
xselected_before selected selected_before master_gate slave_gate held vss standin_flop

* OUTPUTS
bsel_chan sel_chan_drive vss v = v(vdd) * v(chan)
bsel_bus sel_bus_drive vss v = v(vdd) * v(bus)
btrip trip_drive vss v = v(vdd) * v(trip_state)
bvalid valid_drive vss v = v(vdd) * v(valid_state)
rsel_chan sel_chan_drive sel_chan 100
rsel_bus sel_bus_drive sel_bus 100
rtrip trip_drive trip 100
rvalid valid_drive valid 100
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
