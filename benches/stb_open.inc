* sigrail top level opened at the stability probes

.include "../spice/lvl.sp"
.include "../spice/bias.sp"
.include "../spice/pass_fvf.sp"
.include "../spice/ffvf_buf.sp"
.include "../spice/rc_net.sp"
.include "core_open.inc"
.include "../spice/ea1.sp"
.include "../spice/vset.sp"
.include "../spice/ea2.sp"
.include "../spice/cout.sp"

* Each probe is a series source with its plus side on the driven block and a shunt current source into
* that side; both stay at zero except in the probe's own runs, so the operating point is the closed loop.
.subckt sigrail_open VIN VOUT VSS VREF VDD_AO EN MODE

xlvl_en VIN VDD_AO EN enr_h enr_hb VSS lvl
xlvl_mode VIN VDD_AO MODE fastr_h fastr_hb VSS lvl
xbias VIN VDD_AO enr_h enr_hb fastr_h fastr_hb en_h en_hb nb_core pb_core nb_ea1 pb_vset nb_ea2 fast_core VSS bias

* core, loop 1 opened at VA and the buffer loop at VD
xcore VIN VOUT vset va_pass probe_loop1 nb_core pb_core en_h fast_core VSS vd_out probe_buffer core_open
vprobe_loop1 probe_loop1 va_pass dc 0 ac 0
iprobe_loop1 0 probe_loop1 dc 0 ac 0
vprobe_buffer probe_buffer vd_out dc 0 ac 0
iprobe_buffer 0 probe_buffer dc 0 ac 0

* ea1 opened at VMIR (loop 2), VOUTS (loop 3), VB (loop 4) and EAO (ea1 loop)
xea1 VIN probe_loop4 probe_loop2 probe_loop3 eao_out nb_ea1 VSS ea1
xvset VIN probe_ea1 vmir vset_out pb_vset fastr_h en_hb VSS vset
xea2 VIN VREF VOUT vb nb_ea2 en_h en_hb fastr_hb VSS ea2
vprobe_loop2 probe_loop2 vmir dc 0 ac 0
iprobe_loop2 0 probe_loop2 dc 0 ac 0
vprobe_loop3 probe_loop3 vouts_held dc 0 ac 0
iprobe_loop3 0 probe_loop3 dc 0 ac 0
vprobe_loop4 probe_loop4 vb_held dc 0 ac 0
iprobe_loop4 0 probe_loop4 dc 0 ac 0
vprobe_ea1 probe_ea1 eao_out dc 0 ac 0
iprobe_ea1 0 probe_ea1 dc 0 ac 0

* holds for the second reading of loops 1, 2 and 3: VSET, VOUTS and VB, each on its receiving side
xhold_vset vset_out vset ac_hold
xhold_loop3 VOUT vouts_held ac_hold
xhold_loop4 vb vb_held ac_hold

xcout VOUT VSS cout
.ends sigrail_open

* DC-held, AC-open wire
* It is a plain wire until a held reading alters it to 1 MH in series and 1 F from FAR to ground.
* Then FAR keeps the closed loop's operating point but sits at AC ground above a fraction of a hertz.
.subckt ac_hold NEAR FAR
lhold NEAR FAR 1e-12
chold FAR 0 1e-18
.ends ac_hold
