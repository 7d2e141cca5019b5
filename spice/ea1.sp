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

* estimated wire load
Cw_TAIL TAIL VSS 3f
Cw_SIDEA SIDEA VSS 3f
Cw_SIDEB SIDEB VSS 3f
Cw_FOLD FOLD VSS 3f
.ends ea1
