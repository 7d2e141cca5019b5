* sigrail vset generator
.subckt vset VIN EAO VMIR VSET PB FAST EN_HB VSS

* M15 source, 6:1 from the PB line
XMPB PB PB VIN VIN sg13_hv_pmos w=4u l=2u ng=1
XM15 VMIR PB VIN VIN sg13_hv_pmos w=24u l=2u ng=6

* M7 replica of one M8 unit
XM7 VSET VSET VMIR VMIR sg13_hv_pmos w=2u l=0.4u ng=1

* M6 held in weak inversion for VSET headroom at ss cold
* M6 is split as M15's PB line is, so a mode change moves both currents by the same ratio at the
* same EAO. A single M6 kept the old current until ea1 moved EAO, which pulled VSET and VOUT down
* by about 75 mV when MODE fell at 10 mA. The switch sits at the source, so that the idle share
* cuts itself off in economy mode and adds no gate capacitance to EAO.
XM6 VSET EAO VSS VSS sg13_hv_nmos w=24u l=2u ng=12 $ economy share, 1 of 6
XM6F VSET EAO m6_source VSS sg13_hv_nmos w=120u l=2u ng=60
XM6S m6_source FAST VSS VSS sg13_hv_nmos w=10u l=0.45u ng=5 $ a few hundred ohms below the fast share

* Miller compensation
* M6 drives VMIR through M7, so CC closes M6's Miller loop on VMIR.
* RZ of about 16 kOhm, above 1/gm6 in fast mode, moves M6's RHP zero clear of both crossovers.
XRZ EAO ZC VSS rppd w=1u l=60u b=0 m=1
XCC ZC VMIR cap_cmim w=24u l=24u m=1 $ 0.87 pF, ea1 loop at a third of loop 1 at 0 mA

* VSET bypass across M7
* Holds M8's gate still at loop 1's crossover, so that VOUT does not drag VSET through M8's gate capacitance.
* It spans M7 and not VSET to VSS, and the Miller capacitor holds VMIR: a mode change moves M7's VSG as it
* moves M8's, so VSET takes that step within tens of ns while VMIR stays, and VOUT = VSET + VSG8 stays.
XCSET VSET VMIR cap_cmim w=25u l=25u m=1 $ 0.9 pF, small enough that VSET's step keeps pace with the fold's

* M6's gate, VSET and VMIR held low while disabled
* All three float otherwise, and EAO left high by a long disable holds VSET low at the next enable until
* ea1 has slewed it down through CC. With EAO held low, VSET must be held too, or it floats up toward
* VIN, and VMIR, tied to both through CC and C_SET, with them.
XMEAOOFF EAO EN_HB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMVSETOFF VSET EN_HB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMVMIROFF VMIR EN_HB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* estimated wire load
Cw_ZC ZC VSS 2f
Cw_m6_source m6_source VSS 2f
.ends vset
