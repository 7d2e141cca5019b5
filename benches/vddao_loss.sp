* sigrail VDD_AO lost under load, fast mode
.include "../spice/sigrail.sp"
.include "fixture.sp"

* supplies ramp from zero, because the operating point of the whole circuit does not converge reliably
vin vin 0 dc {vdd} pwl(0 0 0.5u {vdd})
vao vdd_ao 0 pwl(0 {vdd_ao} 8u {vdd_ao} 9u 0)
vdrv vdd_drive 0 pwl(0 {vdd_ao} 8u {vdd_ao} 9u 0)
vrefs vref_source 0 1.2
rref vref_source vref 10k

* EN and MODE stay at the VDD_AO level, so they fall with it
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

* 10 mA until 12 us, then no load
iramp 0 gate pwl(0 10m 12u 10m 12.1u 0)
xref gate 0 load_reference
xload vout gate 0 load_sink

.save v(vout) v(xdut.xanalog.xcore.vg) v(xdut.xanalog.en_h) v(vin) i(vin)
.control
tran 2n 20u uic
let vout_before = 99
let vpeak_after_loss_v = 99
let vg_end = -99
let en_h_end = 99
let vin_end = 0
meas tran vout_before avg v(vout) from=7u to=8u
meas tran vpeak_after_loss_v max v(vout) from=9u to=20u
meas tran vg_end avg v(xdut.xanalog.xcore.vg) from=19u to=20u
meas tran en_h_end avg v(xdut.xanalog.en_h) from=19u to=20u
meas tran vin_end avg v(vin) from=19u to=20u
let vg_gap_v = vin_end - vg_end
print vout_before vpeak_after_loss_v vg_gap_v en_h_end
.endc
.end
