* sigrail load step, economy mode, 0 to 1 mA in 100 ns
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

* controller: 16 MHz clock, reset released at 0.1 us
vclock_control clock_control 0 0
a_clock clock_control clk clock_16mhz
.model clock_16mhz d_osc(cntl_array=[0 1] freq_array=[16e6 16e6] duty_cycle=0.5 init_phase=0)
vrst rst_drive 0 pwl(0 0 0.1u 0 0.101u {vdd_ao})
xrst rst_drive rst_n vdd_drive 0 logic_driver

xdut vin vout 0 vref vdd_ao en mode clk rst_n rdy sigrail
crdy rdy 0 10f

* load current: 0.5 uA idle, 1 mA from 12 us, back at 22 us, both edges 100 ns
* The idle current keeps the reference diode conducting, so its gate follows the ramp from the first nanosecond.
* The points after each edge are breakpoints that hold the time step short while VOUT moves.
iramp 0 gate pwl(0 0.5u 12u 0.5u 12.1u 1m 12.2u 1m 12.5u 1m 13u 1m 14u 1m
+ 22u 1m 22.1u 0.5u 22.2u 0.5u 22.5u 0.5u 23u 0.5u 24u 0.5u)
xref gate 0 load_reference
xload vout gate 0 load_sink

.save v(vout) @n.xload.xn.nsg13_hv_nmos[ids]
.control
tran 5n 30u uic
let load = @n.xload.xn.nsg13_hv_nmos[ids]

* output before, during and after the step
let vstart = 99
let vquiet = 99
let vlow = -99
let vheld = -99
let vhigh = 99
meas tran vstart avg v(vout) from=11u to=12u
meas tran vquiet pp v(vout) from=11u to=12u
meas tran vlow min v(vout) from=12u to=22u
meas tran vheld avg v(vout) from=21u to=22u
meas tran vhigh max v(vout) from=22u to=30u

* load current and its 10 to 90% time
let load_idle = 1
let load_on = 0
meas tran load_idle avg load from=11u to=12u
meas tran load_on avg load from=21u to=22u
let level_10 = 0.1*load_on
let level_90 = 0.9*load_on
let t10 = -1
let t90 = -1
meas tran t10 when load=$&level_10 rise=1 td=11.9u
meas tran t90 when load=$&level_90 rise=1 td=11.9u
let load_rise_ns = 999
if t10 gt 0 and t90 gt t10 and load_on gt 0
  let load_rise_ns = 1e9*(t90-t10)
end

let settle_drift_mv = 1000*vquiet
let undershoot_mv = 1000*(vstart-vlow)
let overshoot_mv = 1000*(vhigh-vheld)
let held_drop_mv = 1000*(vstart-vheld)
let load_idle_ua = 1e6*load_idle
let load_ma = 1e3*load_on
print vstart settle_drift_mv undershoot_mv overshoot_mv held_drop_mv
print load_rise_ns load_idle_ua load_ma
.endc
.end
