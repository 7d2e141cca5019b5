* sigrail ea2 integrator with VB clamp
.subckt ea2 VIN VREF VOUTS VB NB EN_H EN_HB ECO VSS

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
* MCU is a weak copy of the follower. Its current, mirrored 4 times, must beat the threshold sink
* before anything reaches the 16x sink, so VB stays free up to about 30 mV above VREF and is
* held within 45 mV at every corner. MCU sits in weak inversion while the follower does not, so at
* the economy NB current the knee moved down to +4 mV at ff_hot, where ea1 needs VB about 4 mV above
* VREF, and the clamp took loop 4's DC gain. A quarter-size threshold leg switched on in economy
* mode puts the economy knee back near the fast one.
XMCU UPPER VB SHIFT VSS sg13_hv_nmos w=0.5u l=7u ng=1
XMUPPER UPPER UPPER VIN VIN sg13_hv_pmos w=2u l=2u ng=1
XMUPCOPY EXCESS UPPER VIN VIN sg13_hv_pmos w=8u l=2u ng=4
XMTHRESH EXCESS NB VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XMTHRESHECO EXCESS NB THRESH_ECO VSS sg13_hv_nmos w=1u l=8u ng=1 $ a quarter of XMTHRESH
XMTHRESHSW THRESH_ECO ECO VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ on in economy mode only
XMEXCESS EXCESS EXCESS VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XMSINK VB EXCESS VSS VSS sg13_hv_nmos w=16u l=2u ng=16

* lower clamp
* MCL is 20 times the follower, so it starves below the PBIAS threshold only 160 to 200 mV under VREF.
* The lower diode and its copy return only twice the threshold current into SHIFT, less than its sink,
* so the follower keeps SHIFT on VREF. With the copy at 4 times, SHIFT rose with VB low, starved MCL
* and latched the push on.
XMTHRESH2 LOWER PBIAS VIN VIN sg13_hv_pmos w=2u l=2u ng=1
XMCL LOWER VB SHIFT VSS sg13_hv_nmos w=20u l=1u ng=10
XMLOWER LOWER LOWER SHIFT VSS sg13_hv_nmos w=1u l=2u ng=1
XMLOCOPY PUSHGATE LOWER SHIFT VSS sg13_hv_nmos w=1u l=2u ng=1
XMPUSHGATE PUSHGATE PUSHGATE VIN VIN sg13_hv_pmos w=2u l=2u ng=1
XMPUSH VB PUSHGATE VIN VIN sg13_hv_pmos w=16u l=2u ng=8

* start-up push
* For about 0.5 us after enable a short-channel copy of the push device joins it, so VB reaches the
* lower clamp level before loop 1 takes hold and ea1 never winds up against VSET at its floor. The
* switch is off afterwards, because the copy's drain-induced excess would offset VB in regulation.
XRWINDOW EN_H WINDOW VSS rhigh w=0.5u l=300u b=0 m=1 $ 0.8 MOhm
XCWINDOW WINDOW VSS cap_cmim w=20u l=20u m=1 $ 0.6 pF
XMSTARTSWITCH STARTPUSH WINDOW VIN VIN sg13_hv_pmos w=4u l=0.4u ng=1
XMSTARTPUSH VB PUSHGATE STARTPUSH VIN sg13_hv_pmos w=12u l=0.5u ng=6 $ about 24 times the diode

* trickle through the idle push diode
* The push diode would otherwise idle at a few pA, which stalls the operating point. Its trickle
* reaches VB eight times over through the push device and is taken off again by a matched sink.
XMTRICKLE PUSHGATE NB VSS VSS sg13_hv_nmos w=0.4u l=10u ng=1
XMUNTRICKLE VB NB VSS VSS sg13_hv_nmos w=3.2u l=10u ng=8

* disable
XMNBOFF NB EN_HB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMPBOFF PBIAS EN_H VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1
XMMIROFF MIRROR EN_H VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1

* reset level while disabled
* A long PMOS feeds about 0.1 uA into a long diode in strong inversion, which holds RESET at 0.8 to
* 0.9 V at every corner. VB starts from there after enable and ramps at the tail current into C_R,
* so VOUT rises under loop 1.
XMRSTFEED RESET EN_H VIN VIN sg13_hv_pmos w=0.3u l=50u ng=1
XMRSTDIODE RESET RESET VSS VSS sg13_hv_nmos w=0.4u l=10u ng=1
XMRSTOFF RESET EN_H VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMRESET VB EN_HB RESET VSS sg13_hv_nmos w=1u l=0.45u ng=1

* estimated wire load
Cw_TAIL TAIL VSS 3f
Cw_MIRROR MIRROR VSS 3f
Cw_SHIFT SHIFT VSS 4f
Cw_UPPER UPPER VSS 2f
Cw_THRESH_ECO THRESH_ECO VSS 1f
Cw_EXCESS EXCESS VSS 2f
Cw_LOWER LOWER VSS 2f
Cw_PUSHGATE PUSHGATE VSS 2f
Cw_PBIAS PBIAS VSS 2f
Cw_RESET RESET VSS 2f
Cw_WINDOW WINDOW VSS 2f
Cw_STARTPUSH STARTPUSH VSS 2f
.ends ea2
