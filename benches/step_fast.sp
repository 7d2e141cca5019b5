* sigrail load step, fast mode, 0 to 10 mA in 10 ns
.include "../spice/sigrail.sp"
.include "fixture.sp"

* supplies ramp from zero, because the operating point of the whole circuit does not converge reliably
vin vin 0 dc {vdd} pwl(0 0 0.5u {vdd})
vao vdd_ao 0 {vdd_ao}
vdrv vdd_drive 0 {vdd_ao}
vrefs vref_source 0 1.2
rref vref_source vref 10k

ven en_drive 0 {vdd_ao}
vmode mode_drive 0 {vdd_ao}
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

* load current: 0.5 uA idle, 10 mA from 10 us, back at 13 us, both edges 10 ns
* The idle current keeps the reference diode conducting, so its gate follows the ramp from the first nanosecond.
* The points after each edge are breakpoints that hold the time step short while VOUT moves.
iramp 0 gate pwl(0 0.5u 10u 0.5u 10.01u 10m 10.02u 10m 10.05u 10m 10.1u 10m 10.2u 10m 10.4u 10m
+ 13u 10m 13.01u 0.5u 13.02u 0.5u 13.05u 0.5u 13.1u 0.5u 13.2u 0.5u 13.4u 0.5u)
xref gate 0 load_reference
xload vout gate 0 load_sink

.save v(vout) @n.xload.xn.nsg13_hv_nmos[ids]
.control
tran 2n 15u uic
let load = @n.xload.xn.nsg13_hv_nmos[ids]

* output before, during and after the step
let vstart = 99
let vquiet = 99
let vlow = -99
let vheld = -99
let vhigh = 99
meas tran vstart avg v(vout) from=9.5u to=10u
meas tran vquiet pp v(vout) from=9u to=10u
meas tran vlow min v(vout) from=10u to=13u
meas tran vheld avg v(vout) from=12.5u to=13u
meas tran vhigh max v(vout) from=13u to=15u

* load current and its 10 to 90% time
let load_idle = 1
let load_on = 0
meas tran load_idle avg load from=9.5u to=10u
meas tran load_on avg load from=12.5u to=13u
let level_10 = 0.1*load_on
let level_90 = 0.9*load_on
let t10 = -1
let t90 = -1
meas tran t10 when load=$&level_10 rise=1 td=9.9u
meas tran t90 when load=$&level_90 rise=1 td=9.9u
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
