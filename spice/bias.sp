* sigrail bias generator
.subckt bias VIN VDD_AO ENR_H ENR_HB FASTR_H FASTR_HB EN_H EN_HB NB_CORE PB_CORE NB_EA1 PB_VSET NB_EA2 FAST_CORE VSS

* beta multiplier
* M1 and M2 run in weak inversion, so the core current is close to n*Vt*ln(8)/R and tracks
* the MOS corners only weakly. The PMOS mirror is long and in strong inversion to serve as the
* reference for the NB lines.
XM1 ncore ncore VSS VSS sg13_hv_nmos w=4u l=1u ng=1 m=1  $ W/L 4, near weak inversion at 0.5 uA
XM2 pgate ncore rsource VSS sg13_hv_nmos w=4u l=1u ng=1 m=8  $ ratio 8
XR1 rsource VSS VSS rppd w=0.5u l=260u b=0 m=1  $ sets 0.5 uA
XM3 ncore pgate VIN VIN sg13_hv_pmos w=1u l=2u ng=2
XM4 pgate pgate VIN VIN sg13_hv_pmos w=1u l=2u ng=2
Cw_pgate pgate VSS 10f  $ estimated wire load
Cw_ncore ncore VSS 3f  $ estimated wire load
Cw_rsource rsource VSS 3f  $ estimated wire load

* NMOS reference for the PB lines
XM5 ngate pgate VIN VIN sg13_hv_pmos w=0.64u l=2u ng=1  $ 0.32 uA, two PB economy fingers
XM6 ngate ngate VSS VSS sg13_hv_nmos w=0.8u l=2u ng=2
Cw_ngate ngate VSS 8f  $ estimated wire load

* disable switches
XMD1 pgate EN_H VIN VIN sg13_hv_pmos w=0.5u l=0.4u ng=1
XMD2 ncore EN_HB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMD3 ngate EN_HB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* start-up
* The kick node is preset high while disabled, so the core is kicked on every enable. The
* weak pull-up restarts a core that dies while enabled and is the only current left once running.
XMS1 pgate kick kick_source VSS sg13_hv_nmos w=0.3u l=4u ng=1  $ long L limits the kick to a few uA
XMS2 kick_source EN_H VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMS3 kick ngate VSS VSS sg13_hv_nmos w=1u l=1u ng=1  $ outruns the pull-up at a tenth of the core current
XMS4 kick EN_H VIN VIN sg13_hv_pmos w=0.3u l=0.4u ng=1
XMS5 kick VSS VIN VIN sg13_hv_pmos w=0.3u l=200u ng=1  $ about 30 nA, one device because a series stack stalls the operating point
Cw_kick kick VSS 2f  $ estimated wire load
Cw_kick_source kick_source VSS 1f  $ estimated wire load

* VDD_AO-good detector
* A 30 nA pull-up against a long NMOS on VDD_AO puts the threshold near 0.9 V at VIN 1.98 V.
* No hysteresis is added, because the spread over corners already fills the gap between
* 0.8 V and the lowest VDD_AO of 1.08 V.
XMG1 detect VSS VIN VIN sg13_hv_pmos w=0.3u l=200u ng=1  $ one device, as for the kick pull-up
XMG5 detect VDD_AO VSS VSS sg13_hv_nmos w=0.3u l=32u ng=1
XMG8 good detect VIN VIN sg13_hv_pmos w=0.3u l=1u ng=1  $ weak, limits crossover current on a slow ramp
XMG9 good detect VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1
Cw_detect detect VSS 2f  $ estimated wire load
Cw_good good VSS 2f  $ estimated wire load

* The 30 nA pull-up is far too weak to follow a VIN ramp, so detect is also coupled to VIN.
* The coupling must outweigh the pull-up's own channel, which holds detect toward VSS as VIN ramps.
XCG1 detect VIN cap_cmim w=8u l=8u m=1  $ 96 fF, bottom plate on VIN

* EN rising steps detect down by 0.27 to 0.36 VIN through ENR_HB. After VIN and VDD_AO ramp
* together, the charge that XCG1 coupled in would otherwise take up to 2.5 us to drain at ss. With
* VDD_AO held at 0.7 V the step leaves detect above the inverter's threshold at every corner.
* The top plate is on ENR_HB because the other way round the disabled operating point failed to
* converge in one start-up run.
XCG2 ENR_HB detect cap_cmim w=6.8u l=6.8u m=1  $ 69 fF

