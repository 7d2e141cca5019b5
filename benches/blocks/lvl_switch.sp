* lvl switching and static current
.param vin=1.8
.include ../../build/models/tt.inc
.include ../../spice/lvl.sp
.param vin_v={vin} vddao_v=1.2
.option reltol=1e-4 method=gear

* supplies
VVIN vin 0 {vin_v}
VVDDAO vddao 0 {vddao_v}
VDRV vdrv 0 {vddao_v}

* driver on VDD_AO
VSTIM stim 0 pulse(0 {vddao_v} 2n 100p 100p 2u 4u)
XD1 stimb stim vdrv vdrv sg13_lv_pmos w=1u l=0.13u ng=1
XD2 stimb stim 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XD3 a stimb vdrv vdrv sg13_lv_pmos w=1u l=0.13u ng=1
XD4 a stimb 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1

XDUT vin vddao a y yb 0 lvl

* next-stage loads
XLY1 ly y vin vin sg13_hv_pmos w=1u l=0.4u ng=1
XLY2 ly y 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
XLB1 lb yb vin vin sg13_hv_pmos w=1u l=0.4u ng=1
XLB2 lb yb 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
CLY y 0 5f
CLB yb 0 5f

.control
save v(a) v(y) v(yb) i(VVIN) i(VVDDAO)
let cases = 2
let k = 0
while k < cases
  if k = 0
    alterparam vddao_v = 1.2
    set tag = nom
  else
    alterparam vin_v = 1.98
    alterparam vddao_v = 1.08
    set tag = ratio
  end
  reset
  tran 50p 4.05u
  let vh = 0.5*maximum(v(a))
  let vhy = 0.5*maximum(v(y))
  * measure delays
  meas tran t_y_rise trig v(a) val=vh rise=1 targ v(y) val=vhy rise=1
  meas tran t_y_fall trig v(a) val=vh fall=1 targ v(y) val=vhy fall=1
  meas tran t_yb_fall trig v(a) val=vh rise=1 targ v(yb) val=vhy fall=1
  meas tran t_yb_rise trig v(a) val=vh fall=1 targ v(yb) val=vhy rise=1
  meas tran i_hi avg i(VVIN) from=1.8u to=1.95u
  meas tran i_lo avg i(VVIN) from=3.8u to=3.95u
  meas tran iao_hi avg i(VVDDAO) from=1.8u to=1.95u
  meas tran iao_lo avg i(VVDDAO) from=3.8u to=3.95u
  meas tran y_hi min v(y) from=1.8u to=1.95u
  meas tran y_lo max v(y) from=3.8u to=3.95u
  let d_y_rise = t_y_rise*1e12
  let d_y_fall = t_y_fall*1e12
  let d_yb_rise = t_yb_rise*1e12
  let d_yb_fall = t_yb_fall*1e12
  let i_static = maximum(abs(i_hi), abs(i_lo))*1e9
  let iao_static = maximum(abs(iao_hi), abs(iao_lo))*1e9
  let lv_max = maximum(v(a))
  echo "lvl_{$tag}_delay_y_rise_ps = $&d_y_rise"
  echo "lvl_{$tag}_delay_y_fall_ps = $&d_y_fall"
  echo "lvl_{$tag}_delay_yb_rise_ps = $&d_yb_rise"
  echo "lvl_{$tag}_delay_yb_fall_ps = $&d_yb_fall"
  echo "lvl_{$tag}_ivin_static_na = $&i_static"
  echo "lvl_{$tag}_ivddao_static_na = $&iao_static"
  echo "lvl_{$tag}_y_high_v = $&y_hi"
  echo "lvl_{$tag}_y_low_v = $&y_lo"
  echo "lvl_{$tag}_lv_vmax_v = $&lv_max"
  let k = k + 1
end
.endc
.end
