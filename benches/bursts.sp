* sigrail repeated 10 mA bursts, fast mode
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

* load current: six bursts of 10 mA, 2 us long, with gaps of 2, 1, 0.5, 0.2 and 0.1 us, 10 ns edges
* Bursts start at 10, 14, 17, 19.5, 21.7 and 23.8 us. The points after each edge are breakpoints
* that hold the time step short while VOUT moves.
iramp 0 gate pwl(0u 0.5u 10u 0.5u 10.01u 10m 10.02u 10m 10.05u 10m 10.1u 10m 10.2u 10m 10.4u 10m 12u 10m
+ 12.01u 0.5u 12.02u 0.5u 12.05u 0.5u 12.1u 0.5u 12.2u 0.5u 12.4u 0.5u 14u 0.5u 14.01u 10m 14.02u 10m
+ 14.05u 10m 14.1u 10m 14.2u 10m 14.4u 10m 16u 10m 16.01u 0.5u 16.02u 0.5u 16.05u 0.5u 16.1u 0.5u 16.2u 0.5u
+ 16.4u 0.5u 17u 0.5u 17.01u 10m 17.02u 10m 17.05u 10m 17.1u 10m 17.2u 10m 17.4u 10m 19u 10m 19.01u 0.5u
+ 19.02u 0.5u 19.05u 0.5u 19.1u 0.5u 19.2u 0.5u 19.4u 0.5u 19.5u 0.5u 19.51u 10m 19.52u 10m 19.55u 10m
+ 19.6u 10m 19.7u 10m 19.9u 10m 21.5u 10m 21.51u 0.5u 21.52u 0.5u 21.55u 0.5u 21.6u 0.5u 21.7u 0.5u 21.71u 10m
+ 21.72u 10m 21.75u 10m 21.8u 10m 21.9u 10m 22.1u 10m 23.7u 10m 23.71u 0.5u 23.72u 0.5u 23.75u 0.5u 23.8u 0.5u
+ 23.81u 10m 23.82u 10m 23.85u 10m 23.9u 10m 24u 10m 24.2u 10m 25.8u 10m 25.81u 0.5u 25.82u 0.5u 25.85u 0.5u
+ 25.9u 0.5u 26u 0.5u 26.2u 0.5u)
xref gate 0 load_reference
xload vout gate 0 load_sink

.save v(vout)
.control
tran 2n 27u uic

* settled output before the first burst
let vstart = 99
let vquiet = 99
meas tran vstart avg v(vout) from=9.5u to=10u
meas tran vquiet pp v(vout) from=9u to=10u

* lowest output in each burst, against the settled output
let vlow1 = -99
let vlow2 = -99
let vlow3 = -99
let vlow4 = -99
let vlow5 = -99
let vlow6 = -99
meas tran vlow1 min v(vout) from=10u to=12u
meas tran vlow2 min v(vout) from=14u to=16u
meas tran vlow3 min v(vout) from=17u to=19u
meas tran vlow4 min v(vout) from=19.5u to=21.5u
meas tran vlow5 min v(vout) from=21.7u to=23.7u
meas tran vlow6 min v(vout) from=23.8u to=25.8u
let burst1_mv = 1000*(vstart-vlow1)
let burst2_mv = 1000*(vstart-vlow2)
let burst3_mv = 1000*(vstart-vlow3)
let burst4_mv = 1000*(vstart-vlow4)
let burst5_mv = 1000*(vstart-vlow5)
let burst6_mv = 1000*(vstart-vlow6)
let burst_undershoot_mv = max(max(max(burst1_mv, burst2_mv), max(burst3_mv, burst4_mv)), max(burst5_mv, burst6_mv))

let settle_drift_mv = 1000*vquiet
print vstart settle_drift_mv
print burst1_mv burst2_mv burst3_mv burst4_mv burst5_mv burst6_mv burst_undershoot_mv
.endc
.end
