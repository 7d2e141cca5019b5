* sigrail quiescent current at zero load, fast then economy mode
.include "../spice/sigrail.sp"
.include "fixture.sp"

* supplies ramp from zero, because the operating point of the whole circuit does not converge reliably
vin vin 0 dc {vdd} pwl(0 0 0.5u {vdd})
vao vdd_ao 0 {vdd_ao}
vdrv vdd_drive 0 {vdd_ao}
vrefs vref_source 0 1.2
rref vref_source vref 10k

* enable at 0.5 us, economy mode from 15 us
ven en_drive 0 pwl(0 0 0.5u 0 0.501u {vdd_ao})
vmode mode_drive 0 pwl(0 {vdd_ao} 15u {vdd_ao} 15.001u 0)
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

.save v(vout) i(vin) i(vao)
.control
tran 5n 35u uic
let supply = -(i(vin)+i(vao))
let iq_fast = 1
let iq_eco = 1
let vout_fast = 99
let vout_eco = 99
meas tran iq_fast avg supply from=10u to=15u
meas tran iq_eco avg supply from=30u to=35u
meas tran vout_fast avg v(vout) from=10u to=15u
meas tran vout_eco avg v(vout) from=30u to=35u
let iq_fast_ua = 1e6*iq_fast
let iq_eco_ua = 1e6*iq_eco
print iq_fast_ua iq_eco_ua vout_fast vout_eco
.endc
.end
