* sigrail mode changes under load
.include "../spice/sigrail.sp"
.include "fixture.sp"

* supplies ramp from zero, because the operating point of the whole circuit does not converge reliably
vin vin 0 dc {vdd} pwl(0 0 0.5u {vdd})
vao vdd_ao 0 {vdd_ao}
vdrv vdd_drive 0 {vdd_ao}
vrefs vref_source 0 1.2
rref vref_source vref 10k

* MODE falls at 12 us under 10 mA and rises again at 26 us at no load
ven en_drive 0 {vdd_ao}
vmode mode_drive 0 pwl(0 {vdd_ao} 12u {vdd_ao} 12.001u 0 12.01u 0 12.05u 0 12.2u 0
+ 26u 0 26.001u {vdd_ao} 26.01u {vdd_ao} 26.05u {vdd_ao} 26.2u {vdd_ao})
xen en_drive en vdd_drive 0 logic_driver
xmode mode_drive mode vdd_drive 0 logic_driver

* controller: 16 MHz clock, reset released at 0.1 us
vclock_control clock_control 0 0
a_clock clock_control clk clock_16mhz
.model clock_16mhz d_osc(cntl_array=[0 1] freq_array=[16e6 16e6] duty_cycle=0.5 init_phase=0)
vrst rst_drive 0 pwl(0 0 0.1u 0 0.101u {vdd_ao})
xrst rst_drive rst_n vdd_drive 0 logic_driver

xdut vin vout 0 vref vdd_ao en mode clk rst_n rdy sigrail
crdy rdy 0 10f

* load current: 10 mA from 8 to 20 us (100 ns edges), then 0 to 10 mA in 10 ns at 27 us, 1 us after MODE rises
* The points after each edge are breakpoints that hold the time step short while VOUT moves.
iramp 0 gate pwl(0 0.5u 8u 0.5u 8.1u 10m 20u 10m 20.1u 0.5u
+ 27u 0.5u 27.01u 10m 27.02u 10m 27.05u 10m 27.1u 10m 27.2u 10m 27.4u 10m)
xref gate 0 load_reference
xload vout gate 0 load_sink

.save v(vout) @n.xload.xn.nsg13_hv_nmos[ids]
.control
tran 5n 30u uic
let load = @n.xload.xn.nsg13_hv_nmos[ids]

* MODE falling at 10 mA
let vfast = 99
let vfall_high = 99
let vfall_low = -99
let vfall_tail = 99
meas tran vfast avg v(vout) from=11.5u to=12u
meas tran vfall_high max v(vout) from=12u to=20u
meas tran vfall_low min v(vout) from=12u to=20u
meas tran vfall_tail pp v(vout) from=18u to=20u
let mode_fall_excursion_mv = 1000*max(vfall_high-vfast, vfast-vfall_low)
let mode_fall_ripple_mv = 1000*vfall_tail

* MODE rising, then the step
let vidle = 99
let vrise_high = 99
let vrise_low = -99
let vlow = -99
meas tran vidle avg v(vout) from=25.5u to=26u
meas tran vrise_high max v(vout) from=26u to=27u
meas tran vrise_low min v(vout) from=26u to=27u
meas tran vlow min v(vout) from=27u to=30u
let mode_rise_excursion_mv = 1000*max(vrise_high-vidle, vidle-vrise_low)
let mode_step_undershoot_mv = 1000*(vidle-vlow)

* load current of the step
let load_on = 0
meas tran load_on avg load from=29.5u to=30u
let level_10 = 0.1*load_on
let level_90 = 0.9*load_on
let t10 = -1
let t90 = -1
meas tran t10 when load=$&level_10 rise=1 td=26.9u
meas tran t90 when load=$&level_90 rise=1 td=26.9u
let load_rise_ns = 999
if t10 gt 0 and t90 gt t10 and load_on gt 0
  let load_rise_ns = 1e9*(t90-t10)
end
let load_ma = 1e3*load_on

print vfast mode_fall_excursion_mv mode_fall_ripple_mv
print vidle mode_rise_excursion_mv mode_step_undershoot_mv load_rise_ns load_ma
.endc
.end
