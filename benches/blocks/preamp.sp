preamp: block bench on the schematic

* SUPPLY
Vdd vdd 0 {vdd}

* BIAS STAND-INS
* One tail unit for vbn, one pair unit on an rppd for vcm, both fed 10 uA
Ibn 0 vbn 10u
XMbn vbn vbn 0 0 sg13_lv_nmos w=40u l=2u ng=2
Icm 0 vcm 10u
XMcm vcm vcm cmsrc 0 sg13_lv_nmos w=12u l=0.5u ng=2
XRcm cmsrc 0 0 rppd w=0.5u l=20u

* INPUT STEP
* 4 mV differential step at 1 ns about vcm, AC drive 1 V differential
Vp tp vcm DC 0 AC 0.5 PULSE(0 2m 1n 10p 10p 20n 40n)
Vn vcm tn DC 0 AC 0.5 PULSE(0 2m 1n 10p 10p 20n 40n)

xdut tp tn pre_p pre_n vbn vdd 0 preamp

* LATCH INPUT AND WIRE LOAD
XMlp 0 pre_p 0 0 sg13_lv_nmos w=2u l=1u
XMln 0 pre_n 0 0 sg13_lv_nmos w=2u l=1u
Cwp pre_p 0 5f
Cwn pre_n 0 5f

.control
save all @n.xdut.xm7.nsg13_lv_nmos[vdss] @n.xdut.xm1.nsg13_lv_nmos[vth]
op
let tail_ua = -i(vdd)*1e6
let power_uw = v(vdd)*tail_ua
let tail_vds_mv = v(xdut.tail)*1e3
let tail_headroom_mv = tail_vds_mv - @n.xdut.xm7.nsg13_lv_nmos[vdss]*1e3
let pair_vgs_minus_vth_mv = (v(tp) - v(xdut.tail) - @n.xdut.xm1.nsg13_lv_nmos[vth])*1e3
echo "vcm_v = $&v(vcm)"
echo "out_cm_v = $&v(pre_p)"
echo "tail_ua = $&tail_ua"
echo "power_uw = $&power_uw"
echo "tail_vds_mv = $&tail_vds_mv"
echo "tail_headroom_mv = $&tail_headroom_mv"
echo "pair_vgs_minus_vth_mv = $&pair_vgs_minus_vth_mv"

* Failed measures keep the value set just before them
ac dec 10 1e5 1e10
let gain_ac = -real(v(pre_p)-v(pre_n))
let cin = imag(-i(vp))/(2*pi*frequency*0.5)
let m_gain = -1
let m_cin = -1
let m_f3db = -1
meas ac m_gain find gain_ac at=1e5
meas ac m_cin find cin at=1e6
set gain_value = -1
if m_gain > 0
  set gain_value = $&m_gain
  echo "gain = $&m_gain"
  let half = gain_ac - m_gain/sqrt(2)
  meas ac m_f3db when half=0 fall=1
  if m_f3db > 0
    let f3db_mhz = m_f3db/1e6
    echo "f3db_mhz = $&f3db_mhz"
  end
end
if m_cin > 0
  let cin_ff = m_cin*1e15
  echo "cin_ff = $&cin_ff"
end

* Output noise over the differential gain gives the pair-input noise
noise v(pre_p,pre_n) vp dec 20 1e3 1e11
setplot noise2
if $gain_value > 0
  let noise_in_uv = onoise_total/$gain_value*1e6
  echo "noise_in_uv = $&noise_in_uv"
end

tran 2p 6n
let dv = v(pre_p) - v(pre_n)
let m_final = 0
let m_last = -1
meas tran m_final find dv at=5.9n
let err = abs(dv - m_final) - 0.05*abs(m_final)
meas tran m_last when err=0 cross=last
if abs(m_final) > 1m
  let gain_step = -m_final/4m
  echo "gain_step = $&gain_step"
  if m_last > 1n
    let settle_ns = (m_last - 1n)*1e9
    echo "settle_ns = $&settle_ns"
  end
end
.endc

.end
