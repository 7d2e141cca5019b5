* sigrail DC regulation, both modes, every load
.include "../spice/sigrail.sp"
.include "fixture.sp"

* supplies ramp from zero, because the operating point of the whole circuit does not converge reliably
vin vin 0 dc {vdd} pwl(0 0 0.5u {vdd})
vao vdd_ao 0 {vdd_ao}
vdrv vdd_drive 0 {vdd_ao}
vrefs vref_source 0 1.2
rref vref_source vref 10k

* fast mode until 28 us, then economy mode
ven en_drive 0 {vdd_ao}
vmode mode_drive 0 pwl(0 {vdd_ao} 28u {vdd_ao} 28.01u 0)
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

* load plateaus: 0, 1 and 10 mA in fast mode, then 0 and 1 mA in economy mode, 100 ns edges
iramp 0 gate pwl(0 0 12u 0 12.1u 1m 20u 1m 20.1u 10m 28u 10m 28.1u 0 40u 0 40.1u 1m)
xref gate 0 load_reference
xload vout gate 0 load_sink

* Only nets are probed, because the drawn core's devices are renumbered in its extracted netlist.
.save v(vout) v(xdut.xanalog.xcore.vg) v(xdut.xanalog.va) v(xdut.xanalog.xcore.vd)
.control
* Steps of up to 25 ns on the plateaus: the figures are 2 to 3 us averages, and the same samples read
* within 0.4 mV of a run held to 5 ns steps, at a third of the time.
tran 5n 50u 0 25n uic

* fast 0
let vout_fast_0 = 99
meas tran vout_fast_0 avg v(vout) from=10u to=12u
let vg_fast_0 = 99
meas tran vg_fast_0 avg v(xdut.xanalog.xcore.vg) from=10u to=12u
let va_fast_0 = 99
meas tran va_fast_0 avg v(xdut.xanalog.va) from=10u to=12u
let vd_fast_0 = 99
meas tran vd_fast_0 avg v(xdut.xanalog.xcore.vd) from=10u to=12u

* fast 1m
let vout_fast_1m = 99
meas tran vout_fast_1m avg v(vout) from=18u to=20u
let vg_fast_1m = 99
meas tran vg_fast_1m avg v(xdut.xanalog.xcore.vg) from=18u to=20u
let va_fast_1m = 99
meas tran va_fast_1m avg v(xdut.xanalog.va) from=18u to=20u
let vd_fast_1m = 99
meas tran vd_fast_1m avg v(xdut.xanalog.xcore.vd) from=18u to=20u

* fast 10m
let vout_fast_10m = 99
meas tran vout_fast_10m avg v(vout) from=26u to=28u
let vg_fast_10m = 99
meas tran vg_fast_10m avg v(xdut.xanalog.xcore.vg) from=26u to=28u
let va_fast_10m = 99
meas tran va_fast_10m avg v(xdut.xanalog.va) from=26u to=28u
let vd_fast_10m = 99
meas tran vd_fast_10m avg v(xdut.xanalog.xcore.vd) from=26u to=28u

* eco 0
let vout_eco_0 = 99
meas tran vout_eco_0 avg v(vout) from=37u to=40u
let vg_eco_0 = 99
meas tran vg_eco_0 avg v(xdut.xanalog.xcore.vg) from=37u to=40u
let va_eco_0 = 99
meas tran va_eco_0 avg v(xdut.xanalog.va) from=37u to=40u
let vd_eco_0 = 99
meas tran vd_eco_0 avg v(xdut.xanalog.xcore.vd) from=37u to=40u

* eco 1m
let vout_eco_1m = 99
meas tran vout_eco_1m avg v(vout) from=47u to=50u
let vg_eco_1m = 99
meas tran vg_eco_1m avg v(xdut.xanalog.xcore.vg) from=47u to=50u
let va_eco_1m = 99
meas tran va_eco_1m avg v(xdut.xanalog.va) from=47u to=50u
let vd_eco_1m = 99
meas tran vd_eco_1m avg v(xdut.xanalog.xcore.vd) from=47u to=50u

* figures
let vout_err_mv = 1000*max(max(max(max(abs(vout_fast_0-1.2), abs(vout_fast_1m-1.2)), abs(vout_fast_10m-1.2)), abs(vout_eco_0-1.2)), abs(vout_eco_1m-1.2))
let loadreg_mv_per_ma = 1000*abs(vout_fast_0 - vout_fast_10m)/10
print vout_fast_0 vout_fast_1m vout_fast_10m vout_eco_0 vout_eco_1m
print vg_fast_0 vg_fast_1m vg_fast_10m vg_eco_0 vg_eco_1m
print va_fast_0 va_fast_1m va_fast_10m va_eco_0 va_eco_1m
print vd_fast_0 vd_fast_1m vd_fast_10m vd_eco_0 vd_eco_1m
print vout_err_mv loadreg_mv_per_ma
.endc
.end
