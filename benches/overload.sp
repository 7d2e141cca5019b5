* sigrail overload and output short, fast mode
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

* overload: 15 mA from 8 us (100 ns edge), released at 13 us in 10 ns
* The points after the release are breakpoints that hold the time step short while VOUT moves.
iramp 0 gate pwl(0 0.5u 8u 0.5u 8.1u 15m 13u 15m 13.01u 0.5u 13.02u 0.5u 13.05u 0.5u 13.1u 0.5u 13.2u 0.5u 13.4u 0.5u)
xref gate 0 load_reference
xload vout gate 0 load_sink

* short: 1 Ohm from VOUT to ground from 21 to 26 us, switched in and out over 10 ns
* A conductance ramped by the bench stands in for the switch. A 20,000 um NMOS switch stopped the
* extracted run at its release with "Timestep too small" on its own internal nodes.
vshort short_conductance 0 pwl(0 0 21u 0 21.01u 1 26u 1 26.01u 0 26.02u 0 26.05u 0 26.1u 0 26.2u 0 26.4u 0)
bshort vout 0 i=v(vout)*v(short_conductance)

.include "lv_stress.inc"
.save v(vout) v(lv_stress) v(short_conductance) @n.xload.xn.nsg13_hv_nmos[ids]
.control
tran 5n 34u uic
let load = @n.xload.xn.nsg13_hv_nmos[ids]
let short = v(vout)*v(short_conductance)

* overload and its release
let vstart = 99
let overload = 0
let vpeak_overload_v = 99
meas tran vstart avg v(vout) from=7.5u to=8u
meas tran overload avg load from=12.5u to=13u
meas tran vpeak_overload_v max v(vout) from=13u to=21u

* short and its release, after the output capacitor has discharged
let short_peak = 1
let short_end = 1
let vpeak_short_v = 99
meas tran short_peak max short from=21.5u to=26u
meas tran short_end avg short from=25.5u to=26u
meas tran vpeak_short_v max v(vout) from=26u to=34u

let lv_stress_v = 99
meas tran lv_stress_v max v(lv_stress) from=0 to=34u

let overload_ma = 1e3*overload
let short_ma = 1e3*short_peak
let short_end_ma = 1e3*short_end
print vstart overload_ma vpeak_overload_v
print short_ma short_end_ma vpeak_short_v lv_stress_v
.endc
.end
