* BLOCK FIGURES
* Caller sets vectors model_cm (V) and model_vd (V), model_stop (s), model_outputs (1 to read the
* StrongARM outputs) and model_offsets (s after the latch_clk rise, two at least). One cycle per
* pair, decided at the first clk fall. Prints one "record" line per pair with the top-plate and
* preamp output differences and the bottom-plate common mode at the latch_clk rise, the times of
* the latch_clk rise, phi1a fall, phi2 rise and clk fall, and outp - outn at each offset, or clears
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
    tran 20p $&model_stop
    let model_end = time[length(time) - 1]
    let model_half = v(vdd)[0] / 2
    let model_latch = -1
    let model_phi1a = -1
    let model_phi2 = -1
    let model_clock = -1
    meas tran model_latch when v(xdut.latch_clk)=$&model_half rise=1
    meas tran model_phi1a when v(xdut.phi1a)=$&model_half fall=1
    meas tran model_phi2 when v(xdut.phi2)=$&model_half rise=1
    meas tran model_clock when v(clk)=$&model_half fall=1
    let model_top_difference = v(xdut.xcore.tp) - v(xdut.xcore.tn)
    let model_pre_difference = v(xdut.xcore.pre_p) - v(xdut.xcore.pre_n)
    let model_bottom_common = (v(xdut.xcore.bp) + v(xdut.xcore.bn)) / 2
    let model_out_difference = v(xdut.outp) - v(xdut.outn)
    let model_top = 99
    let model_pre = 99
    let model_bottom = 99
    set model_out_values = ""
    if model_latch > 0
      meas tran model_top find model_top_difference at=$&model_latch
      meas tran model_pre find model_pre_difference at=$&model_latch
      meas tran model_bottom find model_bottom_common at=$&model_latch
      if model_outputs = 1
        let model_offset_index = 0
        while model_offset_index < length(model_offsets)
          let model_at = model_latch + model_offsets[model_offset_index]
          let model_out = 99
          if model_at < model_end
            meas tran model_out find model_out_difference at=$&model_at
          end
          set model_out_values = "$model_out_values $&model_out"
          let model_offset_index = model_offset_index + 1
        end
      end
    end

    * the vectors belong to the transient's plot, so they are kept as strings across its removal
    set model_end_value = "$&model_end"
    set model_latch_value = "$&model_latch"
    set model_top_value = "$&model_top"
    set model_pre_value = "$&model_pre"
    set model_bottom_value = "$&model_bottom"
    set model_phi1a_value = "$&model_phi1a"
    set model_phi2_value = "$&model_phi2"
    set model_clock_value = "$&model_clock"
    destroy all

    if $model_end_value < model_stop * 0.9999
      echo "model: transient stopped at $model_end_value s"
      let model_ok = 0
    end
    if $model_latch_value < 0 | $model_phi1a_value < 0 | $model_phi2_value < 0 | $model_clock_value < 0
      echo "model: clk, phi1a, phi2 or latch_clk did not switch"
      let model_ok = 0
    end
    if abs($model_top_value) > 1 | abs($model_pre_value) > 1 | abs($model_bottom_value) > 2
      echo "model: no node difference at the latch_clk rise"
      let model_ok = 0
    end
    if model_ok = 1
      if model_outputs = 1
        echo "record $model_tag cm $&model_this_cm vd $&model_this_vd top $model_top_value pre $model_pre_value bottom $model_bottom_value latch $model_latch_value phi1a $model_phi1a_value phi2 $model_phi2_value clock $model_clock_value out$model_out_values"
      else
        echo "record $model_tag cm $&model_this_cm vd $&model_this_vd top $model_top_value pre $model_pre_value bottom $model_bottom_value latch $model_latch_value phi1a $model_phi1a_value phi2 $model_phi2_value clock $model_clock_value"
      end
    end
    let model_vd_index = model_vd_index + 1
  end
  let model_cm_index = model_cm_index + 1
end
.endc
