* sigrail quiescent current for the real-number model
.include "../../spice/lvl.sp"
.include "../../spice/bias.sp"
.include "../../spice/pass_fvf.sp"
.include "../../spice/ffvf_buf.sp"
.include "../../spice/rc_net.sp"
.include "../../spice/core.sp"
.include "../../spice/ea1.sp"
.include "../../spice/vset.sp"
.include "../../spice/ea2.sp"
.include "../../spice/cout.sp"

.param vdd=1.8 vdd_ao=1.2 mode_level={vdd_ao} vset_level=0.37
vin vin 0 {vdd}
vao vdd_ao 0 {vdd_ao}
ven en 0 {vdd_ao}
vmode mode 0 {mode_level}
vref vref 0 1.2

* every block of the regulator, with VSET held by a source and the vset block driving a spare node
* The held VSET opens the ea1 loop, which the whole circuit's operating point does not survive.
xlvl_en vin vdd_ao en enr_h enr_hb 0 lvl
xlvl_mode vin vdd_ao mode fastr_h fastr_hb 0 lvl
xbias vin vdd_ao enr_h enr_hb fastr_h fastr_hb en_h en_hb nb_core pb_core nb_ea1 pb_vset nb_ea2 fast_core 0 bias
vset vset 0 {vset_level}
xcore vin vout vset va va nb_core pb_core en_h fast_core 0 core
xea1 vin vb vmir vout eao nb_ea1 0 ea1
xvset vin eao vmir vset_spare pb_vset fastr_h en_hb 0 vset
xea2 vin vref vout vb nb_ea2 en_h en_hb fastr_hb 0 ea2
xcout vout 0 cout

.option method=gear
.control
op
let iq_fast_ua = -1e6*(i(vin) + i(vao))
echo "iq_fast_ua = $&iq_fast_ua"
echo "vout_fast_v = $&v(vout)"

* economy mode by stepping MODE down from the fast point, which a fresh operating point does not reach
* Steps of 10 mV carry the level shifter's latch through its flip, where 50 mV steps lost the operating
* point at ff_hot.
dc vmode $&v(mode) 0 -0.01
let last = length(v(vout)) - 1
let iq_eco_ua = -1e6*(i(vin)[last] + i(vao)[last])
let vout_eco = v(vout)[last]
echo "iq_eco_ua = $&iq_eco_ua"
echo "vout_eco_v = $&vout_eco"
.endc
.end
