* sigrail start-up from enable, fast mode
.include "../spice/sigrail.sp"
.include "fixture.sp"

* asleep=0: EN rises 0.5 us after a supply ramp from zero, because the operating point of the whole
* circuit does not converge reliably while enabled.
* asleep=1: the run starts from the operating point with EN low and the supplies up, the state that a
* long disable leaves, in which every node that floats has leaked to its DC level.
* en_delay: time from the end of the supply ramp to EN rising. Some tens of microseconds let the
* nodes that float while disabled drift part of the way to their DC levels.
* t_ramp: the supply ramp's length.
* ao_ramp=1: VDD_AO, and the drivers of EN, MODE and RST_N with it, ramp from zero together with VIN,
* VIN through 0.2 Ohm and VDD_AO through 10 Ohm as from a board's supplies, and RST_N is released
* 0.5 us before EN. ao_ramp=0: VDD_AO is up from the start, as after a supply that stays on.
* sink=0: the load is the mirrored sink, whose gate follows a reference diode. sink=1: a sink whose
* gate is held through 50 Ohm at the DC voltage that draws iload at 1.20 V, so its current follows
* VOUT as a fixed-bias load's does.
.param iload=0 asleep=0 en_delay=0.5u t_ramp=0.5u ao_ramp=0 sink=0
.csparam asleep={asleep}
.csparam en_delay={en_delay}
.csparam ao_ramp={ao_ramp}
.csparam sink={sink}
.param t_en={t_ramp + en_delay}
.param t_rst={ao_ramp > 0.5 ? t_en - 0.5u : 0.1u}
.csparam t_en={t_en}
.if (ao_ramp > 0.5)
vin vin_source 0 pwl(0 0 {t_ramp} {vdd})
rvin vin_source vin 0.2
vao vdd_ao_source 0 pwl(0 0 {t_ramp} {vdd_ao})
rao vdd_ao_source vdd_ao 10
vdrv vdd_drive 0 pwl(0 0 {t_ramp} {vdd_ao})
.else
vin vin 0 dc {vdd} pwl(0 {asleep*vdd} {t_ramp} {vdd})
vao vdd_ao 0 {vdd_ao}
vdrv vdd_drive 0 {vdd_ao}
.endif
vrefs vref_source 0 1.2
rref vref_source vref 10k

* enable with the load already on
ven en_drive 0 pwl(0 0 {t_en} 0 {t_en+1n} {vdd_ao})
vmode mode_drive 0 {vdd_ao}
xen en_drive en vdd_drive 0 logic_driver
xmode mode_drive mode vdd_drive 0 logic_driver

* controller: 16 MHz clock from the start, reset released at t_rst
vclock_control clock_control 0 0
a_clock clock_control clk clock_16mhz
.model clock_16mhz d_osc(cntl_array=[0 1] freq_array=[16e6 16e6] duty_cycle=0.5 init_phase=0)
vrst rst_drive 0 pwl(0 0 {t_rst} 0 {t_rst+1n} {vdd_ao})
xrst rst_drive rst_n vdd_drive 0 logic_driver

xdut vin vout 0 vref vdd_ao en mode clk rst_n rdy sigrail
crdy rdy 0 10f
vhalf half_ao 0 {vdd_ao/2}

iset 0 gate {iload*(1 - sink)}
xref gate 0 load_reference
xload vout gate 0 load_sink
.if (sink > 0.5)
iset_fixed 0 gate_fixed {iload}
xref_fixed gate_fixed gate_fixed_held 0 fixed_sink_reference
xload_fixed vout gate_fixed_held 0 fixed_sink
.endif

.include "lv_stress.inc"
.control
* save only what is measured
* The beta multiplier's M2 current shows the bias core itself, ahead of every line it feeds.
save v(vout) v(en) v(half_ao) v(lv_stress) @n.xdut.xanalog.xbias.xm2.nsg13_hv_nmos[ids]

* Steps stay short at the PWL edges of the ramp and of EN, and the 20 ns ceiling serves the rest.
* The run after a long disable starts from its operating point, the run after the ramp from zero.
* The disabled operating point may use gmin and source stepping, but never the transient fallback,
* which would start the run from some other state and say nothing.
set initial = uic
if asleep
  set initial = ' '
  optran 1 1 1 0 1u 0
end
let t_stop = t_en + 5.5u
let t_end = t_en + 5u
tran 10n $&t_stop 0 20n $initial

* fail values, kept where a measure finds no event
let t_enable = 99
let t_low = 99
let t_high = 0
let vpeak_v = 99
let vend_max = 99
let vend_min = -99
let lv_stress_v = 99
let bias_final = 0
let bias_settle_us = 99

meas tran t_enable when v(en)=v(half_ao) rise=1
meas tran t_low when v(vout)=1.176 cross=last
meas tran t_high when v(vout)=1.224 cross=last
meas tran vpeak_v max v(vout) from=$&t_en to=$&t_stop
meas tran vend_max max v(vout) from=$&t_end to=$&t_stop
meas tran vend_min min v(vout) from=$&t_end to=$&t_stop
let settle_us = 1e6*(max(t_low, t_high) - t_enable)
if vend_max gt 1.224 or vend_min lt 1.176
  let settle_us = 99
end
meas tran lv_stress_v max v(lv_stress) from=0 to=$&t_stop

* bias core within 10 % of its final current
let bias_current = @n.xdut.xanalog.xbias.xm2.nsg13_hv_nmos[ids]
meas tran bias_final avg bias_current from=$&t_end to=$&t_stop
if bias_final gt 10n and t_enable lt 99
  let outside = (abs(bias_current/bias_final - 1) gt 0.1) * (time gt t_enable)
  let bias_settle_us = 1e6*(vecmax(outside*time) - t_enable)
end

print settle_us vpeak_v t_enable lv_stress_v bias_settle_us
.endc
.end
