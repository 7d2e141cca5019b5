* sigrail supply ramps with VDD_AO absent and with EN low
.include "../spice/sigrail.sp"
.include "fixture.sp"

* Three regulators share the run, each started from zero (never from an operating point) with EN low.
* xrise and xslow see VIN ramp in 1 us and in 15 us with VDD_AO at 0, and xao sees VDD_AO ramp
* from 2 to 12 us at VIN 1.98 V. Each controller's clock is stopped, and its reset follows VDD_AO.
vrefs vref_source 0 1.2
rref_rise vref_source vref_rise 10k
rref_slow vref_source vref_slow 10k
rref_ao vref_source vref_ao 10k

* VIN ramp, VDD_AO at 0
vin_rise vin_rise 0 pwl(0 0 1u {vdd})
vao_rise vdd_ao_rise 0 0
xen_rise vdd_ao_rise en_rise vdd_ao_rise 0 logic_driver
xmode_rise vdd_ao_rise mode_rise vdd_ao_rise 0 logic_driver
xrst_rise vdd_ao_rise rst_n_rise vdd_ao_rise 0 logic_driver
a_clock_rise clk_rise clock_stopped
xrise vin_rise vout_rise 0 vref_rise vdd_ao_rise en_rise mode_rise clk_rise rst_n_rise rdy_rise sigrail
crdy_rise rdy_rise 0 10f

* slow VIN ramp, VDD_AO at 0
vin_slow vin_slow 0 pwl(0 0 15u {vdd})
vao_slow vdd_ao_slow 0 0
xen_slow vdd_ao_slow en_slow vdd_ao_slow 0 logic_driver
xmode_slow vdd_ao_slow mode_slow vdd_ao_slow 0 logic_driver
xrst_slow vdd_ao_slow rst_n_slow vdd_ao_slow 0 logic_driver
a_clock_slow clk_slow clock_stopped
xslow vin_slow vout_slow 0 vref_slow vdd_ao_slow en_slow mode_slow clk_slow rst_n_slow rdy_slow sigrail
crdy_slow rdy_slow 0 10f

* VDD_AO ramp at VIN 1.98 V, MODE following VDD_AO
vin_ao vin_ao 0 pwl(0 0 1u 1.98)
vao_ao vdd_ao_ao 0 pwl(0 0 2u 0 12u {vdd_ao})
ven_ao en_drive_ao 0 0
xen_ao en_drive_ao en_ao vdd_ao_ao 0 logic_driver
xmode_ao vdd_ao_ao mode_ao vdd_ao_ao 0 logic_driver
xrst_ao vdd_ao_ao rst_n_ao vdd_ao_ao 0 logic_driver
a_clock_ao clk_ao clock_stopped
xao vin_ao vout_ao 0 vref_ao vdd_ao_ao en_ao mode_ao clk_ao rst_n_ao rdy_ao sigrail
crdy_ao rdy_ao 0 10f

.model clock_stopped d_pulldown

.save v(vin_rise) v(vin_slow) v(vin_ao) v(vout_rise) v(vout_slow) v(vout_ao) i(vin_rise) i(vin_slow) i(vin_ao)
+ v(xrise.xanalog.en_h) v(xrise.xanalog.en_hb) v(xslow.xanalog.en_h) v(xslow.xanalog.en_hb) v(xao.xanalog.en_h) v(xao.xanalog.en_hb)
.control
tran 5n 20u uic

* highest VOUT of any
let vout_rise_max = 99
let vout_slow_max = 99
let vout_ao_max = 99
meas tran vout_rise_max max v(vout_rise) from=0 to=20u
meas tran vout_slow_max max v(vout_slow) from=0 to=20u
meas tran vout_ao_max max v(vout_ao) from=0 to=20u
let vout_max_v = max(max(vout_rise_max, vout_slow_max), vout_ao_max)

* enables: EN_H low and EN_HB high once VIN is above 1.5 V
let rise_fault = ((v(xrise.xanalog.en_h) gt 0.5*v(vin_rise)) or (v(xrise.xanalog.en_hb) lt 0.5*v(vin_rise))) and (v(vin_rise) ge 1.5)
let slow_fault = ((v(xslow.xanalog.en_h) gt 0.5*v(vin_slow)) or (v(xslow.xanalog.en_hb) lt 0.5*v(vin_slow))) and (v(vin_slow) ge 1.5)
let ao_fault = ((v(xao.xanalog.en_h) gt 0.5*v(vin_ao)) or (v(xao.xanalog.en_hb) lt 0.5*v(vin_ao))) and (v(vin_ao) ge 1.5)
let rise_faults = 1
let slow_faults = 1
let ao_faults = 1
meas tran rise_faults max rise_fault from=0 to=20u
meas tran slow_faults max slow_fault from=0 to=20u
meas tran ao_faults max ao_fault from=0 to=20u
let enable_faults = max(max(rise_faults, slow_faults), ao_faults)
let en_h_rise_max = 99
let en_h_slow_max = 99
let en_h_ao_max = 99
meas tran en_h_rise_max max v(xrise.xanalog.en_h) from=0 to=20u
meas tran en_h_slow_max max v(xslow.xanalog.en_h) from=0 to=20u
meas tran en_h_ao_max max v(xao.xanalog.en_h) from=0 to=20u
let en_h_max_v = max(max(en_h_rise_max, en_h_slow_max), en_h_ao_max)

* VIN current: the worst 1 us average once VIN is up, from 2 us on, and from 16 us on for the slow ramp
* The slow ramp charges the VIN node, so its current is taken after the ramp. A failed measure leaves -1 A,
* which reads as 1 A drawn.
let ivin_rise_ua = 0
let ivin_ao_ua = 0
let window = 2u
while window lt 19.5u
  let stop = window + 1u
  let rise_average = -1
  let ao_average = -1
  meas tran rise_average avg i(vin_rise) from=$&window to=$&stop
  meas tran ao_average avg i(vin_ao) from=$&window to=$&stop
  let ivin_rise_ua = max(ivin_rise_ua, -1e6*rise_average)
  let ivin_ao_ua = max(ivin_ao_ua, -1e6*ao_average)
  let window = stop
end
let ivin_slow_ua = 0
let window = 16u
while window lt 19.5u
  let stop = window + 1u
  let slow_average = -1
  meas tran slow_average avg i(vin_slow) from=$&window to=$&stop
  let ivin_slow_ua = max(ivin_slow_ua, -1e6*slow_average)
  let window = stop
end
let ivin_ua = max(max(ivin_rise_ua, ivin_slow_ua), ivin_ao_ua)

print vout_rise_max vout_slow_max vout_ao_max vout_max_v
print rise_faults slow_faults ao_faults enable_faults en_h_max_v
print ivin_rise_ua ivin_slow_ua ivin_ao_ua ivin_ua
.endc
.end
