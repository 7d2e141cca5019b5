* sigrail folded FVF gate buffer
.subckt ffvf_buf VIN VOUT VA VG VD_O VD_I IREP NB PB EN_H FAST VSS

* input diode and fold mirror
XMA VA VA VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMF VD_O VA VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1

* bias diodes
XMNB NB NB VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XMRD IREP IREP VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMPB PB PB VIN VIN sg13_hv_pmos w=1u l=1u ng=1

* fold load
* The replica share of the fold (10 IREP) must stay only a little above the sense share (8 IREP).
* A wider or shorter MPL lets the share run away at 10 mA, where the saturated replica overstates the triode pass current.
XMNF PFOLD NB VSS VSS sg13_hv_nmos w=3u l=2u ng=1
XMRF PFOLD IREP VSS VSS sg13_hv_nmos w=5u l=0.45u ng=1 $ 2.5 IREP, feeds the sense share and raises M8 with load
XMPF PFOLD PFOLD VIN VIN sg13_hv_pmos w=2u l=1u ng=1 $ 1u length keeps MPL saturated at 10 mA
XMPL VD_O PFOLD VIN VIN sg13_hv_pmos w=8u l=1u ng=1

* VG sense through C_S
* Loop 1 crosses near gm8 gmp / (2 pi gms COUT), so gms follows the load through the replica share to hold the crossover below the VG resonance.
XMS VD_O VBC SENSE VSS sg13_hv_nmos w=4u l=0.45u ng=1 $ 4u keeps 57 uA at 10 mA out of triode
XMSN SENSE NB VSS VSS sg13_hv_nmos w=1u l=8u ng=1
XMSR SENSE IREP VSS VSS sg13_hv_nmos w=16u l=0.45u ng=1 $ 8 IREP
XCS VG SENSE cap_cmim w=36u l=36u m=1 $ 1.9 pF, holds loop 1 above 35 deg on the extracted core at ff_hot

* sense node held at VIN while disabled
* SENSE otherwise floats with VG at VIN and leaks toward VSS in a long disable. VG's descent at the
* next enable would then pull SENSE below VSS and overshoot VOUT.
XMSENSEOFF SENSE EN_H VIN VIN sg13_hv_pmos w=0.5u l=0.4u ng=1

* sense node brought down at enable
* VG descends from VIN by only 0.7 to 0.8 V to carry a light load, so SENSE, held at VIN while
* disabled, would stay that far above its level, with MS off and VD at VIN, when the start-up window
* ends. A load near 1 mA draining VOUT after the window then meets the pull-down and the boost with
* the pull-up off, and VOUT overshoots. Once enabled, the clamp holds SENSE below NB plus a
* threshold, which it reaches as the bias lines come up. In regulation SENSE sits 0.25 to 0.6 V
* below NB in either mode, so the clamp, which needs a threshold more, is off. Its gate is on NB and
* not on VBC, whose capacitance sets loop 1's margin. Its body is its source, so its threshold
* carries no body effect.
XMSENSECLAMP SENSE_CLAMP NB SENSE SENSE sg13_hv_pmos w=1u l=1u ng=1 $ stronger slows VG's descent at 10 mA, ss_cold; weaker leaves the 1 mA start at 1.25 V
XMSENSECLAMPEN SENSE_CLAMP EN_H VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ off while disabled, where SENSE sits at VIN

* sense gate bias
XMPC VBC PB VIN VIN sg13_hv_pmos w=0.5u l=1u ng=1
XMBC VBC VBC VSS VSS sg13_hv_nmos w=0.3u l=4u ng=1

* output bias
XMRP PB IREP VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ IREP/2, more drops VD and starves MS at 10 mA

