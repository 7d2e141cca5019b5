* sigrail drawn core, fast load step, 0 to 10 mA in 10 ns
.include "../spice/lvl.sp"
.include "../spice/bias.sp"
.include "../spice/cout.sp"
.include "fixture.sp"

vin vin 0 {vdd}
vao vdd_ao 0 {vdd_ao}
ven en 0 {vdd_ao}
vmode mode 0 {vdd_ao}

* fast-mode bias from the regulator's own bias block
xlvl_en vin vdd_ao en enr_h enr_hb 0 lvl
xlvl_mode vin vdd_ao mode fastr_h fastr_hb 0 lvl
xbias vin vdd_ao enr_h enr_hb fastr_h fastr_hb en_h en_hb nb_core pb_core nb_ea1 pb_vset nb_ea2 fast_core 0 bias

* VSET held through 1 kOhm, at the level found below
vset vset_source 0 0.6
rset vset_source vset 1k

xcore vin vout vset va va nb_core pb_core en_h fast_core 0 core
xcout vout 0 cout

* load current: 0.5 uA idle, 10 mA from 300 ns, linear 10 ns edge
* The points after the edge are breakpoints that hold the time step short while VOUT moves.
iramp 0 gate pwl(0 0.5u 300n 0.5u 310n 10m 311n 10m 315n 10m 320n 10m 330n 10m 350n 10m 400n 10m)
xref gate 0 load_reference
xload vout gate 0 load_sink

.save v(vout) v(vset) v(vset_source) @n.xload.xn.nsg13_hv_nmos[ids]
.control
* find VSET for VOUT = 1.20 V at the idle load
let vset_found = -1
dc vset 0.1 1.2 0.005
meas dc vset_found find v(vset_source) when v(vout)=1.2
if vset_found lt 0
  echo "VSET search found no 1.20 V point"
  let undershoot_mv = 9999
  print undershoot_mv
  quit
end
alter vset dc = $&vset_found
echo "VSET held at $&vset_found V"

* step and measure
tran 0.05n 700n
let load = @n.xload.xn.nsg13_hv_nmos[ids]
let vstart = 99
let vlow = -99
let load_on = 0
meas tran vstart avg v(vout) from=250n to=300n
meas tran vlow min v(vout) from=300n to=700n
meas tran load_on avg load from=650n to=700n

* load current's 10 to 90% time
let level_10 = 0.1*load_on
let level_90 = 0.9*load_on
let t10 = -1
let t90 = -1
meas tran t10 when load=$&level_10 rise=1 td=290n
meas tran t90 when load=$&level_90 rise=1 td=290n
let load_rise_ns = 999
if t10 gt 0 and t90 gt t10
  let load_rise_ns = 1e9*(t90-t10)
end

let undershoot_mv = 1000*(vstart-vlow)
let load_ma = 1e3*load_on
print vset_found vstart undershoot_mv load_ma load_rise_ns
.endc
.end
