* sigrail ea2 integrator with VB clamp
.subckt ea2 VIN VREF VOUTS VB NB EN_H EN_HB VSS

* bias, units of w=1u l=2u at a quarter of the NB line
XMBIAS NB NB VSS VSS sg13_hv_nmos w=4u l=2u ng=4
XMTAIL TAIL NB VSS VSS sg13_hv_nmos w=2u l=2u ng=2
XMSHIFT SHIFT NB VSS VSS sg13_hv_nmos w=4u l=2u ng=4
XMPFEED PBIAS NB VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XMPBIAS PBIAS PBIAS VIN VIN sg13_hv_pmos w=2u l=2u ng=1

* input pair, 40 um2 each: 4.7 mV offset at 3 sigma
XMREF MIRROR VREF TAIL VSS sg13_hv_nmos w=8u l=5u ng=4
XMFB VB VOUTS TAIL VSS sg13_hv_nmos w=8u l=5u ng=4
XMLOAD MIRROR MIRROR VIN VIN sg13_hv_pmos w=8u l=4u ng=4
XMOUT VB MIRROR VIN VIN sg13_hv_pmos w=8u l=4u ng=4

* integrating capacitor
XCR VB VSS cap_cmim w=42u l=42u m=1 $ 2.6 pF, loop 4 at a third of the ea1 loop

* shifted copy of VREF for both clamps, no current drawn from VREF
XMFOLLOW VIN VREF SHIFT VSS sg13_hv_nmos w=2u l=2u ng=1

* upper clamp
* MCU is a weak 1/18 copy of the follower and its current is mirrored up 4 times onto the threshold sink,
* so the sink fires about 100 mV above VREF while MCU adds little current to SHIFT.
XMCU UPPER VB SHIFT VSS sg13_hv_nmos w=0.5u l=9u ng=1
XMUPPER UPPER UPPER VIN VIN sg13_hv_pmos w=2u l=2u ng=1
XMUPCOPY EXCESS UPPER VIN VIN sg13_hv_pmos w=8u l=2u ng=4
XMTHRESH EXCESS NB VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XMEXCESS EXCESS EXCESS VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XMSINK VB EXCESS VSS VSS sg13_hv_nmos w=4u l=2u ng=4

* lower clamp
* MCL is 60 times the follower, so it starves below the PBIAS threshold only about 150 mV under VREF.
XMTHRESH2 LOWER PBIAS VIN VIN sg13_hv_pmos w=2u l=2u ng=1
XMCL LOWER VB SHIFT VSS sg13_hv_nmos w=60u l=1u ng=30
XMLOWER LOWER LOWER SHIFT VSS sg13_hv_nmos w=1u l=2u ng=1
XMLOCOPY PUSHGATE LOWER SHIFT VSS sg13_hv_nmos w=4u l=2u ng=4
XMPUSHGATE PUSHGATE PUSHGATE VIN VIN sg13_hv_pmos w=2u l=2u ng=1
XMPUSH VB PUSHGATE VIN VIN sg13_hv_pmos w=2u l=2u ng=1

* disable and reset
XMNBOFF NB EN_HB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMPBOFF PBIAS EN_H VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1
XMMIROFF MIRROR EN_H VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1
XMRESET VB EN_H VREF VIN sg13_hv_pmos w=2u l=0.4u ng=1

* estimated wire load
Cw_TAIL TAIL VSS 3f
Cw_MIRROR MIRROR VSS 3f
Cw_SHIFT SHIFT VSS 4f
Cw_UPPER UPPER VSS 2f
Cw_EXCESS EXCESS VSS 2f
Cw_LOWER LOWER VSS 2f
Cw_PUSHGATE PUSHGATE VSS 2f
Cw_PBIAS PBIAS VSS 2f
.ends ea2
