* StrongARM outputs for the comparator stand-ins, for tests of the threshold search's measure only.
* While latch_clk is high the common mode of outp and outn falls by 0.2 vdd in every standin_base,
* down to 0.5 vdd, and their difference grows as vdd tanh(standin_gain u exp(t / standin_regeneration)),
* where u is the voltage on decision and t the time since latch_clk rose. The drive is
* u exp(-(u / standin_bump)^2), so a small standin_bump makes the measure fall again at large inputs.
.subckt standin_strongarm latch_clk decision outp outn vdd vss
.model ramp_switch sw vt=0.6 vh=0.05 ron=1 roff=1e15

* TIME SINCE THE LATCH_CLK RISE
* 1 V a nanosecond, shorted while latch_clk is low and clipped at 2 ns in use
bcharge vss ramp i = 1e-3
cramp ramp vss 1p
blow latch_low vss v = v(vdd) - v(latch_clk)
sreset ramp vss latch_low vss ramp_switch
btime elapsed vss v = 1e-9 * max(0, min(v(ramp), 2))

* OUTPUTS
bdrive drive vss v = v(decision) * exp(-(v(decision) / standin_bump) ^ 2)
bgap gap vss v = v(vdd) * tanh(standin_gain * v(drive) * exp(v(elapsed) / standin_regeneration))
bcommon common vss v = v(vdd) * (1 - 0.2 * min(v(elapsed) / standin_base, 2.5))
boutp outp vss v = max(0, min(v(vdd), v(common) + v(gap) / 2))
boutn outn vss v = max(0, min(v(vdd), v(common) - v(gap) / 2))
.ends standin_strongarm
.param standin_gain=1 standin_regeneration=0.15n standin_base=0.15n standin_bump=1
