* sigrail load step, economy mode, 0 to 1 mA in 100 ns, from reset in economy mode or after MODE falls
.include "../spice/sigrail.sp"
.include "fixture.sp"

* supplies ramp from zero, because the operating point of the whole circuit does not converge reliably
vin vin 0 dc {vdd} pwl(0 0 0.5u {vdd})
vao vdd_ao 0 {vdd_ao}
vdrv vdd_drive 0 {vdd_ao}
vrefs vref_source 0 1.2
rref vref_source vref 10k

* entry = 0: economy mode from reset, the step at 12 us.
* entry > 0: fast mode from reset, settled at no load when MODE falls at 8 us, the step entry later.
.param entry=0
.param tfall=8u
.param tstep={entry > 0 ? tfall + entry : 12u}
.csparam tfall={tfall}
.csparam tstep={tstep}

ven en_drive 0 {vdd_ao}
vmode mode_drive 0 pwl(0 {vdd_ao*(entry > 0)} {tfall} {vdd_ao*(entry > 0)} {tfall+1n} 0)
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

* load current: 0.5 uA idle, 1 mA from tstep, back 10 us later, both edges 100 ns
* The idle current keeps the reference diode conducting, so its gate follows the ramp from the first nanosecond.
* The points after each edge are breakpoints that hold the time step short while VOUT moves.
iramp 0 gate pwl(0 0.5u {tstep} 0.5u {tstep+0.1u} 1m {tstep+0.2u} 1m {tstep+0.5u} 1m {tstep+1u} 1m {tstep+2u} 1m
+ {tstep+10u} 1m {tstep+10.1u} 0.5u {tstep+10.2u} 0.5u {tstep+10.5u} 0.5u {tstep+11u} 0.5u {tstep+12u} 0.5u)
xref gate 0 load_reference
xload vout gate 0 load_sink

.save v(vout) @n.xload.xn.nsg13_hv_nmos[ids]
.control
let t_stop = tstep + 18u
tran 5n $&t_stop uic
let load = @n.xload.xn.nsg13_hv_nmos[ids]
let t_before = tstep - 1u
let t_on = tstep + 10u
let t_off_end = t_on - 1u

* output before, during and after the step
let vstart = 99
let vquiet = 99
let vlow = -99
let vheld = -99
let vhigh = 99
meas tran vstart avg v(vout) from=$&t_before to=$&tstep
meas tran vquiet pp v(vout) from=$&t_before to=$&tstep
meas tran vlow min v(vout) from=$&tstep to=$&t_on
meas tran vheld avg v(vout) from=$&t_off_end to=$&t_on
meas tran vhigh max v(vout) from=$&t_on to=$&t_stop

* lowest and highest VOUT between MODE falling and the step (from 8 us with economy mode from reset)
let vmode_low = -99
let vmode_high = 99
meas tran vmode_low min v(vout) from=$&tfall to=$&tstep
meas tran vmode_high max v(vout) from=$&tfall to=$&tstep

* load current and its 10 to 90% time
let load_idle = 1
let load_on = 0
meas tran load_idle avg load from=$&t_before to=$&tstep
meas tran load_on avg load from=$&t_off_end to=$&t_on
let level_10 = 0.1*load_on
let level_90 = 0.9*load_on
let t10 = -1
let t90 = -1
let t_edge = tstep - 0.1u
meas tran t10 when load=$&level_10 rise=1 td=$&t_edge
meas tran t90 when load=$&level_90 rise=1 td=$&t_edge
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
print vstart settle_drift_mv undershoot_mv overshoot_mv held_drop_mv vmode_low vmode_high
print load_rise_ns load_idle_ua load_ma
.endc
.end
