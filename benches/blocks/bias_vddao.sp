* bias VDD_AO detector and supply ramps
.include ../../build/models/tt.inc
.include ../../spice/lvl.sp
.include ../../spice/bias.sp
.temp 27
.param vin_v=1.98 vddao_v=1.32
.param vin_ramp=1u ao_start=5u ao_ramp=200u ao_hold=4u
.param en_init=1 en_rise=1 en_fall=2
.option reltol=1e-4 method=gear

* supplies, ramped from zero
VVINB vin_bias 0 pwl(0 0 {vin_ramp} {vin_v})
VVINL vin_load 0 pwl(0 0 {vin_ramp} {vin_v})
VVINS vin_shift 0 pwl(0 0 {vin_ramp} {vin_v})
VVDDAO vddao 0 pwl(0 0 {ao_start} 0 {ao_start+ao_ramp} {vddao_v} {ao_start+ao_ramp+ao_hold} {vddao_v} {ao_start+2*ao_ramp+ao_hold} 0)

* EN driver, high from the start or raised at en_rise and lowered at en_fall
VENGATE en_gate 0 pwl(0 {en_init} {en_rise} {en_init} {en_rise+1n} 1 {en_fall} 1 {en_fall+1n} 0)
BEN en_in 0 v = v(vddao) * v(en_gate)
XDE1 en_b en_in vddao vddao sg13_lv_pmos w=1u l=0.13u ng=1
XDE2 en_b en_in 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XDE3 en en_b vddao vddao sg13_lv_pmos w=1u l=0.13u ng=1
XDE4 en en_b 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1

* MODE driver held high
XDM1 mode_b vddao vddao vddao sg13_lv_pmos w=1u l=0.13u ng=1
XDM2 mode_b vddao 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XDM3 mode mode_b vddao vddao sg13_lv_pmos w=1u l=0.13u ng=1
XDM4 mode mode_b 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1

* level shifters and bias
XLEN vin_shift vddao en enr_h enr_hb 0 lvl
XLMODE vin_shift vddao mode fastr_h fastr_hb 0 lvl
XDUT vin_bias vddao enr_h enr_hb fastr_h fastr_hb en_h en_hb nb_core pb_core nb_ea1 pb_vset nb_ea2 fast_core 0 bias

* consumer diodes
XLNC nb_core nb_core 0 0 sg13_hv_nmos w=2u l=1u ng=1
XLNE1 nb_ea1 nb_ea1 0 0 sg13_hv_nmos w=2u l=1u ng=1
XLNE2 nb_ea2 nb_ea2 0 0 sg13_hv_nmos w=2u l=1u ng=1
XLPC pb_core pb_core vin_load vin_load sg13_hv_pmos w=2u l=1u ng=1
XLPV pb_vset pb_vset vin_load vin_load sg13_hv_pmos w=2u l=1u ng=1

.control
save vin_bias vddao en_h en_hb xdut.good xdut.detect i(VVINB) i(VVINL) i(VVINS) i(VVDDAO)

* VDD_AO ramp up and down at full VIN
tran 20n 415u 0 20n uic
let ivin = -(i(VVINB) + i(VVINL) + i(VVINS))
let vdd = v(vddao)
let low = (vdd lt 0.8) * (time gt 4u)
let ao_en_h_max_v = vecmax(v(en_h) * low)
let ao_en_hb_min_v = vecmin(v(en_hb) * low + 5 * (1 - low))
let ao_ivin_max_ua = vecmax(ivin * low) * 1e6
let ao_ibias_max_ua = vecmax(-i(VVINB) * low) * 1e6
let vmid = 0.5 * vecmax(v(vin_bias))
meas tran t_good_rise when v(xdut.good)=vmid rise=1
meas tran t_good_fall when v(xdut.good)=vmid fall=1
meas tran t_en_rise when v(en_h)=vmid rise=1
let t_r = t_good_rise
let t_f = t_good_fall
meas tran vth_rise find v(vddao) at=t_r
meas tran vth_fall find v(vddao) at=t_f
meas tran vth_en find v(vddao) at=t_en_rise
meas tran ivin_on avg ivin from=206u to=208u
let ivin_on_ua = ivin_on * 1e6
echo "ao_en_h_max_v = $&ao_en_h_max_v"
echo "ao_en_hb_min_v = $&ao_en_hb_min_v"
echo "ao_ivin_max_ua = $&ao_ivin_max_ua"
echo "ao_ibias_max_ua = $&ao_ibias_max_ua"
echo "detector_threshold_rise_v = $&vth_rise"
echo "detector_threshold_fall_v = $&vth_fall"
echo "en_h_rise_vddao_v = $&vth_en"
echo "ao_ivin_enabled_ua = $&ivin_on_ua"

