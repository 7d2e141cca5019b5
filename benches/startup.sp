* sigrail start-up from enable, fast mode
.include "../spice/sigrail.sp"
.include "fixture.sp"

.param iload=0
* supplies ramp from zero, because the operating point of the whole circuit does not converge reliably
vin vin 0 dc {vdd} pwl(0 0 0.5u {vdd})
vao vdd_ao 0 {vdd_ao}
vdrv vdd_drive 0 {vdd_ao}
vrefs vref_source 0 1.2
rref vref_source vref 10k

* enable at 1 us with the load already on
ven en_drive 0 pwl(0 0 1u 0 1.001u {vdd_ao})
vmode mode_drive 0 {vdd_ao}
xen en_drive en vdd_drive 0 logic_driver
xmode mode_drive mode vdd_drive 0 logic_driver

xdut vin vout 0 vref vdd_ao en mode sigrail
vhalf half_ao 0 {vdd_ao/2}

xref gate 0 load_reference current={iload}
xload vout gate 0 load_sink

.include "lv_stress.inc"
.control
tran 1n 11u uic
let t_enable = 99
let t_low = 99
let t_high = 0
let vpeak_v = 99
let vend_max = 99
let vend_min = -99
let lv_stress_v = 99
meas tran t_enable when v(en)=v(half_ao) rise=1
meas tran t_low when v(vout)=1.176 cross=last
meas tran t_high when v(vout)=1.224 cross=last
meas tran vpeak_v max v(vout) from=1u to=11u
meas tran vend_max max v(vout) from=10u to=11u
meas tran vend_min min v(vout) from=10u to=11u
let settle_us = 1e6*(max(t_low, t_high) - t_enable)
if vend_max gt 1.224 or vend_min lt 1.176
  let settle_us = 99
end
meas tran lv_stress_v max v(lv_stress) from=0 to=11u
print settle_us vpeak_v t_enable lv_stress_v
.endc
.end