* enable gating
XME1 enable_n ENR_H VIN VIN sg13_hv_pmos w=0.5u l=0.4u ng=1
XME2 enable_n good VIN VIN sg13_hv_pmos w=0.5u l=0.4u ng=1
XME3 enable_n ENR_H enable_mid VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XME4 enable_mid good VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XME5 EN_H enable_n VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
XME6 EN_H enable_n VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XME7 EN_HB EN_H VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
XME8 EN_HB EN_H VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
Cw_enable_n enable_n VSS 2f  $ estimated wire load
Cw_enable_mid enable_mid VSS 1f  $ estimated wire load

* mode line to the core, low while disabled
* The core's FAST line couples 2.6 fF into SLOPE_GATE in the drawn core, which floats while the bias
* is off. A mode change with EN low lifted it 0.19 V, and XMMIRO then drew 10 uA from VIN for 0.3 us.
* FAST_CORE = FASTR_H and EN_H, so the line moves only while the core is biased.
XMF1 fast_core_mid FASTR_HB VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1  $ series pair, small: it drives only the core's two switch gates
XMF2 FAST_CORE EN_HB fast_core_mid VIN sg13_hv_pmos w=1u l=0.4u ng=1
XMF3 FAST_CORE FASTR_HB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMF4 FAST_CORE EN_HB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
Cw_fast_core_mid fast_core_mid VSS 1f  $ estimated wire load
Cw_fast_core FAST_CORE VSS 5f  $ estimated wire load, the run to the core

* NB lines, economy leg plus switched fast leg
* Leg widths are trimmed at tt. Fingers stay near the reference finger width, because the hv
* models show a strong narrow-width effect that moves a 0.3 um leg by 10 % across corners.
XMN1 NB_CORE pgate VIN VIN sg13_hv_pmos w=0.735u l=2u ng=1  $ 0.33 uA
XMN2 nb_core_fast pgate VIN VIN sg13_hv_pmos w=3.43u l=2u ng=7  $ 1.67 uA
XMN3 NB_CORE FASTR_HB nb_core_fast VIN sg13_hv_pmos w=1u l=0.4u ng=1
XMN4 NB_EA1 pgate VIN VIN sg13_hv_pmos w=0.36u l=2u ng=1  $ 0.19 uA
XMN5 nb_ea1_fast pgate VIN VIN sg13_hv_pmos w=1.725u l=2u ng=3  $ 0.81 uA
XMN6 NB_EA1 FASTR_HB nb_ea1_fast VIN sg13_hv_pmos w=1u l=0.4u ng=1
XMN7 NB_EA2 pgate VIN VIN sg13_hv_pmos w=0.52u l=2u ng=1  $ 0.25 uA
XMN8 nb_ea2_fast pgate VIN VIN sg13_hv_pmos w=1.575u l=2u ng=3  $ 0.75 uA
XMN9 NB_EA2 FASTR_HB nb_ea2_fast VIN sg13_hv_pmos w=1u l=0.4u ng=1
Cw_nb_core_fast nb_core_fast VSS 2f  $ estimated wire load
Cw_nb_ea1_fast nb_ea1_fast VSS 2f  $ estimated wire load
Cw_nb_ea2_fast nb_ea2_fast VSS 2f  $ estimated wire load

* PB lines, economy leg plus switched fast leg
XMP1 PB_CORE ngate VSS VSS sg13_hv_nmos w=0.82u l=2u ng=2  $ 0.32 uA, economy buffer bias doubled for loop 1 at 1 mA
XMP2 pb_core_fast ngate VSS VSS sg13_hv_nmos w=4.785u l=2u ng=11  $ 1.84 uA
XMP3 PB_CORE FASTR_H pb_core_fast VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP4 PB_VSET ngate VSS VSS sg13_hv_nmos w=0.43u l=2u ng=1  $ 0.17 uA
XMP5 pb_vset_fast ngate VSS VSS sg13_hv_nmos w=2.15u l=2u ng=5  $ 0.83 uA
XMP6 PB_VSET FASTR_H pb_vset_fast VSS sg13_hv_nmos w=1u l=0.45u ng=1
Cw_pb_core_fast pb_core_fast VSS 2f  $ estimated wire load
Cw_pb_vset_fast pb_vset_fast VSS 2f  $ estimated wire load
.ends bias
