* BLOCK FIGURES
* Caller sets vectors model_cm (V) and model_vd (V). One cycle per pair, decided at the first clk
* fall. Prints one "record" line per pair with the top-plate and preamp output differences
* at the latch_clk rise and the times of the latch_clk rise, phi1a fall and clk fall, or clears
* model_ok.
.control
let model_ok = 1
let model_cm_index = 0
while model_cm_index < length(model_cm)
  let model_vd_index = 0
  while model_vd_index < length(model_vd)
    * ngspice does not index a vector of length one
    let model_this_cm = model_cm
    if length(model_cm) > 1
      let model_this_cm = model_cm[model_cm_index]
    end
    let model_this_vd = model_vd
    if length(model_vd) > 1
      let model_this_vd = model_vd[model_vd_index]
    end
    let model_vp = model_this_cm + model_this_vd / 2
    let model_vn = model_this_cm - model_this_vd / 2
    alter vinp pwl = [ 0 ($&model_vp) ]
    alter vinn pwl = [ 0 ($&model_vn) ]

    destroy all
    tran 20p 7n
    let model_end = time[length(time) - 1]
    let model_half = v(vdd)[0] / 2
    let model_latch = -1
    let model_phi1a = -1
    let model_clock = -1
    meas tran model_latch when v(xdut.latch_clk)=$&model_half rise=1
    meas tran model_phi1a when v(xdut.phi1a)=$&model_half fall=1
    meas tran model_clock when v(clk)=$&model_half fall=1
    let model_top_difference = v(xdut.xcore.tp) - v(xdut.xcore.tn)
    let model_pre_difference = v(xdut.xcore.pre_p) - v(xdut.xcore.pre_n)
    let model_top = 99
    let model_pre = 99
    if model_latch > 0
      meas tran model_top find model_top_difference at=$&model_latch
      meas tran model_pre find model_pre_difference at=$&model_latch
    end

    * the vectors belong to the transient's plot, so they are kept as strings across its removal
    set model_end_value = "$&model_end"
    set model_latch_value = "$&model_latch"
    set model_top_value = "$&model_top"
    set model_pre_value = "$&model_pre"
    set model_phi1a_value = "$&model_phi1a"
    set model_clock_value = "$&model_clock"
    destroy all

    if $model_end_value < 6.999e-9
      echo "model: transient stopped at $model_end_value s"
      let model_ok = 0
    end
    if $model_latch_value < 0 | $model_phi1a_value < 0 | $model_clock_value < 0
      echo "model: clk, phi1a or latch_clk did not switch"
      let model_ok = 0
    end
    if abs($model_top_value) > 1 | abs($model_pre_value) > 1
      echo "model: no node difference at the latch_clk rise"
      let model_ok = 0
    end
    if model_ok = 1
      echo "record $model_tag cm $&model_this_cm vd $&model_this_vd top $model_top_value pre $model_pre_value latch $model_latch_value phi1a $model_phi1a_value clock $model_clock_value"
    end
    let model_vd_index = model_vd_index + 1
  end
  let model_cm_index = model_cm_index + 1
end
.endc
