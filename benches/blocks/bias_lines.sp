* bias line currents, start-up and mode change
.param vin=1.8
.include ../../build/models/tt.inc
.include ../../spice/lvl.sp
.include ../../spice/bias.sp
.param vddao_v=1.2
.option reltol=1e-4 method=gear

* supplies, split so the bias current can be told from its lines
VVINB vin_bias 0 {vin}
VVINL vin_load 0 {vin}
VVINS vin_shift 0 {vin}
VVDDAO vddao 0 {vddao_v}

* EN and MODE drivers on VDD_AO
* Edges of 1 ns, because with 0.1 ns edges the run stopped on a too-small step at the EN fall.
VEN en_stim 0 pwl(0 0 1u 0 1.001u {vddao_v} 9u {vddao_v} 9.001u 0 12u 0 12.001u {vddao_v})
VMODE mode_stim 0 pwl(0 0 5u 0 5.001u {vddao_v} 16u {vddao_v})
XDE1 en_b en_stim vddao vddao sg13_lv_pmos w=1u l=0.13u ng=1
XDE2 en_b en_stim 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XDE3 en en_b vddao vddao sg13_lv_pmos w=1u l=0.13u ng=1
XDE4 en en_b 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XDM1 mode_b mode_stim vddao vddao sg13_lv_pmos w=1u l=0.13u ng=1
XDM2 mode_b mode_stim 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XDM3 mode mode_b vddao vddao sg13_lv_pmos w=1u l=0.13u ng=1
XDM4 mode mode_b 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1

* level shifters and bias
XLEN vin_shift vddao en enr_h enr_hb 0 lvl
XLMODE vin_shift vddao mode fastr_h fastr_hb 0 lvl
XDUT vin_bias vddao enr_h enr_hb fastr_h fastr_hb en_h en_hb nb_core pb_core nb_ea1 pb_vset nb_ea2 fast_core 0 bias

* consumer diodes with ammeters
VANC nb_core nb_core_d 0
XLNC nb_core_d nb_core_d 0 0 sg13_hv_nmos w=2u l=1u ng=1
VANE1 nb_ea1 nb_ea1_d 0
XLNE1 nb_ea1_d nb_ea1_d 0 0 sg13_hv_nmos w=2u l=1u ng=1
VANE2 nb_ea2 nb_ea2_d 0
XLNE2 nb_ea2_d nb_ea2_d 0 0 sg13_hv_nmos w=2u l=1u ng=1
VAPC pb_core_d pb_core 0
XLPC pb_core_d pb_core_d vin_load vin_load sg13_hv_pmos w=2u l=1u ng=1
VAPV pb_vset_d pb_vset 0
XLPV pb_vset_d pb_vset_d vin_load vin_load sg13_hv_pmos w=2u l=1u ng=1

.control
save en mode en_h en_hb fast_core fastr_h nb_core pb_core nb_ea1 pb_vset nb_ea2 i(VANC) i(VANE1) i(VANE2) i(VAPC) i(VAPV) i(VVINB)
tran 2n 16u 0 2n

* average the lines in each state
meas tran nb_core_eco avg i(VANC) from=4u to=4.9u
meas tran nb_core_fast avg i(VANC) from=8u to=8.9u
meas tran pb_core_eco avg i(VAPC) from=4u to=4.9u
meas tran pb_core_fast avg i(VAPC) from=8u to=8.9u
meas tran nb_ea1_eco avg i(VANE1) from=4u to=4.9u
meas tran nb_ea1_fast avg i(VANE1) from=8u to=8.9u
meas tran pb_vset_eco avg i(VAPV) from=4u to=4.9u
meas tran pb_vset_fast avg i(VAPV) from=8u to=8.9u
meas tran nb_ea2_eco avg i(VANE2) from=4u to=4.9u
meas tran nb_ea2_fast avg i(VANE2) from=8u to=8.9u
meas tran ivin_eco avg i(VVINB) from=4u to=4.9u
meas tran ivin_fast avg i(VVINB) from=8u to=8.9u
meas tran ivin_off avg i(VVINB) from=11u to=11.9u
meas tran ivin_off0 avg i(VVINB) from=0.5u to=0.95u
meas tran v_nb_core_fast avg v(nb_core) from=8u to=8.9u
meas tran v_pb_core_fast avg v(pb_core) from=8u to=8.9u
meas tran v_nb_core_eco avg v(nb_core) from=4u to=4.9u
meas tran v_pb_core_eco avg v(pb_core) from=4u to=4.9u
* fail values, kept where a measure finds no edge
let t_en_rise = 1
let t_mode_rise = 1
let t_en_rise2 = 1
let vmid = 0.5*maximum(v(en))
meas tran t_en_rise when v(en)=vmid rise=1
meas tran t_mode_rise when v(mode)=vmid rise=1
meas tran t_en_rise2 when v(en)=vmid rise=2

let i_nb_core_eco_ua = nb_core_eco*1e6
let i_nb_core_fast_ua = nb_core_fast*1e6
let i_pb_core_eco_ua = pb_core_eco*1e6
let i_pb_core_fast_ua = pb_core_fast*1e6
let i_nb_ea1_eco_ua = nb_ea1_eco*1e6
let i_nb_ea1_fast_ua = nb_ea1_fast*1e6
let i_pb_vset_eco_ua = pb_vset_eco*1e6
let i_pb_vset_fast_ua = pb_vset_fast*1e6
let i_nb_ea2_eco_ua = nb_ea2_eco*1e6
let i_nb_ea2_fast_ua = nb_ea2_fast*1e6

