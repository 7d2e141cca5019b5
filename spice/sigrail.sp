* sigrail regulator top level

.include "lvl.sp"
.include "bias.sp"
.include "pass_fvf.sp"
.include "ffvf_buf.sp"
.include "rc_net.sp"
.include "core.sp"
.include "ea1.sp"
.include "vset.sp"
.include "ea2.sp"
.include "cout.sp"
.include "ctrl_logic.sp"
.include "ctrl.sp"

* controller and analog regulator
.subckt sigrail VIN VOUT VSS VREF VDD_AO EN MODE CLK RST_N RDY
xctrl VDD_AO CLK RST_N EN MODE en_a mode_a RDY VSS ctrl
xanalog VIN VOUT VSS VREF VDD_AO en_a mode_a sigrail_analog
.ends sigrail

* analog regulator, EN and MODE from the controller
.subckt sigrail_analog VIN VOUT VSS VREF VDD_AO EN MODE

* enable and mode into the VIN domain
xlvl_en VIN VDD_AO EN enr_h enr_hb VSS lvl
xlvl_mode VIN VDD_AO MODE fastr_h fastr_hb VSS lvl

* bias with start-up and VDD_AO-good gating
xbias VIN VDD_AO enr_h enr_hb fastr_h fastr_hb en_h en_hb nb_core pb_core nb_ea1 pb_vset nb_ea2 fast_core VSS bias

* drawn core, VA joined here
xcore VIN VOUT vset va va nb_core pb_core en_h fast_core VSS core

* VSET loop and DC loop
xea1 VIN vb vmir VOUT eao nb_ea1 VSS ea1
xvset VIN eao vmir vset pb_vset fastr_h en_hb VSS vset
xea2 VIN VREF VOUT vb nb_ea2 en_h en_hb fastr_hb VSS ea2

xcout VOUT VSS cout
.ends sigrail_analog
