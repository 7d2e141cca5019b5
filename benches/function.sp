* sigrail function from enable, fast mode, loads 0, 1 and 10 mA
.include "../spice/sigrail.sp"
.include "fixture.sp"

* supplies ramp from zero, because the operating point of the whole circuit does not converge reliably
vin vin 0 dc {vdd} pwl(0 0 0.5u {vdd})
vao vdd_ao 0 {vdd_ao}
vdrv vdd_drive 0 {vdd_ao}
vrefs vref_source 0 1.2
rref vref_source vref 10k

* enable at 1 us, fast mode throughout
ven en_drive 0 pwl(0 0 1u 0 1.001u {vdd_ao})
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

* load: 1 mA from 15 us, 10 mA from 25 us, 100 ns edges
iramp 0 gate pwl(0 0 15u 0 15.1u 1m 25u 1m 25.1u 10m)
xref gate 0 load_reference
xload vout gate 0 load_sink

.save v(vout) v(en) v(rdy) i(vin)
.control
tran 5n 35u uic
let vmax0 = 99
let vmin0 = -99
let vmax1 = 99
let vmin1 = -99
let vmax10 = 99
let vmin10 = -99
meas tran vmax0 max v(vout) from=12u to=15u
meas tran vmin0 min v(vout) from=12u to=15u
meas tran vmax1 max v(vout) from=22u to=25u
meas tran vmin1 min v(vout) from=22u to=25u
meas tran vmax10 max v(vout) from=32u to=35u
meas tran vmin10 min v(vout) from=32u to=35u
let err0 = 1000*max(abs(vmax0-1.2), abs(vmin0-1.2))
let err1 = 1000*max(abs(vmax1-1.2), abs(vmin1-1.2))
let err10 = 1000*max(abs(vmax10-1.2), abs(vmin10-1.2))
let vout_err_mv = max(max(err0, err1), err10)
print err0 err1 err10 vout_err_mv

* RDY after EN, and VOUT as it rises
let t_rdy = 0
let vout_at_rdy = 0
meas tran t_rdy when v(rdy)=0.6 rise=1
meas tran vout_at_rdy find v(vout) when v(rdy)=0.6 rise=1
let rdy_us = (t_rdy - 1u)*1e6
let rdy_error_mv = 1000*abs(vout_at_rdy - 1.2)
print rdy_us rdy_error_mv
.endc
.end
