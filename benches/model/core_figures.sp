* sigrail core figures for the real-number model
.include "../../spice/lvl.sp"
.include "../../spice/bias.sp"
.include "../../spice/pass_fvf.sp"
.include "../../spice/ffvf_buf.sp"
.include "../../spice/rc_net.sp"
.include "../../spice/core.sp"
.include "../../spice/cout.sp"

.param vdd=1.8 vdd_ao=1.2 mode_level={vdd_ao}
vin vin 0 {vdd}
vao vdd_ao 0 {vdd_ao}
ven en 0 {vdd_ao}
vmode mode 0 {mode_level}

* bias from the regulator's own bias block
xlvl_en vin vdd_ao en enr_h enr_hb 0 lvl
xlvl_mode vin vdd_ao mode fastr_h fastr_hb 0 lvl
xbias vin vdd_ao enr_h enr_hb fastr_h fastr_hb en_h en_hb nb_core pb_core nb_ea1 pb_vset nb_ea2 fast_core 0 bias

* VSET held through 1 kOhm, at the level found below
.param vset_level=0.6
vset vset_source 0 {vset_level}
rset vset_source vset 1k

* Tian probe in loop 1 at VA, series voltage then shunt current
xcore vin vout vset va_p va_b nb_core pb_core en_h fast_core 0 core
vprobe va_b va_p dc 0 ac 0
iprobe 0 va_b dc 0 ac 0
xcout vout 0 cout

* output capacitor alone, read at 1 MHz in the AC runs
xcmeas cmeas 0 cout
vcmeas cmeas 0 dc 1.2 ac 1
iload vout 0 dc 0.5u

.option method=gear
.control
set num_threads=1

* find VSET for VOUT = 1.20 V at the idle load
let vset_found = -1
dc vset 0.1 1.2 0.005
meas dc vset_found find v(vset_source) when v(vout)=1.2
if vset_found lt 0
  echo "VSET search found no 1.20 V point"
  quit
end
alter vset dc = $&vset_found
echo "vset_v = $&vset_found"
destroy all

* idle point and core supply current
op
set wr_vecnames
set wr_singlescale
wrdata core_op.txt all
let iq_core_ua = 1e6*(-i(vin) - i(vset))
set vg_idle = "$&v(xcore.vg)"
echo "vout_idle_v = $&v(vout)"
echo "vg_idle_v = $vg_idle"
echo "iq_core_ua = $&iq_core_ua"
destroy all

* pass device from a load sweep, VSET held
dc iload 0.5u 11m 50u
let vg_1ma = -1
let vg_10ma = -1
let vout_1ma = -1
let vout_10ma = -1
meas dc vg_1ma find v(xcore.vg) at=1m
meas dc vg_10ma find v(xcore.vg) at=10m
meas dc vout_1ma find v(vout) at=1m
meas dc vout_10ma find v(vout) at=10m
set vg_10ma = "$&vg_10ma"
echo "vg_1ma_v = $&vg_1ma"
echo "vg_10ma_v = $vg_10ma"
echo "vout_1ma_v = $&vout_1ma"
echo "vout_10ma_v = $&vout_10ma"
destroy all

* loop 1 crossover and phase margin at 1 mA and 10 mA
let k = 1
while k le 2
  if k eq 1
    alter iload dc = 1m
  else
    alter iload dc = 10m
  end
  alter vprobe acmag=1
  alter iprobe acmag=0
  ac dec 40 1e4 1e10
  set voltplot = $curplot
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 40 1e4 1e10
  let tv = -{$voltplot}.v(va_p)/{$voltplot}.v(va_b)
  let ti = i(vprobe)/(1-i(vprobe))
  let tt = (tv*ti-1)/(tv+ti+2)
  let tdb = db(tt)
  let tph = 180/pi*cph(tt)
  let fc = 0
  let phc = 0
  meas ac fc when tdb=0 fall=last
  let pm = -180
  if fc gt 0
    meas ac phc find tph at=fc
    let phw = phc - 360*floor((phc + 180)/360)
    let pm = 180 - abs(phw)
  end
  let fcm = fc/1e6
  if k eq 1
    let ccap = abs(imag(i(vcmeas)))/(2*pi*frequency)
    let cout_found = 0
    meas ac cout_found find ccap at=1e6
    let cout_pf = 1e12*cout_found
    echo "cout_pf = $&cout_pf"
    echo "fc_1ma_mhz = $&fcm"
    echo "pm_1ma_deg = $&pm"
  else
    echo "fc_10ma_mhz = $&fcm"
    echo "pm_10ma_deg = $&pm"
  end
  destroy all
  let k = k + 1
end
.endc
.end
