* sigrail folded FVF gate buffer
.subckt ffvf_buf VIN VA VG VD_O VD_I IREP NB PB VSS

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
XCS VG SENSE cap_cmim w=26u l=26u m=1 $ 1 pF, a smaller C_S moves the gms/C_S zero above the 0 mA crossover

* sense gate bias
XMPC VBC PB VIN VIN sg13_hv_pmos w=0.5u l=1u ng=1
XMBC VBC VBC VSS VSS sg13_hv_nmos w=0.3u l=4u ng=1

* output bias
XMRP PB IREP VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ IREP/2, more drops VD and starves MS at 10 mA
XMPG GNB PB VIN VIN sg13_hv_pmos w=1u l=1u ng=1
XMGB GNB GNB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XRGN GNB GN VSS rhigh w=0.5u l=74u b=0 m=1
XCAB VD_I GN cap_cmim w=8u l=8u m=1 $ 96 fF, part of C_D through the MPD gate

* class-AB output
XMPU VG VD_I VIN VIN sg13_hv_pmos w=8u l=0.4u ng=2
XMPD VG GN VSS VSS sg13_hv_nmos w=20u l=0.45u ng=4

Cw_vd VD_O VSS 3f $ estimated wire load
Cw_sense SENSE VSS 3f $ estimated wire load
Cw_gn GN VSS 3f $ estimated wire load
.ends ffvf_buf
