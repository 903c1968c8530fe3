* STATIC SELECTS
* Every bench but function_long, whose selects come from the control logic
vsel_chan sel_chan 0 pwl(0 {vdd})
vsel_bus sel_bus 0 pwl(0 0)
