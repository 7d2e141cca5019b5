* sigrail controller

.subckt ctrl VDD_AO CLK RST_N EN MODE EN_A MODE_A RDY VSS

* inputs into the logic
* Thresholds sit inside every VDD_AO level from 1.08 to 1.32 V. CLK is a digital node, driven by the
* benches from an XSPICE clock, because an analog clock edge every 31 ns slowed a transient run sixfold.
a_inputs [RST_N EN MODE] [rst_n_d en_d mode_d] ctrl_inputs
.model ctrl_inputs adc_bridge(in_low=0.45 in_high=0.65 rise_delay=0.1n fall_delay=0.1n)

* synthesised logic
xlogic CLK rst_n_d en_d mode_d en_a_d mode_a_d rdy_d ctrl_logic

* logic levels, then real drivers on VDD_AO
* The bridges take 1 ns edges, because at 0.2 ns the RDY edge stopped some mismatch runs with a time
* step too small at the VDD_AO source while the regulator sat settled.
a_levels [en_a_d mode_a_d rdy_d] [en_a_l mode_a_l rdy_l] ctrl_levels
.model ctrl_levels dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=1n t_fall=1n)
xdrive_en en_a_l EN_A VDD_AO VSS ctrl_driver
xdrive_mode mode_a_l MODE_A VDD_AO VSS ctrl_driver
xdrive_rdy rdy_l RDY VDD_AO VSS ctrl_driver
.ends ctrl

* output driver, two inverters
* hv devices, because VDD_AO reaches 1.32 V, the lv rating itself.
.subckt ctrl_driver A Y VDD VSS
XMN1 mid A VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMP1 mid A VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XMN2 Y mid VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP2 Y mid VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
Cw_mid mid VSS 1f  $ estimated wire load
Cw_y Y VSS 2f  $ estimated wire load
.ends ctrl_driver