* economy replica share of the output bias
* In economy mode PB carries a sixth of its fast current, so at 1 mA the class-AB output sat on a
* low bias while loop 1 already crossed at 25 MHz, and loop 1 had 28 deg at ff_hot. One more IREP
* into PB in economy mode moves the VG pole up with the load. The switch sits below the leg with its
* gate at VIN, because PB lies only about 0.8 V above VSS at VIN 1.62 V and a PMOS switch at PB, its
* well at VIN, would starve the leg there. A cascode from NB caps the leg near its 1 mA level, because
* the full IREP at 3 and 10 mA biased the class-AB output above its fast level and loop 1 rang. In fast
* mode the leg adds only a junction to PB.
XMRPCAP PB NB RP_CAP VSS sg13_hv_nmos w=6u l=2u ng=1 $ six times XMNB, about 2 uA at the economy NB
XMRPECO RP_CAP IREP RP_ECO VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ one IREP
XMRPSW RP_ECO FAST_B VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ on in economy mode only
XMFASTBP FAST_B FAST VIN VIN sg13_hv_pmos w=0.5u l=0.4u ng=1
XMFASTBN FAST_B FAST VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMPG GNB PB VIN VIN sg13_hv_pmos w=1u l=1u ng=1
XMGB GNB GNB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XRGN GNB GN VSS rhigh w=0.5u l=74u b=0 m=1
XCAB VD_I GN cap_cmim w=8u l=8u m=1 $ 96 fF, part of C_D through the MPD gate

* slope detector on VOUT
* C_F couples VOUT onto a diode-held node. A falling VOUT raises the common-gate current
* exponentially, so a dip of a few tens of mV multiplies it several times within a nanosecond.
* Its gate bias comes from NB through its own PMOS reference, because PB carries the replica share.
XMREFN BOOST_REF NB VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XMREFP BOOST_REF BOOST_REF VIN VIN sg13_hv_pmos w=1u l=1u ng=1
XMREFOFF BOOST_REF EN_H VIN VIN sg13_hv_pmos w=0.5u l=0.4u ng=1 $ holds the PMOS legs off BOOST_REF shut while disabled
XMGATEFEED SLOPE_GATE BOOST_REF VIN VIN sg13_hv_pmos w=1u l=1u ng=1
XMGATE SLOPE_GATE SLOPE_GATE SLOPE_BASE VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMBASE SLOPE_BASE SLOPE_BASE VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XCF VOUT SLOPE cap_cmim w=30u l=30u m=1 $ 1.35 pF
XMSLOPE SLOPE SLOPE VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMCG SLOPE_MIRROR SLOPE_GATE SLOPE VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMMIRD SLOPE_MIRROR SLOPE_MIRROR VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1

* pull-down boost
* The knee sink mirrors M8's current at 5/8 of XMA and holds BOOST low against the mirrored idle slope
* current, so at typical the boost device carries about 1 nA at rest and adds nothing to loop 1. It
* turns on only while VOUT falls fast and M8 lets go, and stays off while M8 conducts hard.
XMMIRO BOOST SLOPE_MIRROR VIN VIN sg13_hv_pmos w=8u l=0.4u ng=1
XMKNEE BOOST VA VSS VSS sg13_hv_nmos w=2.5u l=0.45u ng=1
XMBOOSTD BOOST BOOST VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMPD2 VG BOOST BOOST_SOURCE VSS sg13_hv_nmos w=16u l=0.45u ng=4 $ larger pulls VG past its 10 mA level

* release pull-up
* C_F's current into XMSLOPE grows as VOUT rises, and a half-size copy of it trips a knee set from
* BOOST_REF at about eight times its idle share, which only the rise after a released short reaches.
* A lower knee would also catch the overshoot after a 10 mA step and fight the boost. A cascode from
* SLOPE_GATE holds the copy's drain at XMSLOPE's level, so that the copy reads XMSLOPE's current.
* Two inverters square the knee, so nothing flows at rest. The trip is held off through the start-up
* window, because MP's first current as VG descends can lift VOUT fast enough to trip it and restart
* the descent.
XMRISE RISE_SOURCE SLOPE VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ half of XMSLOPE, 0.17 uA in economy mode
XMRISEC RISE SLOPE_GATE RISE_SOURCE VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMRISEKNEE RISE BOOST_REF VIN VIN sg13_hv_pmos w=3.4u l=1u ng=2
XMRISEOFF RISE BLANK_B VIN VIN sg13_hv_pmos w=0.5u l=0.4u ng=1 $ holds the inverters still while disabled and in the start-up window
XMRISEP RISE_UP RISE VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
XMRISEN RISE_UP RISE VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1 $ weak, so the first inverter switches early
XMPULLP PULL_UP RISE_UP VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
XMPULLN PULL_UP RISE_UP VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMPU2 VG PULL_UP VIN VIN sg13_hv_pmos w=32u l=0.4u ng=8 $ outpulls the boost, which is on while VOUT is shorted

