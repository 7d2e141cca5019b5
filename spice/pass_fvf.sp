* sigrail pass device and FVF stage
.subckt pass_fvf VIN VOUT VSET VA VG IREP EN_H VSS

* pass array
* 1000 um: 16.7 mA at 420 mV with VG 0.25 V, ss cold, VIN 1.62 V
XMP VOUT VG VIN VIN sg13_hv_pmos w=1000u l=0.4u ng=100

* replica, 1:1000
* one 1 um finger matches an MP finger edge to edge at the same L
XMREP IREP VG VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1

* FVF control device
XM8A VA VSET VOUT VOUT sg13_hv_pmos w=2u l=0.4u ng=1
XM8B VA VSET VOUT VOUT sg13_hv_pmos w=2u l=0.4u ng=1
XM8C VA VSET VOUT VOUT sg13_hv_pmos w=2u l=0.4u ng=1
XM8D VA VSET VOUT VOUT sg13_hv_pmos w=2u l=0.4u ng=1

* feedforward capacitor C_B
* C_B adds a zero at gm8/C_B to the transadmittance of M8, near 55 MHz at 10 mA.
* It loads VA beyond the 0.1 pF budget of C_A on purpose, because it holds the 10 mA and economy 1 mA margins.
XCB VOUT VA cap_cmim w=20u l=20u m=1 $ 0.6 pF

* gate pull-up while disabled
* The pull-up lets go of VG through a 0.16 us RC. The buffer's start-up window keeps the pull-downs
* off meanwhile, and a slower release only leaves VOUT low while ea1 winds up, which lengthens the
* settling at ss_cold.
XMOFF VG soft_off VIN VIN sg13_hv_pmos w=8u l=0.4u ng=2
XRSOFT EN_H soft_off VSS rhigh w=0.5u l=100u b=0 m=1 $ 0.27 MOhm
XCSOFT soft_off VSS cap_cmim w=20u l=20u m=1 $ 0.6 pF

.ends pass_fvf