* bias supply minus the NB lines it sources
let i_bias_eco_ua = (-ivin_eco - nb_core_eco - nb_ea1_eco - nb_ea2_eco)*1e6
let i_bias_fast_ua = (-ivin_fast - nb_core_fast - nb_ea1_fast - nb_ea2_fast)*1e6
let i_bias_off_ua = -ivin_off*1e6
let i_bias_off_initial_ua = -ivin_off0*1e6

* settling: last time any line is outside 5 % of its final value
let t = time
let inwin = (t gt t_en_rise) * (t lt t_en_rise + 3.5u)
let bad = (abs(i(VANC)/nb_core_eco - 1) gt 0.05) + (abs(i(VAPC)/pb_core_eco - 1) gt 0.05)
let bad = bad + (abs(i(VANE1)/nb_ea1_eco - 1) gt 0.05) + (abs(i(VAPV)/pb_vset_eco - 1) gt 0.05)
let bad = bad + (abs(i(VANE2)/nb_ea2_eco - 1) gt 0.05)
let t_start_eco_us = (vecmax((bad gt 0) * inwin * t) - t_en_rise)*1e6
let inwin = (t gt t_mode_rise) * (t lt t_mode_rise + 3.5u)
let bad = (abs(i(VANC)/nb_core_fast - 1) gt 0.05) + (abs(i(VAPC)/pb_core_fast - 1) gt 0.05)
let bad = bad + (abs(i(VANE1)/nb_ea1_fast - 1) gt 0.05) + (abs(i(VAPV)/pb_vset_fast - 1) gt 0.05)
let bad = bad + (abs(i(VANE2)/nb_ea2_fast - 1) gt 0.05)
let t_mode_us = (vecmax((bad gt 0) * inwin * t) - t_mode_rise)*1e6
let inwin = (t gt t_en_rise2) * (t lt t_en_rise2 + 3.5u)
let t_start_fast_us = (vecmax((bad gt 0) * inwin * t) - t_en_rise2)*1e6
if t_en_rise ge 1
  let t_start_eco_us = 99
end
if t_mode_rise ge 1
  let t_mode_us = 99
end
if t_en_rise2 ge 1
  let t_start_fast_us = 99
end

* check complementary enables
meas tran en_h_on min v(en_h) from=4u to=8.9u
meas tran en_hb_on max v(en_hb) from=4u to=8.9u
meas tran en_h_off max v(en_h) from=10u to=11.9u
meas tran en_hb_off min v(en_hb) from=10u to=11.9u
* the core's mode line (mid-rail 0.9 V at VIN 1.8 V): high only in fast mode while enabled, and low while EN is low with MODE high
meas tran fast_core_eco max v(fast_core) from=1.1u to=4.9u
meas tran fast_core_on min v(fast_core) from=5.1u to=8.9u
meas tran fast_core_off max v(fast_core) from=9.1u to=11.9u
let t_fastr = 1
let t_fast_core = 2
meas tran t_fastr when v(fastr_h)=0.9 rise=1
meas tran t_fast_core when v(fast_core)=0.9 rise=1
let fast_core_delay_ns = (t_fast_core - t_fastr)*1e9
let fast_core_eco_v = fast_core_eco
let fast_core_on_v = fast_core_on
let fast_core_off_v = fast_core_off

echo "i_nb_core_fast_ua = $&i_nb_core_fast_ua"
echo "i_nb_core_eco_ua = $&i_nb_core_eco_ua"
echo "i_pb_core_fast_ua = $&i_pb_core_fast_ua"
echo "i_pb_core_eco_ua = $&i_pb_core_eco_ua"
echo "i_nb_ea1_fast_ua = $&i_nb_ea1_fast_ua"
echo "i_nb_ea1_eco_ua = $&i_nb_ea1_eco_ua"
echo "i_pb_vset_fast_ua = $&i_pb_vset_fast_ua"
echo "i_pb_vset_eco_ua = $&i_pb_vset_eco_ua"
echo "i_nb_ea2_fast_ua = $&i_nb_ea2_fast_ua"
echo "i_nb_ea2_eco_ua = $&i_nb_ea2_eco_ua"
echo "i_bias_fast_ua = $&i_bias_fast_ua"
echo "i_bias_eco_ua = $&i_bias_eco_ua"
echo "i_bias_off_ua = $&i_bias_off_ua"
echo "i_bias_off_initial_ua = $&i_bias_off_initial_ua"
echo "t_start_eco_us = $&t_start_eco_us"
echo "t_start_fast_us = $&t_start_fast_us"
echo "t_mode_us = $&t_mode_us"
echo "v_nb_core_fast_v = $&v_nb_core_fast"
echo "v_pb_core_fast_v = $&v_pb_core_fast"
echo "v_nb_core_eco_v = $&v_nb_core_eco"
echo "v_pb_core_eco_v = $&v_pb_core_eco"
echo "en_h_on_min_v = $&en_h_on"
echo "en_hb_on_max_v = $&en_hb_on"
echo "en_h_off_max_v = $&en_h_off"
echo "en_hb_off_min_v = $&en_hb_off"
echo "fast_core_eco_v = $&fast_core_eco_v"
echo "fast_core_on_v = $&fast_core_on_v"
echo "fast_core_off_v = $&fast_core_off_v"
echo "fast_core_delay_ns = $&fast_core_delay_ns"
.endc
.end