* economy knee
* The NB lines carry a sixth of their fast current in economy mode, and the knee with them. So low
* a knee lets go of VG 40 ns after VOUT has peaked, while the load pulls VOUT down, and at 3 mA in
* economy mode the boost and the pull-up then kept VOUT swinging between 0.45 and 1.7 V. This leg
* brings the economy knee back to its fast-mode current. The switch sits at RISE, so that in fast
* mode the leg's charge does not feed RISE as it falls and delay the trip.
XMRISEKNEE2 RISE_ECO BOOST_REF VIN VIN sg13_hv_pmos w=17u l=1u ng=10 $ five times XMRISEKNEE
XMRISEECO RISE FAST RISE_ECO VIN sg13_hv_pmos w=2u l=0.4u ng=1 $ on in economy mode only

* boost enable
* A falling VOUT after disable would otherwise fire the boost and pull VG down against the pull-up.
* The boost also stays off through the start-up window, where the knee is idle until M8 conducts.
XMBOOSTEN BOOST_SOURCE BLANK_B VSS VSS sg13_hv_nmos w=24u l=0.45u ng=4

* start-up window
* BLANK stays high until M8 first conducts, and at least until BLANK_DELAY has risen about 0.2 us after
* enable, which covers the bias lines' overshoot. A window of fixed length can close while a light load
* has drained VOUT below the rising set point with M8 off, and the pull-downs it releases then
* overshoot VOUT. The latch keeps BLANK low once it has fallen, so M8 letting go on a load step does not
* reopen the window. EN_H low sets BLANK at once, so that a disable under load does not leave the boost
* enabled to pull VG down as VOUT falls.
XRSTART EN_H BLANK_DELAY VSS rhigh w=0.5u l=100u b=0 m=1 $ 0.28 MOhm
XCSTART BLANK_DELAY VSS cap_cmim w=20u l=20u m=1 $ 0.6 pF
XMSTARTP BLANK BLANK_DELAY VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1
XMSTARTN BLANK BLANK_DELAY START_N VSS sg13_hv_nmos w=0.3u l=4u ng=1
XMSTARTM8 START_N VA VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ an eighth of XMA, M8's current
XMSTARTLATCH START_N BLANK_B VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMSTARTOFF BLANK EN_H VIN VIN sg13_hv_pmos w=0.5u l=0.4u ng=1 $ outpulls the weak NMOS until BLANK_DELAY has fallen
XMRUNP BLANK_B BLANK VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1 $ holds the boost enable stiff while BOOST_SOURCE swings
XMRUNN BLANK_B BLANK VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* pull-down hold
* Until M8 conducts, the class-AB pull-down is held off. At enable the bias lines overshoot and VD
* jumps to VIN, and C_AB then drove VG to 0.3 V within 5 ns.
XMGNHOLD GN BLANK VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* start-up descent of VG
* A resistor sets the sink because the NB line overshoots at enable. The sink's current through the
* switched C_M limits VOUT's rise to about 15 V/us, so loop 1 takes hold as M8 turns on.
XMSTARTSINK VG BLANK BLANK_SINK VSS sg13_hv_nmos w=1u l=0.45u ng=1
XRSTARTSINK BLANK_SINK BLANK_ENABLE VSS rhigh w=0.5u l=20u b=0 m=1 $ 54 kOhm, 30 uA at VG 1.6 V, and enough at VG 0.45 V for 10 mA at ss_cold
XMSTARTENABLE BLANK_ENABLE EN_H VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMMILLER VG MILLER_B BLANK_MILLER VIN sg13_hv_pmos w=2u l=0.4u ng=1
XCMILLER BLANK_MILLER VOUT cap_cmim w=36u l=36u m=1 $ C_M 1.9 pF, bottom plate on VOUT

* Miller switch gate
* C_M joins VG only while enabled and inside the window. While disabled VG follows VIN, and C_M
* would couple every VIN ramp into VOUT.
XMMILLERP1 MILLER_B BLANK VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1
XMMILLERP2 MILLER_B EN_H VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1
XMMILLERN1 MILLER_B BLANK MILLER_STACK VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMMILLERN2 MILLER_STACK EN_H VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* class-AB output
XMPU VG VD_I VIN VIN sg13_hv_pmos w=8u l=0.4u ng=2
XMPD VG GN VSS VSS sg13_hv_nmos w=20u l=0.45u ng=4

.ends ffvf_buf
