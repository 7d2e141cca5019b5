* sigrail ea1 triple-input amplifier
.subckt ea1 VIN VB VMIR VOUTS EAO NB VSS

* tail, 5:1 from the NB line
XMBIAS NB NB VSS VSS sg13_hv_nmos w=4u l=2u ng=2
XMTAIL TAIL NB VSS VSS sg13_hv_nmos w=20u l=2u ng=10

* input pair, units of w=1u l=4u, M1 : M2 : M3 = 4 : 1 : 3
XM1 SIDEA VB TAIL VSS sg13_hv_nmos w=4u l=4u ng=4
XM2 SIDEB VMIR TAIL VSS sg13_hv_nmos w=1u l=4u ng=1
XM3 SIDEB VOUTS TAIL VSS sg13_hv_nmos w=3u l=4u ng=3

* diode loads
XM4 SIDEB SIDEB VIN VIN sg13_hv_pmos w=8u l=2u ng=4
XM5 SIDEA SIDEA VIN VIN sg13_hv_pmos w=8u l=2u ng=4

* output mirrors at 1:4
* EAO is driven by mirrors on both sides, so it can sit at M6's gate level at every corner
* while the input drains stay at the diode level and M1 never leaves saturation.
XMCOPYA FOLD SIDEA VIN VIN sg13_hv_pmos w=2u l=2u ng=1
XMFOLD FOLD FOLD VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMPULLDOWN EAO FOLD VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMPULLUP EAO SIDEB VIN VIN sg13_hv_pmos w=2u l=2u ng=1

* VMIR upper clamp
* While loop 1 is out of regulation (overload, short, start-up) ea1 would drive VMIR and VSET to
* VIN, and VOUT would follow VSET far above 1.30 V at release. The clamp holds VMIR 50 to 80 mV
* above VOUT instead. MCA is half the follower and must take more than the threshold current
* before any excess reaches EAO, so the clamp stays off while VMIR is within about 40 mV of VOUT,
* as it is in regulation.
XMCF VIN VOUTS CSHIFT VSS sg13_hv_nmos w=4u l=2u ng=2
XMCS CSHIFT NB VSS VSS sg13_hv_nmos w=2u l=2u ng=1
XMCA CSENSE VMIR CSHIFT VSS sg13_hv_nmos w=2u l=2u ng=1
XMCTN CTHRESH NB VSS VSS sg13_hv_nmos w=1.2u l=2u ng=1
XMCTP CTHRESH CTHRESH VIN VIN sg13_hv_pmos w=2u l=2u ng=1
XMCT CSENSE CTHRESH VIN VIN sg13_hv_pmos w=2u l=2u ng=1
XMCP CSENSE CSENSE VIN VIN sg13_hv_pmos w=1u l=4u ng=1
XMCPC EAO CSENSE VIN VIN sg13_hv_pmos w=16u l=2u ng=8

* estimated wire load
Cw_TAIL TAIL VSS 3f
Cw_SIDEA SIDEA VSS 3f
Cw_SIDEB SIDEB VSS 3f
Cw_FOLD FOLD VSS 3f
Cw_CSHIFT CSHIFT VSS 2f
Cw_CSENSE CSENSE VSS 2f
Cw_CTHRESH CTHRESH VSS 2f
.ends ea1
