* CONTROL LOGIC
* cmp_ctrl in kit standard cells, written by make netlist. It starts in reset and takes the
* comparator's own q, so its flip-flop loads q beside the bench's load.
vtest_en test_en 0 pwl(0 0)
vreset rst_n 0 pwl(0 0)
xcontrol clk rst_n test_en q sel_chan sel_bus trip valid vdd 0 cmp_ctrl
