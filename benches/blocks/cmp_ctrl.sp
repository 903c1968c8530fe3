cmp_ctrl: block bench on the kit-cell netlist of make netlist, run from the project root
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/logic/cmp_ctrl.spice
.temp 27

* SUPPLY AND CLOCK
Vsupply vdd 0 1.2
Vclock clk 0 pulse(0 1.2 25n 100p 100p 24.9n 50n)

* RESET, RELEASED BETWEEN EDGES AND ASSERTED AGAIN AT THE END
Vreset rst_n 0 pwl(0 0 60n 0 60.1n 1.2 740n 1.2 740.1n 0)

* TEST PIN, RAISED BETWEEN EDGES
Vtest test_en 0 pwl(0 0 460n 0 460.1n 1.2)

* DECISION, 5 NS AFTER THE CLOCK FALL
Vdecision q 0 pulse(0 1.2 55n 100p 100p 99.8n 150n)

* TESTER CODE
* The middle code held through reset, so the logic skips its calibration
Vtrim_load trim_load 0 1.2
Vtrim_in6 trim_in6 0 1.2
Vcal_req cal_req 0 0

* DEVICE UNDER TEST
xdut clk rst_n test_en cal_req trim_load 0 0 0 0 0 0 trim_in6 q sel_chan sel_bus sel_cal trim0 trim1 trim2
+ trim3 trim4 trim5 trim6 trim_half cal_done trip valid vdd 0 cmp_ctrl
Csel_chan sel_chan 0 10f
Csel_bus sel_bus 0 10f
Ctrip trip 0 10f
Cvalid valid 0 10f

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
set num_threads=1
tran 100p 760n
linearize
let failures = 0

* RESET
meas tran reset_max_chan max v(sel_chan) from=1n to=170n
meas tran reset_max_trip max v(trip) from=1n to=170n
meas tran reset_max_valid max v(valid) from=1n to=270n
meas tran bus_early max v(sel_bus) from=1n to=624n
if reset_max_chan < 0.6 & reset_max_trip < 0.6 & reset_max_valid < 0.6
  echo "pass: every output stays low through reset and its release, with q high at the edges"
else
  echo "fail: an output rose during reset or before its first period"
  let failures = failures + 1
end

* CHANNEL SELECT
* rst_n rises at 60 ns, so the synchroniser releases at 125 ns and sel_chan rises at 175 ns.
meas tran chan_rise when v(sel_chan)=0.6 rise=1
if chan_rise > 175n & chan_rise < 177n & bus_early < 0.6
  echo "pass: sel_chan rises at the third edge after rst_n, sel_bus stays low"
else
  echo "fail: sel_chan rises at the wrong edge, or sel_bus rises"
  let failures = failures + 1
end

* TRIP FOLLOWS Q
let mismatches = 0
let edge = 175n
while edge < 730n
  let before = floor((edge - 1n) / 100p + 0.5)
  let after = floor((edge + 3n) / 100p + 0.5)
  if (v(q)[before] > 0.6) ne (v(trip)[after] > 0.6)
    let mismatches = mismatches + 1
  end
  let edge = edge + 50n
end
if mismatches = 0
  echo "pass: trip takes q at each of the 12 edges from 175 to 725 ns"
else
  echo "fail: trip missed q at $&mismatches edges"
  let failures = failures + 1
end

* CHANGE TO THE TEST BUS
* test_en rises at 460 ns, test_sync at the 525 ns edge, and the selects change at 575 and 625 ns.
meas tran chan_fall when v(sel_chan)=0.6 fall=1
meas tran bus_rise when v(sel_bus)=0.6 rise=1
meas tran gap_max_chan max v(sel_chan) from=577n to=740n
if chan_fall > 575n & chan_fall < 577n & bus_rise > 625n & bus_rise < 627n & gap_max_chan < 0.6 & bus_early < 0.6
  echo "pass: both selects are low for one full period before sel_bus rises"
else
  echo "fail: the change-over period is wrong"
  let failures = failures + 1
end

* VALID
meas tran valid_rise when v(valid)=0.6 rise=1
meas tran valid_fall when v(valid)=0.6 fall=1
meas tran valid_again when v(valid)=0.6 rise=2
if valid_rise > 275n & valid_rise < 277n & valid_fall > 625n & valid_fall < 627n & valid_again > 725n & valid_again < 727n
  echo "pass: valid rises two periods after a select, and leaves out the change-over and the first bus decision"
else
  echo "fail: valid at the wrong edges"
  let failures = failures + 1
end

* RESET ASSERTED
meas tran held_bus find v(sel_bus) at=738n
meas tran held_trip find v(trip) at=738n
meas tran held_valid find v(valid) at=738n
meas tran cleared_max max v(sel_chan) from=743n to=760n
meas tran cleared_bus max v(sel_bus) from=743n to=760n
meas tran cleared_trip max v(trip) from=743n to=760n
meas tran cleared_valid max v(valid) from=743n to=760n
if held_bus > 0.6 & held_trip > 0.6 & held_valid > 0.6 & cleared_max < 0.6 & cleared_bus < 0.6 & cleared_trip < 0.6 & cleared_valid < 0.6
  echo "pass: rst_n clears every output within 3 ns without a clock edge"
else
  echo "fail: an output was low before rst_n fell, or stayed high after it"
  let failures = failures + 1
end

echo "failures = $&failures"
.endc
.end
