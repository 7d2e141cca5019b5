* sigrail core VG slew for the real-number model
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

* VSET held through 1 kOhm at the level found by the core figures deck
.param vset_level=0.372
vset vset_source 0 {vset_level}
rset vset_source vset 1k

* loop 1 closed through the probe of the core figures deck, so that both decks have the same nodes
xcore vin vout vset va_p va_b nb_core pb_core en_h fast_core 0 core
vprobe va_b va_p dc 0
iprobe 0 va_b dc 0
xcout vout 0 cout
iload vout 0 dc 0.5u

* VOUT moved through 10 uF, falling 300 mV at the given rate
* The coupling leaves the DC point to the loop, which a source on VOUT would rail.
.param rate=20e6
cforce vout force 10u
vforce force 0 dc 0 pwl(0 0 20n 0 {20n+0.3/rate} -0.3 40n -0.3)

.option method=gear
.control

* VOUT and VG at two fall rates, written for the model bench
let k = 1
while k le 2
  if k eq 1
    alterparam rate = 20e6
  else
    alterparam rate = 40e6
  end
  reset
  tran 0.05n 40n 0 0.05n
  set wr_vecnames
  set wr_singlescale
  if k eq 1
    wrdata slew_20.txt v(vout) v(xcore.vg)
  else
    wrdata slew_40.txt v(vout) v(xcore.vg)
  end
  destroy all
  let k = k + 1
end
.endc
.end
