* sigrail pass device and FVF stage
.subckt pass_fvf VIN VOUT VSET VA VG IREP EN_H VSS

* pass array
* 1000 um: 16.7 mA at 420 mV with VG 0.25 V, ss cold, VIN 1.62 V
XMP VOUT VG VIN VIN sg13_hv_pmos w=1000u l=0.4u ng=100

* replica, 1:1000
* one 1 um finger matches an MP finger edge to edge at the same L
XMREP IREP VG VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1

* current limit
* The limit replica's drain follows VOUT through a cascode whose gate is a diode below VOUT, so
* the replica copies MP in triode as well. The diode carries half the replica current, which
* leaves the drain a little above VOUT and makes the replica read low rather than high in triode.
* In a short VOUT sits near VSS, MP and the replica saturate, and the limit reads the true current.
XMLREP LIMIT_DRAIN VG VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1 $ one MP finger, 1:1000
XMLCAS LIMIT_SENSE LIMIT_GATE LIMIT_DRAIN LIMIT_DRAIN sg13_hv_pmos w=8u l=0.4u ng=2
XMLLEVEL LIMIT_GATE LIMIT_GATE VOUT VOUT sg13_hv_pmos w=8u l=0.4u ng=2
XMLD LIMIT_SENSE LIMIT_SENSE VSS VSS sg13_hv_nmos w=2u l=1u ng=2
XMLS LIMIT_GATE LIMIT_SENSE VSS VSS sg13_hv_nmos w=1u l=1u ng=1 $ half the replica current

* limit trip
* The replica current drops across R_T below VIN, and the pull-up turns on once the drop passes
* its threshold. The PMOS threshold and the rppd sheet move the same way across corners.
XMLT LIMIT_TRIP LIMIT_SENSE VSS VSS sg13_hv_nmos w=2u l=1u ng=2
XRT VIN LIMIT_TRIP VSS rppd w=0.5u l=90u b=0 m=1 $ 47 kOhm
XMLPU VG LIMIT_TRIP VIN VIN sg13_hv_pmos w=16u l=0.4u ng=4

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
