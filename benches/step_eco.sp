* sigrail load step, economy mode, 0 to 1 mA with a 100 ns edge
.include "../spice/sigrail.sp"
.include "fixture.sp"

* supplies ramp from zero, because the operating point of the whole circuit does not converge reliably
vin vin 0 dc {vdd} pwl(0 0 0.5u {vdd})
vao vdd_ao 0 {vdd_ao}
vdrv vdd_drive 0 {vdd_ao}
vrefs vref_source 0 1.2
rref vref_source vref 10k

ven en_drive 0 {vdd_ao}
vmode mode_drive 0 0
xen en_drive en vdd_drive 0 logic_driver
xmode mode_drive mode vdd_drive 0 logic_driver

xdut vin vout 0 vref vdd_ao en mode sigrail

* gate swings from the 1 uA level to the 1 mA level in 100 ns, at 10 us, and back at 20 us
xrefoff gate_off 0 load_reference current=1u
xrefon gate_on 0 load_reference current=1m
bgate gate 0 v = v(gate_off) + (v(gate_on)-v(gate_off))*min(max((time-10u)/100n,0),1)*(1-min(max((time-20u)/100n,0),1))
xload vout gate 0 load_sink

.save v(vout) v(gate)
.control
tran 0.5n 30u uic
let vstart = 99
let vlow = 99
let vheld = -99
let vhigh = -99
meas tran vstart avg v(vout) from=9u to=10u
meas tran vlow min v(vout) from=10u to=14u
meas tran vheld avg v(vout) from=19u to=20u
meas tran vhigh max v(vout) from=20u to=30u
let undershoot_mv = 1000*(vstart-vlow)
let overshoot_mv = 1000*(vhigh-vheld)
let held_drop_mv = 1000*(vstart-vheld)
print vstart undershoot_mv overshoot_mv held_drop_mv
.endc
.end
