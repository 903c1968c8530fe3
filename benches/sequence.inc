* DECISION SEQUENCE
* Caller sets vectors seq_cm and seq_vd (V, one entry a decision), seq_bus (1 through the test bus)
* and seq_idle (1 for a change-over period with both selects low, not judged). Cycle k decides at
* the clk fall at 1 ns + k * 50 ns, and its input is applied 10 ns after the previous fall, during
* the hold phase. Leaves errors, decisions and sequence_ok (0 when the run or a strobe failed).
* Every wave value is positive, because a minus sign in a list would join two entries.
.control
let seq_supply_nominal = @vsupply[dc]
let seq_count = length(seq_vd)
let sequence_ok = 1
if length(seq_cm) <> seq_count
  let sequence_ok = 0
end
if length(seq_bus) <> seq_count
  let sequence_ok = 0
end
if length(seq_idle) <> seq_count
  let sequence_ok = 0
end
if sequence_ok = 0
  echo "sequence: the input vectors differ in length"
end
let seq_stop = 1e-9 + 50e-9 * (seq_count - 1) + 21e-9
set wave_p = ( )
set wave_n = ( )
set wave_bp = ( )
set wave_bn = ( )
set wave_sc = ( )
set wave_sb = ( )
let seq_k = 0
while seq_k < seq_count
  if seq_k = 0
    let seq_t0 = 0
    let seq_t1 = 0
  else
    let seq_t0 = 1e-9 + 50e-9 * (seq_k - 1) + 10e-9
    let seq_t1 = seq_t0 + 100e-12
  end
  let seq_p = seq_cm[seq_k] + seq_vd[seq_k] / 2
  let seq_n = seq_cm[seq_k] - seq_vd[seq_k] / 2
  let seq_chan = seq_supply_nominal * (1 - seq_bus[seq_k]) * (1 - seq_idle[seq_k])
  let seq_buson = seq_supply_nominal * seq_bus[seq_k] * (1 - seq_idle[seq_k])
  if seq_bus[seq_k] = 1
    let seq_chp = 0.35
    let seq_chn = 0.35
    let seq_bp = seq_p
    let seq_bn = seq_n
  else
    let seq_chp = seq_p
    let seq_chn = seq_n
    let seq_bp = 0.35
    let seq_bn = 0.35
  end
  if seq_k > 0
    set wave_p = ( $wave_p $&seq_t0 $&seq_last_p )
    set wave_n = ( $wave_n $&seq_t0 $&seq_last_n )
    set wave_bp = ( $wave_bp $&seq_t0 $&seq_last_bp )
    set wave_bn = ( $wave_bn $&seq_t0 $&seq_last_bn )
    set wave_sc = ( $wave_sc $&seq_t0 $&seq_last_sc )
    set wave_sb = ( $wave_sb $&seq_t0 $&seq_last_sb )
  end
  set wave_p = ( $wave_p $&seq_t1 $&seq_chp )
  set wave_n = ( $wave_n $&seq_t1 $&seq_chn )
  set wave_bp = ( $wave_bp $&seq_t1 $&seq_bp )
  set wave_bn = ( $wave_bn $&seq_t1 $&seq_bn )
  set wave_sc = ( $wave_sc $&seq_t1 $&seq_chan )
  set wave_sb = ( $wave_sb $&seq_t1 $&seq_buson )
  let seq_last_p = seq_chp
  let seq_last_n = seq_chn
  let seq_last_bp = seq_bp
  let seq_last_bn = seq_bn
  let seq_last_sc = seq_chan
  let seq_last_sb = seq_buson
  let seq_k = seq_k + 1
end
alter vinp pwl = [ $wave_p ]
alter vinn pwl = [ $wave_n ]
alter vtbp pwl = [ $wave_bp ]
alter vtbn pwl = [ $wave_bn ]
alter vsel_chan pwl = [ $wave_sc ]
alter vsel_bus pwl = [ $wave_sb ]

tran 50p $&seq_stop
let sequence_ok = const.sequence_ok
let seq_end = time[length(time) - 1]
if seq_end < seq_stop * 0.9999
  echo "sequence: transient stopped at $&seq_end s"
  let sequence_ok = 0
end

* STROBE EVERY DECISION
let errors = 0
let decisions = 0
let seq_k = 0
while seq_k < seq_count
  if seq_idle[seq_k] = 0
    let seq_strobe = 1e-9 + 50e-9 * seq_k + 20e-9
    let seq_q = -1
    let seq_qb = -1
    let seq_supply = -1
    meas tran seq_q find v(q) at=$&seq_strobe
    meas tran seq_qb find v(qb) at=$&seq_strobe
    meas tran seq_supply find v(vdd) at=$&seq_strobe
    if seq_supply < 0
      let sequence_ok = 0
    end
    let seq_decision = -1
    if seq_q > 0.7 * seq_supply
      if seq_qb < 0.3 * seq_supply
        let seq_decision = 1
      end
    end
    if seq_q < 0.3 * seq_supply
      if seq_qb > 0.7 * seq_supply
        let seq_decision = 0
      end
    end
    let seq_expected = 0
    if seq_vd[seq_k] > 0
      let seq_expected = 1
    end
    let seq_this_vd = seq_vd[seq_k]
    let seq_this_cm = seq_cm[seq_k]
    let seq_this_bus = seq_bus[seq_k]
    echo "decision: cycle $&seq_k, input $&seq_this_vd V at $&seq_this_cm V, bus $&seq_this_bus, q $&seq_decision"
    if seq_decision <> seq_expected
      let errors = errors + 1
      echo "sequence: cycle $&seq_k input $&seq_this_vd V at $&seq_this_cm V decided $&seq_decision"
    end
    let decisions = decisions + 1
  end
  let seq_k = seq_k + 1
end
.endc