* VIN ramp with VDD_AO absent
alterparam vin_ramp = 20u
alterparam ao_start = 1
reset
tran 5n 25u 0 5n uic
let ivin = -(i(VVINB) + i(VVINL) + i(VVINS))
let vin = v(vin_bias)
let up = vin gt 0.9
let vin_en_h_max_v = vecmax(v(en_h))
let vin_en_h_max_up_v = vecmax(v(en_h) * up)
let vin_en_hb_min_rel = vecmin((v(en_hb) / (vin + 1e-3)) * up + 5 * (1 - up))
let vin_ivin_max_ua = vecmax(ivin) * 1e6
meas tran ivin_end avg ivin from=22u to=25u
let vin_ivin_end_ua = ivin_end * 1e6
echo "vin_en_h_max_v = $&vin_en_h_max_v"
echo "vin_en_h_max_above_0v9_v = $&vin_en_h_max_up_v"
echo "vin_en_hb_min_over_vin = $&vin_en_hb_min_rel"
echo "vin_ivin_max_ua = $&vin_ivin_max_ua"
echo "vin_ivin_settled_ua = $&vin_ivin_end_ua"

* VIN and VDD_AO ramped together in 1 us to 1.98 and 1.08 V, EN raised at the top and lowered 7 us later
alterparam vddao_v = 1.08
alterparam vin_ramp = 1u
alterparam ao_start = 1n
alterparam ao_ramp = 1u
alterparam ao_hold = 30u
alterparam en_init = 0
alterparam en_rise = 1.001u
alterparam en_fall = 8u
reset
tran 5n 14u 0 5n uic
let ivin = -(i(VVINB) + i(VVINL) + i(VVINS))
let vmid = 0.5 * vecmax(v(vin_bias))
let t_en_h = 99
meas tran t_en_h when v(en_h)=vmid rise=1
let joint_en_h_delay_us = 1e6 * (t_en_h - 1.001u)
let joint_ivin_after_fall_ua = 0
let window = 8u
while window lt 13.5u
  let stop = window + 1u
  let average = -1
  meas tran average avg ivin from=$&window to=$&stop
  let joint_ivin_after_fall_ua = max(joint_ivin_after_fall_ua, 1e6 * average)
  let window = stop
end
echo "joint_en_h_delay_us = $&joint_en_h_delay_us"
echo "joint_ivin_after_fall_ua = $&joint_ivin_after_fall_ua"

* EN raised with VDD_AO held at 0.7 V, below the detector's falling threshold at every corner
alterparam vddao_v = 0.7
alterparam vin_ramp = 1u
alterparam ao_start = 1n
alterparam ao_ramp = 1u
alterparam ao_hold = 30u
alterparam en_init = 0
alterparam en_rise = 5u
alterparam en_fall = 30u
reset
tran 5n 12u 0 5n uic
let after_ramp = time gt 2u
let low_ao_en_h_max_v = vecmax(v(en_h) * after_ramp)
let low_ao_detect_min_over_vin = vecmin(v(xdut.detect) / v(vin_bias) * after_ramp + 5 * (1 - after_ramp))
echo "low_ao_en_h_max_v = $&low_ao_en_h_max_v"
echo "low_ao_detect_min_over_vin = $&low_ao_detect_min_over_vin"
.endc
.end
